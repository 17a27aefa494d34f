# Step cap and tolerances of the carrier benches

The decode and wake benches integrate the carrier with a 150 ps step cap at reltol 1e-4, and every step sits at the cap. A decode run at tt then takes 66% to 71% of the CPU time of the same deck at 100 ps, and 68.6% of its Newton iterations. That meets our accuracy rule but not reliably the two thirds we aimed at, so the run time stays on the pending list (`carrier_runtime`).

## What the step does to the tank

Trap integration at a fixed step h tunes the ideal harvester tank to (2/h) atan(w h/2) instead of its analog resonance, which is 2.6% low at 100 ps and 9% low at 200 ps. stimulus.spice pre-warps the inductor for the deck's `step_cap`, so the tank resonates at 900 MHz as long as every step equals the cap. The source sits 2.7% above 0.5 V for the drop of the rectified current in the antenna resistance, and the pin then reads 0.5 V within 0.1% at 100 and 150 ps.

The pre-warp is only right at the cap. ngspice's truncation tolerance scales with reltol times trtol, and once an XSPICE bridge is in the deck it replaces trtol by xtrtol. At reltol 1e-4 with xtrtol 15 the truncation check cut the mean step to about 70 ps, the tank went off tune and the pin read 0.46 V at a 100 ps cap and 0.31 V at 150 ps. The carrier decks therefore set trtol and xtrtol to 150, which keeps every step at the cap with no rejected step. Note that ngspice takes xtrtol from the first place in the deck that sets it, even inside an `.if` branch that is not taken, and ignores any later value.

## Why reltol is 1e-4

