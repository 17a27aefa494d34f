# Start-up bench operating point at ss, 1.3 V and -25 C

## What failed

The first `make crossings` run gave no start-up figure at the crossing of slow devices, -25 C and the high supply (ss, 1.3 V, wcs passives). ngspice stopped with 'Transient op failed, timestep too small' after gmin and source stepping had both failed, so the run voided every measure. The bench starts powered down, and at -25 C several nodes of the bias, the detector and the core in reset float on junction leakage alone. The locked slow corner (ss, 1.1 V, -25 C) converged, so CI never met it.

## Fix

The start-up bench first put a 1 Tohm shunt on every node (`.option rshunt=1e12`), as the carrier benches and the power bench did. That shunt is as large as the held nodes' own leakage and moved the power-down state, so it is gone from every bench that judges held charge (doc/failure_bench_shunt.md). The bench now starts six powered-down nodes at their typical levels with an `.ic`, which holds them only while the operating point is solved: the wells of the follower's pseudo-resistor, the header bias copy and its foot, and both stage inputs. At the crossing the operating point then converges without the transient fallback, and the bench gives 1.47 us to 1% there and 1.81 us at tt, on the extracted core at commit b50d2db with the new decks. Note that at -25 C the start-up time depends on the level that the stage 1 input is given in power-down, from 1.47 to 2.50 us at this crossing. doc/failure_bench_shunt.md gives those runs.
