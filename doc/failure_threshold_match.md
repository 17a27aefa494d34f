# Stored threshold on the carrier benches

The stored threshold is the distance from the one level down to the stage 1 trip point, as a share of the step, and measure.py reads it from the stage 1 input `in1` of the decode waveform. After Revision 2 the decode bench read it well above the core bench, most of all at the fast corner. The cause was the carrier benches' own numerics, not the circuit. With reltol 1e-3, charge crept onto `in1`, which is held by its charge alone after stage 1 is released, so the one level in the word sat above the level that C_k had stored on CW.

## What failed

The CI run of commit 46f99b2 read 0.334, 0.307 and 0.435 of the step at tt, slow and fast on the decode bench, against 0.26 to 0.28 on the core bench. The step-cap study (doc/failure_step_cap.md) had read 0.26 at tt on the same bench settings, but its runs were on the first landing's stages, before Revision 2 (commit 46ef5e2) brought the current-limited stages and the detector's hold capacitor on vss. The first decode run on Revision 2 (doc/askrx_core.md) already read 0.35.

The table gives `in1` at tt in the decode waveform, averaged over 20 ns as measure.py does, in mV above its level just before stage 1 is released. The C_k step itself was right. The input stood 6.4 mV above the trip point on CW just before the word, which is what the core bench stores. It then rose by about 90 uV/us through the word at tt, on CW and on data alike, while `env` and the held follower input stayed within 0.3 mV of their CW levels. By the steady ones of the second half of the word the input sat 2 to 3 mV higher, which is the 0.07 of the step between the two benches. The same creep was faster at the fast corner.

| Stage 1 input at tt (mV) | reltol 1e-3, xtrtol 15 | reltol 1e-4, xtrtol 150 |
|---|---|---|
| CW, just before the word | 6.43 | 6.38 |
| steady zeros (bits 1, 5, 6) | -18.2, -17.4, -17.1 | -18.5, -18.6, -18.5 |
| steady ones (bits 9, 13, 14) | 8.4, 8.7, 9.4 | 6.5, 6.0, 6.5 |
| threshold_frac | 0.334 | 0.259 |

## Cause

Nothing in the circuit can carry some 70 pA onto `in1` at 27 C. The pseudo-resistor and the reset switch are off by far more than that, and the core bench, with the same core, showed no creep. In scratch copies of the decode deck (not kept) the creep did not change when the step cap went from 150 to 75 ps. A 900 MHz ripple of the decode's size, added to `env` on the core bench, moved nothing either. Only the tolerance mattered. At a 25 ps cap, with the inductor at its analog value, `in1` and the held follower input both crept at reltol 1e-3 and held their levels at 1e-4. With the 150 ps cap, reltol 1e-4 and xtrtol 150, `in1` moved 0.03 mV in 4 us at tt instead of 0.33 mV.

At reltol 1e-3 ngspice accepts a Newton solution once each device current agrees to 0.1% of its size. The carrier puts about 9 mV peak to peak on `in1` through C_B, so some 20 uA of displacement current flows in and out of that node every cycle. A bias of a few parts per million in what each step leaves behind then adds up to tens of picoamps on a node that nothing discharges. We did not find which part of Revision 2 made `in1` prone to this. The first landing's input, which had smaller weak-inversion devices and a trip point near half the supply, held its level through the word in the study's 100 ps reference run, read again from its waveform.

## First fix

benches/stimulus.spice now sets reltol 1e-4 for every carrier bench. The truncation test scales with reltol, so at xtrtol 15 the steps fell below the cap and the tank, which is pre-warped for steps at the cap, lost its tune. In one scratch run the CW rise fell from 220 to 119 mV. xtrtol 150 keeps the truncation test where it was, so the step stays at the 150 ps cap. The run has the same 281,336 points, the pin still sees 0.500 V at tt, and the Newton iterations cost about 7% more time. The same decode at tt with the old tolerance, rerun from commit 5494ee2 beside the new slow run, read 0.334 again and took 685 s of user CPU time against 734 s.

