# Model

model/askrx_model.py is a behavioural model of the receive path, from the carrier amplitude at `rf` to the edges of `data` and `data_b`. It predicts the pulse-width distortion (PWD) of any bit pattern and a bit-error estimate at a lower modulation index. Its parameters come from short block runs at the corner being judged, which model/bench.py makes as the command bench `model` of signoff/askrx.toml. The same bench makes one short carrier run of the bias, the detector and the extracted core, and compares the model's PWD with it.

## Equations

**Detector.** The carrier amplitude at the pin is 1 on CW and in a one, 0 in a zero, with the benches' 50 ns ramps between. `env` follows it as a first-order system whose time constant depends on the direction. While the envelope rises the diode charges the hold capacitor (tau_rise), and while it falls R_d discharges it (tau_fall):

    d env/dt = (env_zero + step * shape(t) - env) / tau,   tau = tau_rise if the target is above env, else tau_fall

The two fits come out nearly equal, about 60 ns at every corner, so at a 26 mV step the detector behaves as one small-signal RC on both edges. The pulse-width distortion then comes from where the threshold sits, not from a fast rise against a slow fall. The step is `env` between the one and zero levels at the 5% index. For another index m we scale it by the amplitude difference, step(m) = step * (m/(1 + m)) / (0.05/1.05), as a linear detector would.

**Threshold.** While stage 1 is in reset C_k sits on `env_ref`. When reset ends C_k moves to `env`, and the stage 1 input steps up by k times the CW rise (`env` minus `env_ref`), with

    k = C_k / (C_B + C_k + C_in)

After that the stage 1 input follows `env` through the share a = (C_B + C_k)/(C_B + C_k + C_in). Stage 1 trips when `env` has fallen k/a times the CW rise below the one level. C_in cancels here, so the threshold below the one level is C_k/(C_B + C_k) of the CW rise, 220 mV/31 = 7.1 mV at tt, or 0.27 of a 25.9 mV step. The charge that the reset switch and the C_k switch inject at release adds a small offset (`injection`) at the stage 1 input, which the model adds as injection/a.

**Threshold code.** At code c, C_k is n_c units (1, 3, 5 and 9 at codes 0 to 3) of the 25 on the stage 1 input, and the rest form C_B, so k = a n_c/25 and a does not change with the code. For the step at another index the model takes a detector whose rise of `env` above `env_ref` grows linearly with the carrier amplitude above an offset A0. With z = (1 - m)/(1 + m), the zero's amplitude as a share of CW,

    step(m) = rise_CW (1 - max(z - z0, 0)/(1 - z0)),   z0 = A0/A_CW

and the CW rise and the 5% step of the carrier run fix z0 (printed as detector_offset, about 0.19 at tt). At full depth the step is the whole CW rise. The linear scaling of step_at_index, which the bit-error estimate uses at 2%, gives the same step there within 1%. From this and the carrier run's injection the bench prints the stored fraction and the PWD of the short word 0001 0111 at both ends of every code's range (code0_low_frac, code0_low_pwd_ns and so on), which doc/modes.md sets beside the transistors. The detector's time constants stay those fitted at 5%. At a deep index R_d discharges `env` all the way to `env_ref`, a slower fall than the 5% fit sees (the envdet bench gives 420 ns from 10 to 90% at full depth against about 100 ns at 5%), so the model reads the falling edge too fast there. model_pwd stays at code 0 and the 5% pattern.

**Stages and splitter.** Each stage is a single pole with its small-signal gain and -3 dB bandwidth, driven by a times the distance of `env` from the threshold. The output edges are the zero crossings of the stage 2 output. The splitter adds its skew between `data` and `data_b`.

**PWD.** As in benches/measure.py, the PWD is the largest error of any pulse width against its whole number of bit times, plus the skew. With equal time constants tau on both edges and the threshold a share f of the step below the one level, every one loses tau ln((1 - f)/f) and every zero gains as much. That is 1.05 tau at f = 0.26, and the model's PWD at tt (about 64 ns) is mostly this term with tau = 60 ns.

**Trip spread.** Auto-zero leaves the stage 1 input with the kT/C of the reset on C_B + C_k + C_in, and with the stage's own offset divided by 1 + A1. The offset is the kit's NMOS mismatch for the input pair (3.9 mV um over the square root of its 2 um2). The spread is about 0.18 mV at the stage 1 input.

**Bit errors.** The margin on the one side is the threshold below the one level, and on the zero side the rest of the step. Each is reduced by three sigma of the trip spread (referred to `env`), and the estimate is the mean of the two Gaussian tails over the input-referred noise at `env`:

    BER = (Q((threshold - 3 spread/a) / noise) + Q((step(m) - threshold - 3 spread/a) / noise)) / 2

