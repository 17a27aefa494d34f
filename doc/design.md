# askrx design

The macro is a chain of four analog blocks and a small sequencer, all in sg13_lv devices. This note covers the bias, the detector and the top. doc/askrx_core.md covers the stages, the threshold capacitors and the splitter, and doc/sequencer.md covers the logic.

## Bias

askrx_bias is a weak-inversion beta multiplier with K = 8 and a 668 kohm rppd resistor, about 118 nA a branch at tt. `pbias` feeds the PMOS mirrors of the detector and askrx_hbias in the core (a single w=1u l=4u gate), and `nbias` the NMOS mirrors of the detector. A slow always-on pull-up of five long PMOS in series holds a start-up node high whenever `nbias` is low, and a 6 fF capacitor from `en` kicks that node at the enable edge, so the reference cannot rest in its zero state. In power-down the core is opened at its foot by a short NMOS and every held node is tied off through a short device. We use minimum-length devices on every power-down path, because a long sg13_lv device has a lower threshold and leaks more at ff and 85 C.

The startup bench enables the bias and the detector from zero current, with the core held in reset as their load, so `env` also charges the whole of C_B. `env` settles to 1% in 1.87 us at tt, 1.77 us at slow and 1.85 us at fast (the CI run of commit 46f99b2, schematic). The bench holds a few powered-down nodes with an `.ic` while the operating point is solved, which it needs at -25 C (doc/failure_startup_cold_operating_point.md). These times were taken with the 100 fF follower filter and a 1 Tohm shunt. With the 200 fF filter and no shunt (`signoff sim signoff/askrx.toml startup --corner C` at commit 52c98fa) the bench reads 2.04, 2.30 and 2.08 us at tt, slow and fast, and 2.15 us at ss, 1.3 V and -25 C. The power-down levels shortened it again (Power-down levels, below).

## Envelope detector

`rf` reaches the gate-drain of a diode-connected NMOS (1 um / 2 um) through a 200 fF MIM capacitor. The diode's source is `env`, held by a MOS capacitor and discharged by a 750 kohm rppd resistor R_d. A 100 kohm rppd resistor R_gb biases the gate from a follower. R_gb, the diode, the hold capacitor and R_d form the leaf cell askrx_peakdet, which askrx_envdet uses twice and the core bench uses as its baseband copy of the detector, so these sizes are written once.

The hold capacitor is a PMOS (5 um / 5.5 um) with its gate on `env` and its well, source and drain on vss. Its fixed plate is then on vss, so a supply step no longer reaches `env`. The first landing's hold capacitor had its channel on vdd and coupled about a quarter of any supply step into `env`. With `env` between 0.1 and 0.3 V the new device sits in depletion at about a quarter of its oxide capacitance, so it is drawn 4.5 times the area of the old one for the same 74 fF. A one-off run of the envdet bench at tt with the old capacitor put back (and an earlier stage 1 as load, not kept) gave the same CW rise and step within 0.2 mV and the same edges within 4 ns.

The replica branch repeats askrx_peakdet and carries the standing current from a 1:1 mirror of `pbias`, so its lower node `env_ref` sits at the no-carrier `env` level. The follower is an NMOS-input stage with a PMOS output device that copies the replica's top node onto R_gb and supplies the extra current that flows under CW. A 200 fF filter with a PMOS pseudo-resistor sits at the follower's input. An NMOS switch shorts the filter while `settle` is high and opens it at `ready`, which leaves the follower's noise frozen as a static offset. The replica, the filter and the follower form the leaf askrx_gbias, whose inverting input is a port of its own. askrx_envdet closes it on the follower's output, and the stability bench breaks it there.

| Figure (stability bench, schematic) | tt | slow | fast |
|---|---|---|---|
| follower loop phase margin (deg) | 74.0 | 72.9 | 74.7 |
| follower loop crossover (MHz) | 2.47 | 1.88 | 3.17 |

The follower fixture loads the broken loop with askrx_peakdet and the 200 fF input capacitor, with `rf` on vss because the tuned harvester is a short far below the carrier, and holds `settle` high so that the follower's input follows the replica (`signoff sim signoff/askrx.toml stability --corner C` at commit 630397e, and the same in the CI run of 46f99b2). At the slow corner the bench reaches its operating point only through ngspice's transient fallback after gmin and source stepping fail, which signoff notes. The margins there are close to those of the other corners, but a node of a broken loop may not have settled fully.

