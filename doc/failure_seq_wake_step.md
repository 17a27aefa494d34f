# Step collapse in the sequencer wake bench

The window and order rows had run on the active bench, a 9 us carrier run with the sequencer as cell SPICE, which took about 13 minutes at each corner in CI. CI then took 53 minutes, so the rows moved to benches/seq_wake.sp, the same macro and pins without a carrier.

With a 1 ns step cap ngspice stopped at tt and slow with "timestep too small" at node `clk`, about 20 ns after `en` rose, while the sequencer's switched rail came up. Trap integration at reltol 1e-3 and trtol 7 (the active bench's settings) with a 150 ps cap stopped at 4 us at tt instead, and 300 or 500 ps caps on the active deck stopped at `sc0`. A 0.2 ns cap with the configuration's gear and reltol 1e-4 finished at tt, slow and fast with window 8 and order 1, in about five minutes each with seven other simulations on the machine. The deck keeps that cap. These trials ran ngspice on copies of signoff's deck of `signoff sim signoff/askrx.toml seq_wake --corner C` at commit 8d89ceb with only the `.option` and `.tran` lines changed.
