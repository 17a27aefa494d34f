# Start-up bench operating point at ss, 1.3 V and -25 C

## What failed

The first `make crossings` run gave no start-up figure at the crossing of slow devices, -25 C and the high supply (ss, 1.3 V, wcs passives). ngspice stopped with 'Transient op failed, timestep too small' after gmin and source stepping had both failed, so the run voided every measure. The bench starts powered down, and at -25 C several nodes of the bias, the detector and the core in reset float on junction leakage alone. The locked slow corner (ss, 1.1 V, -25 C) converged, so CI never met it.

## Fix

The start-up bench now puts a 1 Tohm shunt on every node (`.option rshunt=1e12`), as the carrier benches and the power bench already do. At that crossing the bench then gives 1.92 us to 1%, and at tt 1.87 us instead of 1.78 us, because the shunts load the held follower input a little while the bias starts. The power-down current that the same bench prints moves by picoamps.