Once `ready` is high the held follower input drifts on leakage, and `env` with it. The drift bench (benches/drift.sp: bias and detector without a carrier, the core released as their load) measures `env` against `env_ref` 4 to 9 us and 35 to 40 us after `ready`. At commit 79b4edc it read 21.8 uV/us at fast, -6.4 uV/us at tt and -11.9 uV/us at slow (`signoff sim signoff/askrx.toml drift --corner C`, schematic). The hold time (doc/hold_time.md) adds the fast-corner rate to the core bench.

| Figure (envdet bench, schematic) | tt | slow | fast |
|---|---|---|---|
| `env_ref` (V) | 0.0885 | 0.0683 | 0.1125 |
| CW rise of `env` above `env_ref` (mV) | 219.0 | 234.5 | 201.0 |
| step between one and zero at 5% (mV) | 25.8 | 27.1 | 24.3 |
| rise and fall time of `env`, 10 to 90% (ns) | 70 / 106 | 72 / 99 | 63 / 99 |
| bias and detector current, no carrier (uA) | 0.95 | 0.65 | 1.36 |

These come from `signoff sim signoff/askrx.toml envdet --corner C`. benches/envdet.sp runs the bias and the detector on a 900 MHz carrier from benches/stimulus.spice (2 kohm into 1 pF tuned by a shunt inductor, 0.498 V at the pin), with stage 1 of the core and its threshold capacitors as the load after `ready`. The carrier starts at 3 us, `settle` falls at 5.5 us, and a zero of two bits follows at 8 us. The first landing's table came from an uncommitted block deck with another load. It read about 15 mV less CW rise, about 1.7 mV less step and slower rising edges (103 to 110 ns).

## Top

askrx_top makes `en_b` and `en_a` from `en` with two inverters for the analog blocks and puts the sequencer on a switched supply. Its flops leak about 20 nA each at ff and 85 C, so a PMOS header on `en_b` cuts the whole domain in power-down. Isolation gates on the always-on rail give the reset values while `en` is low (rst2 and rst1 high, ready low, every code line at code 0) and rebuffer every sequencer output, so no logic output drives a switch gate. The flops' reset is `en` through a 200 kohm and 100 fF RC (`en_seq`), and a 3 um NMOS on `en_b` across the MIM asserts it with `en`, so only its release waits for the RC (doc/seq_pulse.md). The cut-off domain floats low, so the reset is still asserted while the rail comes up, and it is released about 15 ns after the rail is up. The reset gates therefore take `en_seq` rather than `en_b`, and they hold the reset values until the flops drive them (doc/failure_isolation_glitch.md).

Stage 1's reset is a NAND2 of the sequencer's `ready` and `en_seq`, and it is also the detector's settle window, since both end on the same edge. `ready` is a NOR2 of that reset and `en_b`, so it falls as soon as `en` does and never rises before stage 1 is released. Stage 2's reset is a NOR2 with the inverted `en_seq` and an inverter. The sequencer's own settle and rst1 outputs carry the complement of its `ready` and are left open. Each code line is a NAND2 with `en_a` and an inverter, because the core's group switches need both polarities. The reset and `ready` isolation takes 16 transistors, 10 fewer than a gate and an inverter for each of settle, rst1, rst2 and ready took before, and every carrier run pays for each transistor (doc/ci_time.md).

The seq_wake bench (benches/seq_wake.sp) runs the whole macro without a carrier, with the sequencer as kit cell SPICE on its switched rail, and counts each release in clock cycles. The carrier does not reach the sequencer, so the deck steps at 0.5 ns (doc/failure_seq_wake_step.md). Its figures `window_cycles` (8 for the default code) and `order_ok` (stage 2 released one cycle before stage 1, `ready` in the cycle of stage 1 and never earlier) are project rows at every corner.

In the transient benches the sequencer is the synthesised netlist in Icarus through d_cosim (benches/askrx_seq_cosim.spice), and the power and seq_wake benches simulate the same netlist from the kit's cell SPICE. The active bench takes the sequencer's own current from two runs without a carrier, one with the cell SPICE and one with the cosimulation, and adds their difference to the carrier run with the cosimulation (benches/active.py, doc/failure_step_cap.md).

## Power-down levels