The noise is the integrated .noise figure from 1 kHz to 2 MHz, referred to `env`. ngspice has no periodic noise analysis, so the noise of the reset and the sampled threshold is not in it, and `ber_2pct` is an estimate from .noise. At 2% and tt the step is about 10.7 mV against a threshold 7.5 mV below the one level, so the zero side sets the estimate, with 2.6 mV or about 12 sigma left after the spread.

## Parameters

| Parameter | Printed as | Where it comes from |
|---|---|---|
| one and zero levels, CW rise and step of `env` | step_mv, cw_rise_mv | carrier run: means over 0.3 us at the end of CW and of the two-bit zero, ten carrier periods at a time |
| tau_rise, tau_fall | tau_rise_ns, tau_fall_ns | carrier run: least-squares fit of the detector equation to the first falling and rising edge of `env`, over one bit less 100 ns |
| C_B and C_k unit counts at each code | | the MIM units between `in1` and `env`, `ck_bot` or a group's plate (`ck1_bot` to `ck3_bot`) in the extracted core ($SIGNOFF_NETLIST) |
| detector offset | detector_offset | from the CW rise and the 5% step |
| a, stage gains and bandwidths | in1_share, stage1_gain, stage2_gain, stage1_bw_mhz, stage2_bw_mhz | chain run: AC at 20 kHz and the -3 dB points, each stage at its trip point into its real load |
| k | k | a times C_k/(C_B + C_k) |
| injection | injection_mv | carrier run: the stage 1 input's step at release, less k times the CW rise at release |
| splitter skew | skew_ns | carrier run: largest time from a `data` edge to the opposite `data_b` edge |
| trip spread | spread_uv | kT/C and the mismatch left after auto-zero, from a and the stage 1 gain |
| input-referred noise | noise_uv | chain run: .noise from `env` to the stage 2 output, default solver |

The carrier run (benches/model_carrier.sp) drives the bias, the detector (schematic) and the core (its reduced extraction) from the benches' 900 MHz source. The controls come from kit inverters at the sequencer's timing for the default code, stage 2 released at 5.0 us and stage 1 with `ready` at 5.5 us. The word 001011 follows at 6.0 us, which holds a two-bit zero, an isolated one and an isolated zero. The run is 19.8 us long and takes about 290 s of CPU time at tt, so the bench adds three such runs, about 15 CPU minutes, to a CI run. The chain run (benches/model_chain.sp) builds the bias, the detector and the stage chain from the leaf schematics in the ready state with the core's estimated wire loads, as the noise bench does, and runs op, ac and noise in one deck. The transistor PWD and bit errors of the carrier run come from the functions of benches/measure.py.

Note that the skew and the injection come from the same carrier run that the model is compared with. The skew is about 0.1 ns, so the comparison rests on the detector fit, the threshold and the stage poles. The injection moves the model's threshold by 0.003 (slow) to 0.027 (fast) of the step.

## Results

`signoff sim signoff/askrx.toml model --corner C`. The detector figures, the injection, the skew and the transistor PWD come from the carrier run (bias and detector on the schematic, the core from its reduced extraction), the stage figures and the noise from the chain run on the schematic, and the rest from the model.

One run a corner in the CI run of commit 384f760. The CI run of commit 4665a17, with the threshold code, the power-down levels and the redrawn core, gave pwd_error_ns of 17.2, 3.9 and 30.6 ns at tt, slow and fast (the transistors 82.5, 59.9 and 97.6 ns, the model 65.3, 63.8 and 67.1 ns), and its code figures are in doc/modes.md. The CI run of commit 8ecb5ed, whose carrier run steps at 175 ps instead of 150 ps (doc/failure_step_cap.md), gave 17.2, 2.8 and 29.5 ns (the transistors 84.8, 64.8 and 96.6 ns, the model 67.6, 67.7 and 67.1 ns). The CI run of commit 75cc841, with the release capacitor, gave 16.1, 3.7 and 30.3 ns (the transistors 84.2, 65.0 and 97.5 ns, the model 68.1, 68.7 and 67.2 ns). The table below was not redone from any of these runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| step of `env` at 5% (mV) | 25.9 | 27.1 | 24.3 |
| CW rise of `env` (mV) | 219.7 | 235.8 | 200.9 |
| tau_rise, tau_fall (ns) | 59.6, 59.9 | 58.4, 61.2 | 59.9, 58.8 |
| k | 0.0374 | 0.0375 | 0.0372 |
| injection at the stage 1 input (mV) | -1.53 | -1.13 | -1.95 |
| threshold, share of the step, model | 0.276 | 0.304 | 0.244 |
| threshold, share of the step, transistors | 0.284 | 0.310 | 0.253 |
| stage gain | 15.4 | 17.8 | 13.7 |
| stage 1 and stage 2 bandwidth (MHz) | 5.59, 15.4 | 3.92, 11.8 | 7.31, 18.7 |
| splitter skew (ns) | 0.19 | 0.20 | 0.00 |
| trip spread at the stage 1 input (uV) | 187 | 164 | 207 |
| input-referred noise at `env` (uV) | 216.5 | 202.6 | 230.0 |
| bit errors on the transistors | 0 | 0 | 0 |
| PWD on the transistors (ns) | 79.3 | 55.0 | 96.6 |
| PWD of the model (ns) | 70.6 | 66.5 | 78.1 |
| pwd_error_ns (specification: at most 50) | 8.8 | 11.6 | 18.4 |
| PWD of the model on PRBS7 (ns) | 70.6 | 66.5 | 78.1 |
| ber_2pct, an estimate from .noise (specification: below 1e-6, stretch) | 8.1e-42 | 6.7e-33 | 1.9e-50 |

