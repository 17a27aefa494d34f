# Operating point of the model's chain deck with the R_d fault

The model bench's chain deck (benches/model_chain.sp) takes the noise bench's options, gmin 1e-15 and a 10 Tohm shunt on every node. With the planted R_d fault (tests/faults/rd_length.patch, R_d three times too long) its operating point failed at the slow corner. Gmin stepping, source stepping and the transient fallback all stopped with "timestep too small", every node read nan, and the bench exited with an error instead of printing the fitted fall time that the fault row judges. A fault that only crashes its bench is not caught.

A 1 Tohm shunt got the faulted netlist through, but it moved the clean noise figure at tt from 212.5 to 226.2 uV, so we dropped it. The deck now keeps the 10 Tohm shunt and raises the iteration limits of the operating point and of source stepping to 1000 (itl1, itl6). The faulted netlist then converges at all three corners, and the clean one gives the noise bench's figures (212.5, 201.2 and 243.3 uV at tt, slow and fast).
