# Bench shunt on the held nodes

ngspice's `.option rshunt=R` puts R from every node to ground, the internal nodes of the transistor models included. The carrier benches (through benches/stimulus.spice), the start-up, power and sequencer wake benches set 1e12, the drift bench 1e14, and the noise, stage and model chain benches 1e13. At 1e12 the shunt is a picoamp a volt, which is as large as the design's own leakage at the stage inputs, the follower's held input and the pseudo-resistors' middle nodes. A bench that judges held charge therefore measured the shunt as much as the circuit, so no such bench may set rshunt below 1e15.

## What failed

The shunts were added because at -25 C the operating point of a powered-down macro failed without them (doc/failure_startup_cold_operating_point.md). They moved the power-down state that every wake starts from. In the start-up bench at tt, for example, the shunt put the bias start-up stack (`xbias.up1`) at 0.16 V instead of 1.18 V and the middle of the stage 1 pseudo-resistor at 0.12 V instead of 1.11 V. In the noise bench at the slow corner it pulled the follower's held input to 0.16 V, against 0.38 V on the replica, so `env` sat at 0.5 mV instead of near `env_ref` (68 mV).

The shunts did not even make every operating point converge. With the decks of commit b50d2db, gmin and source stepping failed and ngspice fell back to its transient operating point in these runs, which the log only shows as notes:

| Deck | tt | slow | fast |
|---|---|---|---|
| decode (1e12, singular matrix at `x1.xcore.xamp2_mid`) | failed | failed | converged |
| model carrier (1e12) | failed | failed | converged |
| drift (1e14) | converged | failed | converged |

So the drift bench's -12.0 uV/us at the slow corner came from a transient start.

## Cause

At -25 C several nodes of the powered-down macro reach the rest of the circuit only through off channels and reverse-biased junctions. Their conductance is far below what ngspice resolves, and gmin stepping ends with no conductance on the diagonal unless rshunt supplies one. On the start-up bench at ss, 1.3 V and -25 C, 1e12 converged and 1e13 to 1e16 did not. A scratch copy with 1 Tohm on every named node still failed, so the shunt also worked through the models' internal nodes. A `.nodeset` did not help, even on every node at the values of a converged typical solution, because ngspice lets go of a node set after the first iterations.

## Fix

The decks that judge held charge have no shunt. Every deck that starts with `en` low instead holds a few nodes with `.ic` while the operating point is solved and lets them go at time zero, so nothing is added to the circuit in the transient. The decks that instantiate the macro include benches/powerdown_top.spice, those that build the bias, the detector and the core themselves include benches/powerdown_blocks.spice, and the wake and core benches, whose sets differ, keep their own `.ic`. The levels are those that the typical corner gives without help, rounded and taken relative to vdd.

| Node (under `x1.` in the macro decks) | Level | Why it floats in power-down |
|---|---|---|
| `xdet.xgbias.well1`, `xdet.xgbias.well2` | 0 | wells of the follower's pseudo-resistor, tied only to their own gates and sources |
| `xcore.pbias_1` | vdd - 0.06 V | the header bias copy and its filters, cut off at the copy's foot |
| `xcore.xhbias_foot` | vdd - 0.45 V | the copy's foot, between its off footer and the copy |
| `seq_vdd` | 0 | the sequencer's switched rail, in the decks that simulate the sequencer in transistors (power, seq_wake, active) |

The stage inputs were held too until the power-down levels gave them a defined level through their closed reset switches (doc/design.md, Power-down levels), and the wake bench starts both stage inputs from a rail at the enable edge, so it holds the wells and the bias copy only. `xhbias_foot` is the name in the reduced extraction that the benches simulate. ngspice stops on it in a `--schematic` run, which needs the schematic's name `xhbias.foot` instead. Leaving out any one node failed at least one deck. Without the stage 1 input decode and the model's carrier deck failed at tt and slow, power, seq_wake and active at slow, and startup at the crossing. Without the rail power, seq_wake and active failed at slow, and without any of the other four decode and the model's carrier deck failed at slow. With them the operating point converged without the transient fallback at tt, slow and fast for startup, drift, power, seq_wake, decode, wake, active and the model's carrier deck, and for startup also at ss, 1.3 V and -25 C. They did so as well with `gmin=1e-15` in the configuration's options (below). The carrier decks were checked over their first microsecond only (`--at t_stop=1e-6`, or `--at t_frame=0.5e-6 --at t_data=0.5e-6` for active, and a copy of the model's carrier deck with its stop time at 1 us).

