# Step collapse in the sequencer wake bench

The window and order rows had run on the active bench, a 9 us carrier run with the sequencer as cell SPICE, which took about 13 minutes at each corner in CI. CI then took 53 minutes, so the rows moved to benches/seq_wake.sp, the same macro and pins without a carrier.

With a 1 ns step cap ngspice stopped at tt and slow with "timestep too small" at node `clk`, about 20 ns after `en` rose, while the sequencer's switched rail came up. Trap integration at reltol 1e-3 and trtol 7 (the active bench's settings) with a 150 ps cap stopped at 4 us at tt instead, and 300 or 500 ps caps on the active deck stopped at `sc0`. A 0.2 ns cap with the configuration's gear and reltol 1e-4 finished at tt, slow and fast with window 8 and order 1, in about five minutes each with seven other simulations on the machine. The deck keeps that cap. These trials ran ngspice on copies of signoff's deck of `signoff sim signoff/askrx.toml seq_wake --corner C` at commit 8d89ceb with only the `.option` and `.tran` lines changed.

## The cap widened to 0.5 ns

At 0.2 ns each seq_wake run took about 7 minutes in the CI run of commit 4665a17 (437 s at tt and slow, 400 s at fast), enough to hold back the carrier runs queued behind it. The deck now sets `minbreak=1e-14`, as the carrier benches do, and a 0.5 ns cap. The trials ran `signoff sim signoff/askrx.toml seq_wake --corner C` with only the `.option` and `.tran` lines changed, with up to fourteen simulations on the machine:

| Cap | Method | tt | slow | fast |
|---|---|---|---|---|
| 2 ns | gear | window 8, order 1 (ngspice alone on a copy of the deck) | window 8, order 1 | timestep too small at `clk`, 0.28 us |
| 2 ns | trap | window 8, order 1 | timestep too small at `clk`, 0.29 us | window 8, order 1 |
| 1 ns | gear | timestep too small at `clk`, 5.75 us | window 8, order 1 | window 8, order 1 |
| 0.5 ns | gear | window 8, order 1 | window 8, order 1 | window 8, order 1 |

A 1 ns run at tt on a copy of the deck, run by ngspice outside signoff, had finished, so a cap of 1 ns or more passes or fails by chance at some corner. At 0.5 ns `t_ready` reads 5.5016, 5.5024 and 5.5012 us at tt, slow and fast, as the 0.2 ns runs of that CI did, and each run took about 4.6 minutes beside thirteen others. Whether `minbreak` matters at 0.5 ns was not tried.
