# Run time of the carrier benches

The first decode run integrated with gear, reltol 1e-4 and a 50 ps maximum step. A 3 us slice of it took 365 s on one core, with about 190,000 time points, and the whole 45 us run did not finish within 20 minutes. About 150 PSP devices (the analog blocks and the kit cells of the top) cost about 1.3 to 2 ms a time point, and the carrier alone asks for 20 points a cycle.

The carrier benches now integrate with trap, reltol 1e-3 and KLU, with a 100 ps maximum step (11 points a carrier cycle). Trap is also needed for the ideal harvester tank, which gear damps by about 7% at a 50 ps step. On the same 1.5 us slice KLU and reltol 1e-3 cut the time from 169 s to 40 s.
