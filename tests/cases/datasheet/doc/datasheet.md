# Sample datasheet

Hand-written text above the blocks stays.

<!-- begin generated: performance -->
old performance table
<!-- end generated: performance -->

<!-- begin generated: figures -->
<!-- end generated: figures -->

<!-- begin generated: pout_de_vs_code -->
<!-- end generated: pout_de_vs_code -->

<!-- begin generated: de_vs_pout -->
<!-- end generated: de_vs_pout -->

<!-- begin generated: pout_vs_frequency -->
<!-- end generated: pout_vs_frequency -->

Hand-written text below the blocks stays.
