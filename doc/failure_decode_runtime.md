# Run time of the carrier benches

The first decode run integrated with gear, reltol 1e-4 and a 50 ps maximum step. A 3 us slice of it took 365 s on one core, with about 190,000 time points, and the whole 45 us run did not finish within 20 minutes. About 150 PSP devices (the analog blocks and the kit cells of the top) cost about 1.3 to 2 ms a time point, and the carrier alone asks for 20 points a cycle.

The carrier benches now integrate with trap, reltol 1e-3 and KLU, with a 100 ps maximum step (11 points a carrier cycle). Trap is also needed for the ideal harvester tank, which gear damps by about 7% at a 50 ps step. On the same 1.5 us slice KLU and reltol 1e-3 cut the time from 169 s to 40 s.

The first full CI attempt showed a second cause. ngspice lowers trtol to 1 as soon as an XSPICE bridge is in the deck, and the cosimulated sequencer brings several, so about a third of the carrier steps were rejected and a longer maximum step only made it worse. With `xtrtol=7` a 2 us slice of the decode deck (ngspice on the schematic deck at tt, outside signoff) needs 20,000 time points at a 100 ps step instead of 50,000, and runs 2.2 times faster. The same attempt failed the operating point of the decode deck at the slow corner, where powered-down nodes float on leakage at -25 C, so the carrier benches carry a 1 Tohm shunt on every node, as the power bench does.

The carrier benches have since moved to a 150 ps cap with a pre-warped tank, and decode and wake back to reltol 1e-4, because reltol 1e-3 let the held stage 1 input drift (failure_step_cap.md).