The stage bench converges without its shunt at every corner and gives the same gain, bandwidth, trip points and currents to four digits, so the shunt is gone there as well. The noise bench and the model's chain deck keep a shunt. Their figures come from a DC operating point, which holds no stored charge, and no figure of theirs reads a held node. Without the shunt their operating point fails at the slow corner, and no node set converged it. They kept 1e13 until the follower's dummy switch was removed (doc/failure_hold_leakage.md), whose gate leakage had given the follower's held input a DC path. After that they needed 1e12 at the slow corner, and with it the noise bench gives 216.5, 202.6 and 230.0 uV at tt, slow and fast (`signoff sim signoff/askrx.toml noise --corner C --samples 0`, schematic). At tt and fast the noise figure without the shunt (211.5 and 243.3 uV, tt with a node set on `xstage2.vp`) is within 1 uV of the figure with it. Note that the slow corner's noise figure is still taken with the follower's held input where the shunt puts it.

## Figures

The runs are `signoff sim signoff/askrx.toml BENCH --corner C --samples 0` on a clean copy of commit b50d2db (`git archive` and `make all`), first with its own decks and then with the decks of this fix. The core is the reduced extraction of the drawn core, and the bias and detector are schematics. The crossing ss, 1.3 V, -25 C with wcs passives is added as a corner, as scripts/crossings.py does.

| Figure | Decks | tt | slow | fast | ss, 1.3 V, -25 C |
|---|---|---|---|---|---|
| startup t_bias_us | shunt | 1.434 | 2.167 | 1.907 | 2.358 |
| | `.ic` | 1.814 | 1.885 | 1.892 | 1.474 |
| startup i_pd_na | shunt | 0.087 | 0.018 | 3.271 | 0.024 |
| | `.ic` | 0.073 | 0.004 | 3.253 | 0.009 |
| power i_pd_na | shunt | 1.449 | 0.228 | 64.63 | |
| | `.ic` | 1.236 | 0.070 | 63.79 | |
| drift drift_uv_per_us | shunt 1e14 | -6.38 | -12.03 (transient start) | 21.76 | |
| | `.ic` | -6.29 | -5.53 | 21.85 | |
| seq_wake window_cycles, order_ok | shunt | 8, 1 | 8, 1 | 8, 1 | |
| | `.ic` | 8, 1 | 8, 1 | 8, 1 | |

The shunt carried about 0.2 nA of the power-down figure at tt and 0.8 nA at fast. The start-up figure at tt moved because the shunt is gone, not because of the `.ic`. A scratch copy at tt with neither converges unaided and gives 1.838 us.

The start-up figure at -25 C depends on where the stage 1 input sits in power-down, and only leakage sets that level. Stage 1 pulls its input to the trip point at the enable edge, and the step couples through C_B into `env`. Scratch copies of the crossing's deck with only the stage 1 level changed gave these times to 1% (us):

| Stage 1 input at the start | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V | vdd - 0.13 V |
|---|---|---|---|---|---|---|
| ss, 1.3 V, -25 C | 2.50 | 2.44 | 2.41 | 2.38 | 2.32 | 1.47 |
| slow | 2.44 | 2.31 | 2.24 | 2.17 | 1.46 | 1.89 |
| tt | 2.01 | 2.09 | 2.07 | 2.02 | 1.07 | 1.81 |

The old shunt held that input at 0.88 V at the crossing and 0.74 V at slow. Every case is inside the specification's 3 us, but note that at the crossing the bench now reads 1.47 us where a start from 0.2 V reads 2.50 us. These were ngspice runs on copies of signoff's decks from the runs above, with only the `.ic` line changed.

## gmin

Without the shunt the stage 1 input of the drawn core still fell by about 11 uV/us on CW at tt, while the currents of the devices on it added up to +0.4 pA, which would lift it by 0.5 uV/us. The fall scaled with ngspice's gmin (about -0.6 uV/us at 1e-13 and +0.5 uV/us at 1e-15 and 1e-18) and was ten times smaller with plain capacitors in place of the kit's MIM subcircuit, whose 55 mohm series resistor gives every unit an inner node. The operating point of these decks falls back to the transient one, and the default gmin of 1e-12 stays in the whole run, so about 8 pA was drawn out of the stage 1 input through the inner nodes of its MIM units. That is a shunt as well. Both configurations therefore set `gmin=1e-15` in their `[spice]` options, and bench `held` refuses a run with a larger gmin. These runs were scratch copies of the core bench's deck at tt, 20 us after `ready`, on the drawn core of this revision.