The model agrees with the transistors within 8.8 to 18.4 ns in that run, against the specification's 50 ns. It reads low at tt and fast and high at slow. The model's PWD falls from slow to fast as the stage bandwidths grow, while the transistors' PWD is lowest at slow, so the stages' large-signal behaviour, which single poles leave out, is the likely cause of the gap. No run has shown that yet.

A PRBS7 word (127 bits, printed as pwd_prbs7_ns) gives the same model PWD as the short pattern within 0.1 ns. The detector's time constants are about 60 ns against a 2.2 us bit, so `env` settles fully inside every bit. The model has no droop term for the AC coupling, because the stage inputs hang on pseudo-resistors of gigaohms or more, a time constant of about a millisecond with C_B, far longer than any word. A run of equal bits therefore adds nothing in the model. `make model-long` checks that against a transistor run of a whole PRBS5 word (31 bits, 75.4 us simulated, about 18 minutes at tt) and writes doc/model_long.md. At commit fb763d0 the transistors gave 77.8 ns on that word against 76.4 ns on the short pattern, and the model 63.5 ns, 14.3 ns from the transistors.

## Planted faults

tests/faults/filter_cap_node.patch wires the follower's input filter capacitor to `rep`, ahead of the switch, instead of to `rep_hold`. After `ready` the follower's input then keeps only its wiring to filter the pseudo-resistor's noise. The noise row catches it in CI, and it moves the model too. On a patched copy at commit 8d89ceb, `signoff sim signoff/askrx.toml noise --corner C` gave 295.7, 201.1 and 614.3 uV at tt, slow and fast, against 212.5, 201.2 and 243.3 uV clean. `signoff sim signoff/askrx.toml model --corner fast` on the same copy gave a noise of 614.3 uV, so `ber_2pct` rose to 4.5e-7, just inside its 1e-6, from 3.8e-20 in the CI run of commit 8d89ceb.

tests/faults/rd_length.patch draws R_d three times too long (l=4380u at w=0.5u), the length that a 1.5 um wide resistor of 750 kohm would need. The short pattern still decodes with it, with a PWD of at most 121 ns against the specification's 150 ns, so we do not expect a binding row to see it. The decode bench was not run with the fault. The project row `model_detector_fall` holds the model's fitted fall time constant to the 150 ns that the PWD budget assumes for the detector, and the fault is listed in signoff/askrx.toml with fails = "spec:model_detector_fall" and release = true. It reruns the model bench's three carrier runs after the rest of the table, which took CI to 53 minutes (CI run of commit 8d89ceb), so it runs only with `signoff run --release`. The faulted runs are `signoff sim signoff/askrx.toml model --corner C` in a copy of the project with the patch applied.

| Figure | tt | slow | fast |
|---|---|---|---|
| tau_fall_ns, clean | 60.2 | 61.1 | 58.9 |
| tau_fall_ns, R_d three times too long | 154.6 | 161.0 | 157.1 |
| pwd_measured_ns, R_d three times too long | 110.6 | 84.4 | 121.0 |

The fault misses the row at every corner, but only by 3% to 7%, since the fall time constant grows by about 2.6 times for a threefold R_d. A smaller slip would probably pass the row, and no run has tried one. The faulted tt run in the table was made at commit 8ba21af, and the slow and fast ones on the tree of commit fb763d0, whose chain deck had a 1 Tohm shunt that does not enter the fall time constant. signoff's own check of the fault (`signoff run signoff/askrx.toml --only faults -j 2` at commit aa7d465) missed the row with the same three values, 154.6 to 161.0 ns. That check goes on to rerun the whole clean table, every bench of the configuration, and that part was not run to its end, so the clean figures here come from the `signoff sim` runs alone.
