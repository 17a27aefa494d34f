# CI time

Almost all of the CI time goes into the carrier runs, each a single-threaded ngspice process, eight at a time on the 8 cores. This note counts them for the current configuration and estimates the wall time from run times measured here. It is an estimate, not a measurement of a whole `signoff run`, which was not run.

## Carrier runs in a whole `signoff run signoff/askrx.toml`

signoff runs each bench once for every distinct corner, parameter set and sample that its rows ask for, so rows with the same conditions share a run.

| Bench | Rows | Runs | Simulated time |
|---|---|---|---|
| decode | decode_tt and decode (nominal at tt, slow, fast) | 3 | 42.1 us |
| decode | pwd (4 mismatch samples at each corner) | 12 | 42.1 us |
| decode | decode_3pct (mod_index 0.03 at each corner) | 3 | 42.1 us |
| decode | decode_supply_step (tt) | 1 | 43.6 us |
| wake | wake (x_start 0 and 1 at each corner) | 6 | 15.4 us |
| active | active_current (tt) | 1 | 9 us |

That is 26 carrier runs, of which the supply-step row adds one. The power bench (3 runs of 3 us with no carrier) and the noise, stability, startup and sequencer benches are short and are left out below.

## Run times

These are user CPU times of one run of each bench, on the schematic, with two to five simulations sharing the machine.

| Run | Step cap | CPU time | Command |
|---|---|---|---|
| decode, tt, reltol 1e-4 | 150 ps | 669 s | `make decode` |
| decode, slow, scaled from the 148.7 us long run | 150 ps | 592 s | `make long-run CORNER=slow` |
| wake, tt, each of the two runs | 150 ps | 223 s | `signoff sim signoff/askrx.toml wake --corner tt -j 1` |
| active, tt, sequencer in transistors | 150 ps | 693 to 862 s | `signoff sim signoff/askrx.toml active --corner tt` |
| decode, tt, first landing's deck | 100 ps | 749 s wall | `signoff sim` at commit e380c32 |

A run takes longer with eight at a time. The first landing's decode run took 12.5 min here beside two others, and 18 to 25 min in CI. Counting the first landing's runs with the times measured here (844 s for a decode run at 100 ps, and about 330 s for a wake run, scaled from 150 ps) gives 300 CPU minutes, against the 437 that its CI run used. We therefore take a factor of 1.46 for a full machine.

## Estimate

The estimate below still counts 565 s for a decode run at tt, measured at reltol 1e-3. At reltol 1e-4 the run takes about 18% longer (doc/failure_step_cap.md), and the decode runs grow by that share.

With that factor a decode run takes about 14 min, a wake run 5.4 min and the active run 20 min. The runs add up to about 320 CPU minutes. Packed longest first onto 8 cores they take 43 min, and in the order the rows are written (decode first) 49 min. The build, the install and the short benches come on top. The same model gives 62 min for the first landing, which measured 46 to 70 min.

Four more carrier runs of the active bench's length and one more decode run add about 95 CPU minutes if the four keep the sequencer in transistors at 100 ps, and the estimate becomes 57 to 60 min. Even perfectly packed, 415 CPU minutes cannot fit into 45 min on 8 cores (360 CPU minutes).

## What would bring it under 45 minutes

The decode runs set the pace. Twenty of them at 14 min need three rounds of 8, which is 43 min before anything else, so the margin has to come from these runs.

- The four new 9 us runs should use the cosimulated sequencer and the 150 ps cap, as decode does. Each then costs about 3 min instead of 20, and the estimate with all five new runs is 45 to 46 min.
- The active bench can take the 150 ps cap after the same kind of check against 100 ps that decode had (doc/failure_step_cap.md). That saves about 6 min of its 20, but it is not on the critical path once decode runs dominate.
- Every decode-length run must get about 15% cheaper for the three rounds to fit in about 36 min with the rest alongside. A larger step does not give that without losing the PWD accuracy, so it would have to come from fewer devices on the carrier runs or fewer decode-length runs. The 12 mismatch samples of the pwd row are the largest group, and their count is set by the locked limits.
- signoff should start the longest runs first. The order of the rows alone moves the estimate by 6 min.

## Measured

