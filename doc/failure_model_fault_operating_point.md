# Operating point of the model's chain deck with the R_d fault

The model bench's chain deck (benches/model_chain.sp) first took the noise bench's options, gmin 1e-15 and a 10 Tohm shunt on every node. With the planted R_d fault (tests/faults/rd_length.patch, R_d three times too long) its operating point failed at the slow corner. Gmin stepping, source stepping and the transient fallback all stopped with "timestep too small", every node read nan, and the bench exited with an error instead of printing the fitted fall time that the fault row judges. A fault that only crashes its bench is not caught.

The deck now uses a 1 Tohm shunt, with which the faulted netlist reaches its operating point at the slow corner. On the clean netlist at the slow corner the shunt moves vn_in_uv from 201.2 to 202.0 uV and the stage gains and bandwidths by less than 0.05%. The noise bench keeps its own 10 Tohm.