| Run (decode, schematic, `--samples 0 --at mod_index=0.05 --at vdd_step=0`) | tt | slow | fast |
|---|---|---|---|
| threshold_frac, reltol 1e-3 (CI run of 46f99b2) | 0.334 | 0.307 | 0.435 |
| threshold_frac, reltol 1e-4 | 0.259 | 0.275 | 0.306 |
| bit_errors, reltol 1e-4 | 0 | 0 | 0 |
| pwd_ns, reltol 1e-4 | 64.7 | 59.5 | 59.5 |
| pin amplitude (V), reltol 1e-4 | 0.500 | 0.501 | 0.499 |
| user CPU time of the run (s), reltol 1e-4, two runs side by side | 734 | 686 | 736 |

The core bench on the core's schematic (`signoff sim signoff/askrx_core.toml core --schematic --corner C --samples 0 --at supply_step=0`) reads 0.261 at tt and 0.276 at fast, so the two benches now agree within 0.002 at tt. On the extracted core the core bench reads 0.283 at tt. At the fast corner the decode bench still reads 0.03 higher. With the detector's drift of 21.84 uV/us added (`--at drift=21.84`) the core bench reads 0.291, which leaves 0.015 that we have not traced. A scratch probe at the fast corner showed `in1` creeping about 30 uV/us faster than `env` after the fix, which may be leakage at 85 C or what is left of the numerical creep.

The threshold now lies nearer the one level, so the pulse-width distortion of the nominal decode rose from 58.3 to 64.7 ns at tt and from 50.4 to 59.5 ns at fast, well inside the specification's 150 ns.

## On the extracted core

The CI run of commit 10cdeb8 put the reduced extraction of the core into every carrier bench, and decode then read 0.30, 0.30 and 0.35 of the step at tt, slow and fast, against 0.283 on the core bench at tt. Both benches were still short of converged on the floating stage 1 input, and by different amounts.

At the fast corner the decode waveform showed `in1` rising about 0.9 mV against `env` over the word at reltol 1e-4. A copy of signoff's deck of that run (`signoff sim signoff/askrx.toml decode --corner fast --samples 0 --at mod_index=0.05 --at vdd_step=0`, commit cd1431b) with only the carrier `.option` line changed to reltol 1e-5, trtol and xtrtol 1500 held `in1` within 0.3 mV of `env` and read 0.316 instead of 0.346. `env` itself rose about 1 mV over the word in both runs, about 35 uV/us, which is the detector's own drift at 85 C with the carrier on.

The core bench simulates Magic's full extraction, whose many nets held only by capacitors make it harder still. It read 0.283 at tt at reltol 1e-4 and 1e-5, and 0.271 at 1e-6, where the reduced extraction already reads 0.273 at 1e-5. At 1e-6 the operating point at time zero fails at tt and ngspice starts from its transient fallback. Every block is held in reset at that time, and the threshold is stored 5.5 us later, so the start does not reach the figure.

## Second fix

The carrier benches now run at reltol 1e-5 with trtol and xtrtol at 1500, which keeps every step at the 150 ps cap and the pin at 0.5 V. A decode run takes the same wall time as at 1e-4, because each time point still takes about three Newton iterations. signoff/askrx_core.toml sets reltol 1e-6 for the core bench, which adds about a fifth to its half-minute runs.

| Threshold fraction, nominal runs | tt | slow | fast |
|---|---|---|---|
| decode, extracted core, reltol 1e-4 (CI run of 10cdeb8) | 0.304 | 0.300 | 0.346 |
| decode, extracted core, reltol 1e-5 | 0.271 | 0.261 | 0.316 |
| core bench, Magic's extraction, reltol 1e-4 | 0.283 | | |
| core bench, Magic's extraction, reltol 1e-6 | 0.271 | 0.260 | 0.306 |
| core bench, reltol 1e-6, with the detector's drift of 21.84 uV/us | 0.286 | 0.274 | 0.320 |

The decode runs at 1e-5 at tt and slow are `signoff sim signoff/askrx.toml decode --corner C --samples 0 --at mod_index=0.05 --at vdd_step=0` on a copy of commit cd1431b with the new `.option` line, and the fast one is the deck copy above. The core bench rows are `signoff sim signoff/askrx_core.toml core --corner C --samples 0 --at supply_step=0` and `signoff sim signoff/askrx_core.toml hold --corner C --at t_hold=0 --at drift=21.84` at commit 706be60. The two benches now agree within 0.01 at every corner, with the fast corner's decode between the core bench without and with the drift bench's rate. Nothing is trimmed and no limit moved. The pulse-width distortion of the nominal decode at tt rose from 77.6 to 83.9 ns, because the threshold now lies nearer the one level, and it stays far inside the specification's 150 ns.