The clean-clone run of `.ci/run` at commit 46f99b2 took 2396 s (40 min) on 8 cores, with both configurations side by side. It ran 28 carrier runs: the 19 decode runs above, 6 wake runs and the active run at all three corners for the wake-order rows. The decode runs took about 10 minutes each with eight at a time, in three rounds, and the active runs about 13 to 14 minutes. For its first five minutes the machine also ran four wake simulations outside CI.

The clean-clone run of `.ci/run` at commit 10cdeb8 took 2106 s (35 min) on 8 cores. It ran the same carrier runs on the reduced extraction of the core, with decode and wake at reltol 1e-4 and the active bench at the 150 ps cap, and the machine ran nothing else.

The clean-clone run of `.ci/run` at commit 8d89ceb took 3166 s (53 min) on 8 cores, and both configurations ended SIGNOFF PASS. It added the model bench's three 19.8 us carrier runs, the sequencer's flow (about a minute on two cores) and three planted faults. signoff ran the table in 2550 s and the faults after it in 579 s, almost all of that in the model bench's carrier runs again for the R_d fault. The active bench's runs at slow and fast, for the window and order rows, took 12 to 13 minutes each in the last round of carrier runs. The R_d fault therefore now runs only with `--release`, the noise row catches a second circuit fault that also moves the model's noise, and the window and order rows moved to the seq_wake bench, which has no carrier (doc/failure_seq_wake_step.md).

The clean-clone run of `.ci/run` at commit a79566f, with those changes, took 2660 s (44.3 min) on 8 cores, and both configurations ended SIGNOFF PASS. signoff ran the table of signoff/askrx.toml in 2618 s and its faults in 15 s. The last round of carrier runs (the three 3% decode runs, the supply-step decode run and the model's three carrier runs) started 29 minutes in, as in the run before, and set the end. That leaves only 40 s under the 45 minutes, so any further carrier run needs another one taken out first.

The clean-clone run of `.ci/run` at commit 384f760 took 2553 s (42.6 min) on 8 cores, and both configurations ended SIGNOFF PASS. It ran the same carrier runs as before, now without a shunt. signoff ran the table of signoff/askrx.toml in 2500 s and its faults in 20 s. The core's configuration finished its table in about 3 minutes, against about 20 before, because the core bench now limits its step to 20 ns instead of 2 ns, and its twelve hold runs at every corner added little. The carrier runs still set the end.

The clean-clone run of `.ci/run` at commit 4665a17 took 3108 s (51.8 min) on 8 cores, and both configurations ended SIGNOFF PASS. .ci/run now prints each configuration's wall time beside the total: askrx 3075 s and askrx_core 245 s, side by side. That misses the 45 minutes, and the row `ci_time` of signoff/pending says so. It ran 32 carrier runs, the 29 before and the three code rows, each a short word of 24.3 us, about 0.55 of a decode run. The first round of eight decode runs took 830 to 890 s each, against 660 to 710 s at commit 384f760, so every carrier run is about 25% dearer. The carrier runs now hold 136 transistors against 119 (the three C_k groups' switches, their six isolation gates in the top, the power-down levels and the stronger reset device), and the core's reduced extraction holds 467 wiring capacitors against 322. The last round (the three 3% runs, the supply-step run and the code rows) started about 33 minutes in. The share of each cause was not measured. The candidates for the next change are fewer wiring capacitors in the reduction (small ones merged onto the rails), and the order of the rows, so that the supply-step run and the code rows start before the short benches.

## Where the 51.8 minutes went, and what changed

The run folders of that CI run give each run's start and end. The eight cores stayed full until 2600 s, and fewer than eight runs were left for the last 450 s: the supply-step decode run started at 2239 s and ended at 3052 s. signoff starts the runs in the order of the rows, the locked file's first, so the project's own rows (the sequencer's wake at three corners, the supply step, the three code rows) started last, and the 3% runs of the locked file after the model's and the wake's runs. The carrier runs of the decode family set the pace: 19 of 16-bit length and the three code rows, about 17,000 of the 22,300 seconds of run time that the table took.

