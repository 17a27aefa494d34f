# Amplifier stages, phase splitter and core

The core takes the detector output `env` and the replica level `env_ref`, and gives `data` and `data_b`. Stage 1 sees `env` through C_B and C_k, stage 2 sees stage 1 through a three-unit coupling capacitor, and the splitter turns the stage 2 output into two gated logic outputs. Every stage draws a fixed current through a PMOS header, which askrx_hbias biases from the `pbias` pin.

## Amplifier stage (askrx_amp)

Each stage is an inverter whose PMOS source is fed by a header (w=10u l=4u in all) at about ten times the bias current, so about 1 uA. The NMOS (w=2u l=1u in all) and the PMOS (w=1u l=0.5u in all) both sit in weak inversion. The header and each inverter device are written as two equal halves, so that the layout can place the two stages' halves in common-centroid rows (doc/askrx_core_layout.md). Each half then has a mismatch draw of its own, as a drawn finger has. The header fixes the current, so the trip point is the NMOS gate voltage at that current and does not follow vdd. It lies low, at 0.21 V at fast to 0.34 V at slow. Below the header's drain pole the PMOS only cascodes, so the stage's transconductance is gm_n alone. A minimum-length footer on `en` cuts the stage off in power-down.

The reset switch shorts input to output while `rst` is high and auto-zeroes the trip point. It is a series pair of NMOS only, because the trip points sit at 0.2 to 0.36 V, where a PMOS half barely conducts, and the PMOS half that the first layout carried leaked about 8 pA from its well into the held input at ff and 85 C (doc/failure_hold_leakage.md). Its middle node is pulled to vdd while it is open, and its input-side device has the minimum width. The pseudo-resistor is two series PMOS of 0.15/2 um with their gates at vdd, so their channels stay off for any swing. After reset the stage input is held by its charge alone. Note that the self-bias loop through the pseudo-resistor therefore never reaches unity gain.

With a fixed current the output runs to vdd as soon as the NMOS takes less than the header gives, and it then has to come back through the trip point on the small excess current that a few mV of overdrive gives the NMOS. A weak diode-connected NMOS (w=0.15u l=8u) from the output to the footer node holds a zero about 0.2 V above the trip point, which keeps that recovery short. It costs some gain (15 instead of 23 at tt). doc/failure_stage_recovery.md has the numbers.

| Port | Function |
|---|---|
| env, env_ref | detector output and replica level |
| data, data_b | outputs |
| rst1 | stage 1 reset, also the splitter hold and the C_k select |
| rst2 | stage 2 reset |
| ready | output gate |
| group1 to group3, group1_b to group3_b | threshold code, as a thermometer over the C_k groups |
| en, en_b | power and power-down levels |
| pbias | bias for askrx_hbias |
| vdd, vss | supply |

## Threshold plates and the release

C_B holds 16 fixed units and every code group that the code leaves out, so the stage 1 input sees the same capacitance at every code. C_k is one unit, and the groups that the code selects (2, 2 and 4 units) ride on its bottom plate `ck_bot` through static NMOS switches. While `rst1` is high `ck_bot` sits on `env_ref`. When `rst1` falls, the stage 1 reset switch and the `env_ref` switch open together, and one slow inverter later `sel_b` closes the `env` switch, so the plate lifts the held input by its share of the CW rise and never shorts `env` to `env_ref` on the way.

The release takes charge from `env` and the stage 1 input. Part of it comes from the edge of `rst1` through the reset switch and the wiring, and part from moving the plate's wiring and junctions up to `env`. The diode only tops `env` up on the carrier peaks, so on its own it needs microseconds to return that charge, and `env` would sit about 17 mV low for long enough that `data` reads a zero on CW after `ready` (doc/failure_release_dip.md). A 2 fF MIM from `sel_b` to `env` (Xcr) gives it back on the rising edge of `sel_b`. The charge it returns follows vdd, as the coupling of `rst1` does. Any excess lifts `env` above its peak level for the ~100 ns that R_d takes to discharge it, and it leaves the stored threshold alone, because the stage 1 input is already isolated when `sel_b` rises. The release bench (benches/release.sp) counts the falls of `data` on CW after each `ready` and checks a word sent 100 ns after `ready`.