While `en` is low no node of the analog chain floats. A minimum-length NMOS on `en_b` (w=0.15u l=0.13u) holds each of `env` and `env_ref` in askrx_envdet and each stage output in askrx_core at vss, and each stage input follows its output through its own reset switch, which the isolation gates keep closed in power-down. Nothing is placed on a stage input. In operation such a device would sit at V_GS = 0 with 0.2 to 0.4 V across it, and any leakage above a few picoamps spends the stored threshold within the hold time (R3.1). The C_k bottom plates sit on `env_ref` in reset and the unselected code groups on `env`, so they follow as well. The devices on `env` and `env_ref` are a matched pair, so whatever they leak in operation moves both by the same amount.

The levels are at vss so that every move at the enable edge is upward. Stage 1 in reset lifts its input from vss to its trip point, which lifts `env` through C_B by nearly as much, and R_d brings `env` back well inside the settle window. The landed macro left the stage 1 input floating near vdd. Its fall to the trip point at the enable edge pulled `env` to -0.38 V at the fast corner, which forward-biases every junction on it (doc/failure_wake_excursion.md).

The decode bench gives the lowest and highest `env` and stage 1 input from the rising edge of `en` to the release of stage 1, and `excursion_v`, the largest distance of either outside the rails. The project row `decode_wake_excursion` holds it to 0.1 V at every corner on the decode runs that CI already makes. The wake bench starts both stage inputs from a rail, which a wake from these levels never gives, so it is not held to that rule. Its rail starts are set at time zero, so it raises `en` at once and runs its clock 0.26 us earlier, because the level devices would otherwise pull both inputs back to vss before the usual `en` edge (doc/failure_wake_rail_start.md).

| Decode run, from `en` to the release of stage 1 | tt | slow | fast | fast, without the level devices |
|---|---|---|---|---|
| `env`, lowest and highest (V) | -0.002, 0.339 | -0.002, 0.309 | -0.003, 0.378 | -0.380, 0.321 |
| stage 1 input, lowest and highest (V) | -0.004, 0.285 | -0.003, 0.352 | -0.005, 0.224 | 0.211, 1.135 |
| excursion_v (V) | 0.004 | 0.003 | 0.005 | 0.380 |
| bit_errors, pwd_ns, threshold_frac | 0, 56.3, 0.281 | 0, 49.5, 0.304 | 0, 63.4, 0.260 | 0, 63.4, 0.260 |

The levels cost a little power-down current. A grounded stage input turns the input PMOS on, so each header's off current now reaches vss, and the power bench reads 67.0 nA at the fast corner against 64.0 nA without the level devices (1.44 against 1.39 nA at tt, 0.085 against 0.082 nA at slow). The bias start-up gets shorter, because `env` now starts from vss and only rises. The startup bench reads 2.17, 1.88 and 1.90 us at tt, slow and fast, against 2.44, 2.58 and 2.22 us without the level devices, and 2.38 us against 2.82 us at ss, 1.3 V and -25 C. That crossing no longer depends on a level that leakage alone used to set (doc/failure_bench_shunt.md).

The powered-down operating point no longer needs an `.ic` on the stage inputs. Without it every deck that starts powered down converged at tt, slow and fast with no fallback to the transient operating point (decode, wake, power, seq_wake, active, startup, drift, the core bench with four mismatch samples, decode with four, and the model's carrier deck). The other nodes of benches/powerdown_top.spice and powerdown_blocks.spice are still needed, each by the decks that its comment names. Bench `held` now starts the core bench's three powered-down nodes in the same way, because on the schematic core its run stopped at tt without them, with or without the level devices.

These figures are from the schematic core, because the drawn core was being redrawn and its extraction was stale. They come from a copy of the working tree on commit cfcaeca whose configuration left the extracted core out, with `signoff sim signoff/askrx.toml BENCH --corner C --samples 0` (decode with `--at mod_index=0.05 --at vdd_step=0 --at index_code=0 --at word_bits=16`, startup at the crossing with `--at vdd=1.3`). The comparison removes the four level devices and puts back the old stage input levels of the `.ic`. The hold time with the level devices in place is in doc/hold_time.md. The same sweep at the fast corner without them (`signoff sim signoff/askrx_core.toml hold --schematic --corner fast --samples 0 --at t_hold=0,200e-6,400e-6,600e-6,800e-6,1000e-6 --at drift=7.63,-7.63`) gave the same hold times of 836 and 636 us and stored thresholds within 0.001 of the step. Bench `held` at the fast corner read 4.48 pA into `in1` and 19.3 pA into `in2` with the level devices and 4.51 and 19.3 pA without them, so nothing of theirs reaches a held node.