signoff's header sets `reltol=1e-4 method=gear`, but stimulus.spice's own `.option` line comes later and wins (ngspice's `option` command prints the values in force). The carrier benches had therefore run at trap and reltol 1e-3, the ngspice default, since the first landing.

At reltol 1e-3 the stage 1 input, which floats on its coupling capacitors once stage 1 is released, creeps up by 1 to 3 mV over the 36 us word. The creep is numerical. It is twice as fast at 150 ps as at 100 ps, and it almost vanishes at 1e-4. Because the threshold fraction compares the one and zero levels in the word with the level stored at release, the creep lifts it by 0.06 to 0.08 of the 25 mV step. The tt reading of the CI run (0.33) was mostly this error, and at 1e-4 the decode bench reads 0.26 at tt.

## Check against the 100 ps run

The accuracy rule is the same bit errors as the 100 ps run, pulse-width distortion within 5 ns, threshold fraction within 0.01 and 0.5 V at the pin within 1%. The reference and the committed run are `signoff sim signoff/askrx.toml decode --corner tt --samples 0 --at mod_index=0.05 --at vdd_step=0`, on the schematic, with `--at step_cap=100p` for the reference. The other rows ran ngspice on copies of signoff's deck of that command, with only the carrier `.option` line changed as shown. CPU times are the user time of the whole `signoff sim` or ngspice process, with two to eight simulations on the machine. Two runs of the same deck differed by 8%, so the Newton iterations are the steadier measure.

| Run | Cap | reltol | trtol | Bit errors | PWD (ns) | Threshold fraction | Pin (V) | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| reference | 100 ps | 1e-4 | 150 | 0 | 60.3 | 0.255 | 0.500 | 1,380,512 | 945, 1025 |
| committed | 150 ps | 1e-4 | 150 | 0 | 64.7 | 0.259 | 0.500 | 947,235 | 669, 676 |
| attempt 1 | 150 ps | 2e-4 | 75 | 0 | 63.5 | 0.268 | 0.500 | 939,543 | 663 |
| attempt 2 | 150 ps | 5e-4 | 30 | 0 | 61.5 | 0.289 | 0.500 | 931,966 | 729 |
| attempt 3 | 155 ps | 1e-4 | 150 | 0 | 64.4 | 0.267 | 0.500 | | |
| attempt 3 | 160 ps | 1e-4 | 150 | 0 | 66.3 | 0.262 | 0.500 | | |
| previous deck | 100 ps | 1e-3 | 15 | 0 | 56.4 | 0.312 | 0.500 | | 788 |
| previous deck | 150 ps | 1e-3 | 15 | 0 | 58.3 | 0.334 | 0.500 | | 523 |

Every step sat at the cap in the rows at reltol 1e-4 to 5e-4 (421,630 points at 100 ps, 281,336 at 150 ps, none rejected). Looser tolerances barely cut the work, because the run takes about 3.3 Newton iterations a point at any reltol, and even reltol 1e-2 saves only 9% of them on a 3 us slice. They do move the threshold, by 0.013 at 2e-4 and 0.034 at 5e-4, so both attempts miss the rule. At 1e-4 the 150 ps run is within 4.4 ns and 0.004 of the reference. Its CPU time came out at 66% and 71% of the reference in two pairs of runs, and its Newton iterations are 68.6%, so by the steadier measure it misses the two thirds.

The wake bench at the committed settings (`signoff sim signoff/askrx.toml wake --corner tt -j 1`) still reads 6.887 us for both starting rails, as before, and takes 448 s for its two runs.

The third attempt kept the committed tolerances and stretched the cap a little, with `--at step_cap=155p` and `--at step_cap=160p` on the same command (commit f6a88c3, two runs side by side). Every step sits at the cap, so the points and the Newton iterations fall with it, to about 66.4% and 64.3% of the reference by the ratio of the caps (the iterations of these runs were not counted). At 155 ps the threshold is 0.012 above the reference, and at 160 ps the pulse-width distortion is 6.0 ns above it, so both miss the accuracy rule. The threshold does not move smoothly with the cap (0.259, 0.267 and 0.262 at 150, 155 and 160 ps), which puts about 0.01 of numerical scatter on any single run. With three attempts recorded, the two thirds stays out of reach at this accuracy, and the run time stays listed with its best figure, 68.6% of the reference's Newton iterations at 150 ps.

## At reltol 1e-5

The carrier benches later moved to reltol 1e-5, with trtol and xtrtol at 1500 so that the truncation test stays where it was and every step stays at the cap, because at 1e-4 the floating stage 1 input still crept at the fast corner (doc/failure_threshold_match.md). The accuracy rule was checked again at tt on the extracted core (`signoff sim signoff/askrx.toml decode --corner tt --samples 0 --at mod_index=0.05 --at vdd_step=0`, with `--at step_cap=100p` for the reference, on a copy of commit cd1431b with the new `.option` line, the two runs side by side with three other carrier runs on the machine).

| Run | Cap | Bit errors | PWD (ns) | Threshold fraction | Pin (V) | Wall time (min) |
|---|---|---|---|---|---|---|
| reference | 100 ps | 0 | 85.2 | 0.262 | 0.500 | 17.9 |
| committed | 150 ps | 0 | 83.9 | 0.271 | 0.500 | 12.1 |

The 150 ps run is within 1.3 ns and 0.009 of the reference and takes 67.7% of its wall time. The Newton iterations were not counted in these runs. A decode run at the fast corner took the same 12.7 minutes of wall time at 1e-4 and 1e-5.

## At 175 ps, at every corner

CI had grown past 45 minutes, and about four fifths of a carrier run is PSP evaluation at about three Newton iterations a point, so the points are what a run costs. The decode deck, the macro on the reduced extraction of the drawn core, ran at 100, 175 and 200 ps at each corner (`signoff sim signoff/askrx.toml decode --corner C --samples 0 --at mod_index=0.05 --at vdd_step=0 --at index_code=0 --at word_bits=16 --at step_cap=X`, at commit f3bfc59, whose circuit is that of 4665a17, with up to fourteen simulations on the machine). The 150 ps rows are the nominal decode runs of the CI run of 4665a17.

| Corner | Cap | Points | Bit errors | PWD (ns) | Threshold fraction | Pin (V) |
|---|---|---|---|---|---|---|
| tt | 100 ps | 421,630 | 0 | 80.3 | 0.303 | 0.500 |
| tt | 150 ps | 281,335 | 0 | 83.2 | 0.306 | 0.500 |
| tt | 175 ps | 241,466 | 0 | 85.7 | 0.311 | 0.499 |
| tt | 200 ps | 216,748 | 0 | 101.4 | 0.310 | 0.485 |
| slow | 100 ps | 421,630 | 0 | 56.6 | 0.321 | 0.501 |
| slow | 150 ps | 281,335 | 0 | 59.0 | 0.321 | 0.501 |
| slow | 175 ps | 241,469 | 0 | 62.5 | 0.324 | 0.500 |
| fast | 100 ps | 421,633 | 0 | 86.9 | 0.313 | 0.499 |
| fast | 150 ps | 281,335 | 0 | 97.7 | 0.306 | 0.499 |
| fast | 175 ps | 241,470 | 0 | 100.5 | 0.321 | 0.498 |
| fast | 200 ps | 216,746 | 0 | 115.7 | 0.303 | 0.484 |

At 200 ps the pin reads 3% low, so the tank no longer holds its tune, and that cap is out. At 175 ps every corner reads the same bit errors as at 100 ps, the threshold within 0.01 of the step and the pin within 0.4%. Its PWD reads 5.4 ns (tt), 5.9 ns (slow) and 13.6 ns (fast) above the 100 ps run, so the 5 ns of the accuracy rule above is missed by 0.4, 0.9 and 8.6 ns. The 150 ps cap misses it too, by 5.8 ns at fast, which had not been run before: the rule had been checked at tt alone. In all eight runs against the 100 ps reference the coarser step reads more PWD, never less, so the PWD rows, which are maxima, are judged pessimistically; no gate is eased by it. The carrier benches (decode, wake and the model's carrier run) therefore step at 175 ps, set once in benches/stimulus.spice. A decode run takes 57.3% of the reference's points, inside the two thirds aimed at, but with the PWD part of the accuracy rule missed `carrier_runtime` stays on the pending list, now for that reason.

## The active bench

The active bench runs the sequencer in transistors, so it has no XSPICE bridge and trtol applies as set. At trtol 15 or 150 its step collapsed at a falling clock edge at 1.75 us (timestep too small at node sc0), at a 150 ps cap. It measures supply averages and clock counts, not held levels, so it keeps reltol 1e-3 and trtol 7 in its own `.option` line and takes the 150 ps cap. Its steps then do not all sit at the cap, so the tank runs slightly off tune, which the current averages do not notice.

| Run (`signoff sim signoff/askrx.toml active --corner tt`) | i_active_ua | window_cycles | order_ok | CPU (s) |
|---|---|---|---|---|
| 100 ps (`--at step_cap=100p`) | 4.715 | 8 | 1 | 718, 908 |
| 150 ps | 4.707 | 8 | 1 | 693, 862 |

The current moves by 0.16%. With trtol 7 about a fifth of the steps are rejected at 150 ps, so the larger cap saves only 4% to 5% on this bench. At a 100 ps cap the carrier settings (reltol 1e-4, trtol 150) did finish, with 4.714 uA, 8 cycles and the right order in 901 s.

The bench later became three runs (benches/active.py). The macro on the carrier with the sequencer cosimulated, at the carrier benches' settings, gives every current but the sequencer's, and the sequencer's own is the difference between two runs of the macro without a carrier, one with the sequencer as cell SPICE and one cosimulated, at the 0.5 ns cap of the seq_wake bench. Nothing else differs between those two, so the difference holds the sequencer's clocked current and its output edges into the isolation gates. At tt (`signoff sim signoff/askrx.toml active --corner tt`, the macro on the reduced extraction of the drawn core, with five other simulations on the machine) the three runs read 4.830 uA in the settle window (0.738 uA of it the sequencer's) and 4.320 uA in the data window (0.142 uA), against 4.835 and 4.327 uA for the single run of the CI run of 4665a17, 0.1% and 0.2% apart. They took 114, 196 and 34 s, against 1293 s for the single run in that CI. Caps of 300 and 500 ps on the single run had taken as many points as 150 ps or more (65,061 and 77,245 against 65,037), because its steps follow trtol, and read 5.4% and 5.8% less current, with the tank pre-warped for a step that the run did not take.

## What would go further

A larger cap alone is not safe for PWD, and looser tolerances move the threshold. About 80% of the time is spent in the PSP evaluations of 132 transistors. The only ones that do no work on a cosimulated run are the sequencer header and the isolation inverter, three devices or about 2% of the evaluations, which would leave the decode run at about 67% of the reference's iterations.