## Power-down levels

In power-down two minimum-length NMOS on `en_b` (w=0.15u l=0.13u) hold `out1` and `out2` at vss, and each stage input follows its output through its reset switch, which `rst1` and `rst2` keep closed while `en` is low. No device is placed on `in1` or `in2`, because in operation it would sit at V_GS = 0 with 0.2 to 0.4 V across it, and a few picoamps there spend the stored threshold within the hold time. Once a stage is released its output device is cut off from the input by the open reset switch, whose middle node is pulled to vdd. Bench `held` read the same currents into `in1` and `in2` at the fast corner with and without the level devices, within 1% (doc/design.md, Power-down levels). At the enable edge stage 1 then lifts its input from vss to its trip point and pushes `env` up through C_B, never down (doc/design.md, Power-down levels). A grounded input turns the input PMOS on, so each header's off current now reaches vss, about 3 nA in all at the fast corner.

## Core bench

benches/core.sp drives askrx_core from a baseband copy of the detector, so it needs no carrier and a run takes about 20 s. The detector leaf askrx_peakdet (R_gb, the diode, the hold capacitor and R_d) is used twice, as in askrx_envdet. The replica carries the standing current from a 1:1 PMOS mirror and gives `env_ref`. The main copy's R_gb is driven from the replica's top node plus `env_gain` x (carrier amplitude at the pin) - `env_drop`. The diode then charges the hold capacitor quickly on a rising envelope, and R_d discharges it on a falling one, as in the detector. A source behind R and C would have one time constant for both edges and would shorten every one by about 1.05 tau. With env_gain = 0.8 and env_drop = 0.067 V the copy gives a CW rise of 219 mV and a step of 26.9 mV at tt, against 219 mV and 25.8 mV from the envdet bench.

A 100 nA reference into a kit PMOS diode (w=1u l=4u) gives `pbias`. It is switched on with `en`, so the header bias settles inside the bench's own window. Note that the stage current in the core bench is therefore about 1 uA at every corner, while in the macro it follows the bias from 0.75 to 1.66 uA (stage bench). The controls come from kit inverters at the sequencer's timing with the default code (`en` at 0.26 us, `rst2` falling at 5.0 us, `rst1` falling and `ready` rising at 5.5 us), and the word starts at 6.0 us with the CW level held until then. `supply_step` moves vdd by that much at 50 mV/us from the start of the sixth bit (default 0). The deck writes decode.txt, and `python3 benches/measure.py decode` gives bit_errors, pwd_ns and threshold_frac. `index_code` sets the code lines through kit inverters, as the top's isolation gates would.

benches/rearm.sp (bench `rearm`) uses the same detector copy with the sequencer in Icarus and kit inverters on its outputs. After the wake the CW level falls by 20% over 1 us from 8 us, `rearm` goes high at 12.12 us for three clock cycles, and the word follows the new `ready`. The rows core_rearm and core_rearm_pwd hold the word to 0 errors and 150 ns at every corner, and core_rearm_to_ready holds the time from the release of `rearm` to `ready` to 5.6 us, the settle_cycles + 4 cycles of the window at most. Without the re-arm the new one level (a 0.4 V carrier) would lie below the old zero level (0.452 V), under the threshold stored on the old CW. That case was not run.

## Results