A 2 us slice of the decode deck (ngspice alone on a copy of signoff's deck, `rusage all`) spends 84% of its time loading the devices, and perf puts 64% of the time in the PSP model's code and 17% in the maths library that it calls. It takes 3.46 Newton iterations a point, with 616 equations and 4.9 s of 58 s in the matrix factor and solve. Taking the core's 467 wiring capacitors out of a copy changed nothing measurable, nor did merging its parallel MIM units. Replacing the 18 transistors of the three code lines' isolation gates with sources cut the slice by 14%, about 0.8% a transistor, and the deck of commit 384f760 with 119 transistors ran the slice in 82% of the time. Tolerances barely move the iterations: abstol 1e-10 saved 4% of them and reltol 1e-3 7%. The cost of a run is therefore its points times its transistors, and the code, its isolation and the power-down levels added 17 transistors.

What changed:

- The carrier benches step at 175 ps instead of 150 ps, 14% fewer points, after a check against 100 ps at every corner (doc/failure_step_cap.md).
- The active bench runs the carrier with the sequencer cosimulated and takes the sequencer's own current from two runs without a carrier, about 350 s of runs against the 1293 s of the single run with the sequencer's 606 transistors at every carrier step. Its figure moved by 0.1% (doc/failure_step_cap.md).
- The seq_wake bench steps at 0.5 ns instead of 0.2 ns, about 4.6 minutes a run with thirteen others on the machine against about 7 in CI (doc/failure_seq_wake_step.md).
- signoff/askrx.toml lists the supply-step and code rows before the sequencer's wake rows, so that the project's carrier runs start right after the locked rows'.

A list schedule of the runs of that CI, in the order of the rows, with the decode family's times scaled by 0.857 and the active and seq_wake runs at the times above, ends at about 2400 s, against 3075 s for that run's table.

Not done: the isolation gates could lose six transistors (stage 2's reset as a NAND2 of a sequencer output of the other polarity and `en_seq`, which drops the inverter of `en_seq`, and `ready` as an inverter of stage 1's reset), about 5% of every carrier run. That changes the sequencer's ports and the R3.2 behaviour that doc/seq_pulse.md records, so it is left for a change of its own.

The clean-clone run of `.ci/run` at commit 8ecb5ed, with those changes, took 2101 s (35.0 min) on 8 cores, and both configurations ended SIGNOFF PASS: askrx 2075 s and askrx_core 207 s, side by side. The first round of eight decode runs took 623 to 645 s each, against 830 to 890 s at commit 4665a17, and the second 562 to 589 s. That is 25% to 30% less, more than the 14% fewer points alone, and the run times of the same deck shift with what else runs beside it, so the rest was not split between causes. The active bench took 339 s, the wake runs 208 to 231 s, the model's runs 245 to 252 s and the seq_wake runs 154 to 166 s. The 3% runs and the supply-step run started 1401 to 1440 s in, and the last run, the supply step, ended at 2056 s. CI now stays about 10 minutes under the 45.

A second clean-clone run at commit 8f2b2e3, which only moved shared code and the no-carrier pins into one place, took 2052 s (34.2 min): askrx 2024 s and askrx_core 221 s, both SIGNOFF PASS. Every value in both configurations' values.csv equals that of the run of 8ecb5ed.

## The release bench

The release rows add three carrier runs of 20.5 us, one a corner, about half a decode run each. The clean-clone run of `.ci/run` at commit 75cc841 took 2612 s (43.5 min) on 8 cores, and both configurations ended SIGNOFF PASS: askrx 2574 s and askrx_core 234 s, side by side. The release runs took 329 to 397 s and started 1710 to 1799 s in. The same decks ran slower than at commit 8ecb5ed, with the first round of decode runs at 759 to 831 s against 623 to 645 s and the second at 625 to 699 s against 562 to 589 s. The circuit change is not the cause. A 3 us slice of the release deck, run twice side by side on an idle machine, took 46.7 s of CPU with the core before the change and 46.3 s with it. The supply-step run started 1819 s in and ended at 2521 s, and the seq_wake runs ended last, at 2545 s. A list schedule of that run's own run times without the three release runs ends at about 2410 s, so they cost about two minutes of wall time there, and the rest of the rise came from the slower runs. That leaves about 1.5 minutes under the 45, so a further carrier run needs one taken out first. Putting the release rows after the code rows moves the end of that schedule by less than 10 s, because the runs after 1700 s fill every core until the supply-step run ends.
