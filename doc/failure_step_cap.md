# Step cap of the carrier benches

The decode and wake benches now integrate the carrier with a 150 ps step cap instead of 100 ps. One decode run at tt then takes about 32% less time. We aimed at a third and stopped short of it after three step caps, because 175 and 200 ps moved the pulse-width distortion by more than the 5 ns we allow for numerical error.

## What changed with the step

Trap integration at a fixed step h tunes the ideal harvester tank to (2/h) atan(w h/2) instead of its analog resonance. That is 2.6% low at 100 ps, and the first landing made up for it with a source 14% above 0.5 V. At 200 ps the resonance is 9% low, and no source gain gives a well-behaved tank there. stimulus.spice now pre-warps the inductor for the deck's `step_cap`, so the tank resonates at 900 MHz at whatever cap the deck sets. The source is then only 2.7% above 0.5 V, which is the drop of the rectified current in the antenna resistance. That gain gives 0.5 V at the pin within 0.2% at 100, 150 and 175 ps. At 200 ps the detector draws more and the source would need 6% more.

With trtol at 7, a 150 ps cap still rejects a fifth of the steps and a 200 ps cap a quarter, and the mean step stays near 140 ps. `xtrtol=15` keeps the step at the cap. Newton iterations stay at about 3.2 a point, so the run time follows the number of points.

Two measurement changes were needed before the runs could be compared at all. The stage 1 input carries about 8 mV peak to peak of carrier ripple on a 25 mV step, and measure.py took the threshold from single samples of it. The reading then depended on where the samples fell in the carrier cycle. The first landing's 0.29 at tt reads 0.257 once each level is averaged over 20 ns, and that average is what measure.py now takes. decode also writes its waveform at 1 ns instead of 5 ns, because the output edges are much faster than 5 ns and an edge could only be placed to within a sample.

## Check against the 100 ps run

Every run below is `signoff sim signoff/askrx.toml decode --corner tt --samples 0 --at mod_index=0.05 --at vdd_step=0` on the schematic, with the step cap set by `--at step_cap=...`. We allowed the same bit errors, the pulse-width distortion within 5 ns and the threshold fraction within 0.01 of the 100 ps run, and 0.5 V at the pin within 1%. Run times are the user CPU time of the whole `signoff sim`, with two or three simulations running side by side on the shared machine. They are a record and vary by a few percent from run to run.

| Run | Step cap | Source gain | Bit errors | PWD (ns) | Threshold fraction | Pin (V) | CPU (s) | Wall (min) |
|---|---|---|---|---|---|---|---|---|
| reference | 100 ps | 1.027 | 0 | 57.3 | 0.259 | 0.500 | 844 | 14.3 |
| attempt 1 | 200 ps | 1.06 | 0 | 78.3 | 0.272 | 0.500 | 470 | 8.0 |
| attempt 2 | 150 ps | 1.0435 | 0 | 59.5 | 0.264 | 0.508 | 598 | 10.2 |
| attempt 3 | 175 ps | 1.027 | 0 | 65.3 | 0.260 | 0.499 | 542 | 9.2 |
| committed | 150 ps | 1.027 | 0 | 60.4 | 0.262 | 0.500 | 576 | 9.8 |

Attempts 1 and 2 ran on working copies of this deck that differed in the source gain shown, and attempt 1 also wrote its waveform at 5 ns. Their PWD and threshold figures were taken again from their own waveforms with the current measure.py. The reference, attempt 3 and the committed run used the committed deck.

At 200 ps some rising data edges came up to 20 ns later than at 100 ps. A rising envelope must climb through most of the step before the stage trips, and the detector diode conducts over only one or two points of each carrier cycle at 5.6 points a cycle, so the charge per cycle is badly resolved. At 175 ps the PWD was still 8 ns off. At 150 ps it is 3 ns off and the threshold 0.003, so 150 ps is the cap we keep. Its run takes 68% of the reference's CPU time.

## What would go further

A larger cap alone is not safe for PWD. The remaining cost is device evaluation, about 83% of the time, on 120 OSDI devices that are all either analog or drivers of analog switch gates. The only devices that do no work on the carrier runs are the sequencer header and its reset RC in the top, which feed the cosimulated sequencer. They would save under 2%.

The active bench still uses the 100 ps default of stimulus.spice. It can take the same cap by setting `.param step_cap=150p` and using `{step_cap}` in its `.tran` line.

The carrier benches later moved from reltol 1e-3 to 1e-4, with xtrtol raised from 15 to 150 so that the step stays at the cap (doc/failure_threshold_match.md). The figures above were taken at reltol 1e-3.
