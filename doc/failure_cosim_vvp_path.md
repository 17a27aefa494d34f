# Path of the cosimulation model in a signoff deck

signoff runs every deck in its own folder under build/signoff, so a d_cosim model given as `sim_args=["build/seq/askrx_seq.vvp"]` is not found. ngspice reports "Unable to open input file", d_cosim then sees no ports ("mismatched XSPICE/co-simulator input counts: 6/0") and every measure fails.

The model must be written from the project root as `sim_args=["$ROOT/build/seq/askrx_seq.vvp"]`. signoff copies that file into the run folder and rewrites the argument to the copy (`./cosimNNN`), so each run keeps the model it was started with. The file must exist beforehand (`make seq-cosim`), because signoff does not build it.