The stage, stability and noise figures below come from the schematic at commit 630397e, with the estimated wire loads that these benches now add themselves from benches/core_wires.spice, since the drawn cells no longer carry them. The core bench figures come from the schematic before the core was drawn (commit 46ef5e2), and the extracted core's figures are in the README. The stage bench (benches/stage.sp) builds the chain in the ready state from the leaf cells with the real bias, biases each stage at its trip point through a 1 MH inductor and holds the splitter, and measures each stage into its real load.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| Stage current (uA) | stage | 1.14 | 0.75 | 1.66 |
| Trip point (mV) | stage | 280 | 346 | 215 |
| Header V_SD (mV) | stage | 400 | 217 | 590 |
| Stage gain | stage | 15.4 | 17.8 | 13.7 |
| Stage 1 bandwidth into stage 2 (MHz) | stage | 6.2 | 4.3 | 8.1 |
| Stage 2 bandwidth into the splitter (MHz) | stage | 14.8 | 11.4 | 18.1 |
| Phase margin, stage 1 and stage 2 reset loops (deg) | stability | 106, 99 | 100, 100 | 109, 100 |
| Noise at the detector output, 1 kHz to 2 MHz (uV) | noise | 212 | 201 | 243 |
| Bit errors, nominal | core | 0 | 0 | 0 |
| PWD, nominal (ns) | core | 44.4 | 44.3 | 43.3 |
| Threshold, fraction of the step | core | 0.26 | 0.27 | 0.28 |
| PWD, worst of 4 mismatch samples (ns) | core (core_pwd) | 46.4 | 44.8 | 45.6 |

The header needs V_SD above 4 U_T (86 mV at -25 C) to stay saturated, so it keeps 131 mV in hand at the slow corner. The lowest stage bandwidth is at the slow corner, because the bias current there is lowest. The reset loops keep far more than the 60 deg that row 9 of the design review asks for, so the switch conductance rule holds with room at every corner. The stage, stability and noise runs are `signoff sim signoff/askrx.toml BENCH --corner C`. The nominal core runs are `signoff sim signoff/askrx_core.toml core --corner C --samples 0 --at supply_step=0`, and the mismatch row comes from `signoff run signoff/askrx_core.toml`.

## Supply movement while ready is high

The trip point is the NMOS gate voltage at the header current, and the header keeps its V_SG because its gate filter sits on vdd. The core bench moves vdd by 50 mV at 50 mV/us from the sixth bit of the word.

| Case | bit_errors | pwd_ns | threshold_frac |
|---|---|---|---|
| slow, 1.1 V stepping up | 0 | 51.8 | 0.28 |
| fast, 1.3 V stepping down | 0 | 43.5 | 0.27 |
| tt, stepping up | 0 | 49.8 | 0.27 |
| tt, stepping down | 0 | 44.5 | 0.25 |

The slow and fast cases are the project rows of signoff/askrx_core.toml, and the typical ones come from `signoff sim signoff/askrx_core.toml core --corner tt --samples 0`. Against the nominal run the threshold moves by about 0.01 of the step for a 50 mV move, which is about 0.2 mV at the stage 1 input. The first landing's stages moved their trip point by about 0.375 V/V, and an estimate from their operating point lost the one level after a rise of about 13 mV.

## Core bench against the decode bench

A decode run of the whole macro at tt on the carrier (`signoff sim signoff/askrx.toml decode --corner tt --samples 0 --at mod_index=0.05 --at vdd_step=0`, schematic, no mismatch) is the reference for the core bench, which is run on the core's schematic for it (`signoff sim signoff/askrx_core.toml core --schematic --corner tt --samples 0 --at supply_step=0`).

| Figure at tt, nominal | core bench | decode bench |
|---|---|---|
| bit_errors | 0 | 0 |
| pwd_ns | 40.4 | 64.7 |
| threshold_frac | 0.261 | 0.259 |

The stored threshold agrees within 0.002. The decode bench used to read it 0.07 to 0.09 higher, because at reltol 1e-3 charge crept onto the floating stage 1 input on the carrier (doc/failure_threshold_match.md). The decode bench's pulse-width distortion is 24 ns larger, since the real detector's edges on the carrier are not those of the baseband copy. This comparison was run at tt only.
