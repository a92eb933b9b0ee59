# Miniature

## Results

<!-- begin generated: results -->
<!-- end generated: results -->
