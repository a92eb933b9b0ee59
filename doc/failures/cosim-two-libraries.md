# Co-simulated decoder crashed or copied its other half

**Seen:** the top fixture runs the decoder RTL as two d_cosim instances, one library for the ON
enables (decoder_en.so) and one for the FLOAT enables (decoder_fl.so), because a d_cosim vector
holds at most 32 bits. In a scratch deck with the fixture's decoder section alone at tt, ngspice
stopped with a segmentation fault at the first time step. With irreversible=0 on both models it ran,
but no enable ever moved. With irreversible 1 and 2 it ran, and every fl enable copied its en enable
(fl_m high wherever en_m was, in ground mode too).

**Cause:** two things. ngspice keeps one entry for each irreversible value, and two d_cosim
instances with the same value crash it. And both libraries that vlnggen builds define the same
Vlng classes, while d_cosim opens them with RTLD_GLOBAL, so the second library's calls bound to the
first library's code and decoder_fl ran the logic of decoder_en without a message.

**Fix:** the Makefile links each library again with -Bsymbolic, which keeps a library's calls inside
itself, and the two models carry irreversible 1 and 2. The co-simulation test in tests/test_decoder.py
runs the fixture's decoder section against the reference decoder, with en and fl differing in PRE, so
either fault shows there.
