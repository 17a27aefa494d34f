# Short en low pulses

The sequencer's flops are reset by `en` through an RC of 200 kohm and 100 fF, which holds the reset while the sequencer's switched rail comes up. A minimum-length NMOS on `en_b` discharges the MIM at once, so the reset asserts with `en` and only its release waits for the RC. Any low pulse of `en` must therefore do one of two things. Either it powers the macro down, and then `ready` falls and a whole settle window follows as at a wake, or it is too short to reach anything, and `ready` stays high while no node of the analog chain moves. A pulse that moves the chain but leaves the flops set would keep `ready` high over a threshold that was never set again.

## Bench

benches/seq_pulse.sp runs the whole macro from spice/askrx_top.spice with the sequencer as the kit's cell SPICE (build/seq/askrx_seq.spice), without a carrier. `settle_cycles` is 7 and `index_range` is 0. The macro wakes from its powered-down state and raises `ready` at about 5.5 us. `en` then goes low for the width given in the table, measured at half supply, with 0.5 ns edges through 1 kohm. The pulse ends 10 ns after a falling `clk` edge at least 0.3 us after that `ready`, so the restart counts its clock edges as a wake does, and the run goes on for 5.6 us after it.

benches/seq_pulse.py gives each run one of three verdicts:

| Verdict | Condition |
|---|---|
| power-down | `ready` falls, and `rst2`, `rst1` and `ready` each change exactly twice. Both stages go back into reset during the pulse. After `en` rises, stage 2 is released at the end of a window of `settle_cycles` + 1 = 8 cycles counted as at a wake, stage 1 one clock edge later, and `ready` rises on the same edge as stage 1 and not before. |
| unchanged | `ready`, `rst2` and `rst1` never cross half supply, and until the end of the run the bias current stays within 1% and `env_ref` and the stage 1 input within 0.5 mV of their values 1 ns before the pulse. |
| failure | anything else |

Each bound is a tenth of the stored threshold's 5 mV one-side margin at code 0 or less. A 1% change of the bias current moves a stage's trip point by n U_T ln(1.01), about 0.35 mV. `env_ref` stands for the detector's bias, and a move of the envelope reaches the stage 1 input almost whole through C_B. The bias current is read as the voltage across the beta multiplier's rppd resistor. The columns of moves give the largest change after the start of the pulse, and after a power-down they include the whole restart.

## Results

| Corner | en low | Verdict | Window (cycles) | en to ready (us) | Bias current moved (%) | env_ref moved (mV) | Stage 1 input moved (mV) |
|---|---|---|---|---|---|---|---|
| slow | 1 ns | failure (ready was low for 0.9 ns and came back with both stages still released, while the chain moved) |  |  | 131 | 302 | 32.6 |
| slow | 2 ns | failure (ready was low for 2.0 ns and came back with both stages still released, while the chain moved) |  |  | 141 | 332 | 61.7 |
| slow | 3 ns | power-down | 8 | 5.242 | 149 | 211 | 90.7 |
| slow | 5 ns | power-down | 8 | 5.242 | 149 | 214 | 169 |
| slow | 10 ns | power-down | 8 | 5.242 | 150 | 216 | 241 |
| slow | 20 ns | power-down | 8 | 5.242 | 150 | 215 | 309 |
| slow | 25 ns | power-down | 8 | 5.242 | 150 | 213 | 323 |
| slow | 30 ns | power-down | 8 | 5.242 | 151 | 211 | 332 |
| slow | 35 ns | power-down | 8 | 5.242 | 151 | 209 | 336 |
| slow | 40 ns | power-down | 8 | 5.242 | 151 | 206 | 339 |
| slow | 100 ns | power-down | 8 | 5.242 | 151 | 185 | 343 |
| slow | 1 us | power-down | 8 | 5.242 | 131 | 94.7 | 346 |
| fast | 1 ns | failure (ready was low for 1.0 ns and came back with both stages still released, while the chain moved) |  |  | 165 | 470 | 84 |
| fast | 2 ns | power-down | 8 | 5.241 | 180 | 284 | 143 |
| fast | 3 ns | power-down | 8 | 5.241 | 181 | 286 | 157 |
| fast | 5 ns | power-down | 8 | 5.241 | 183 | 289 | 172 |
| fast | 10 ns | power-down | 8 | 5.241 | 185 | 290 | 192 |
| fast | 20 ns | power-down | 8 | 5.241 | 186 | 286 | 205 |
| fast | 25 ns | power-down | 8 | 5.241 | 187 | 283 | 207 |
| fast | 30 ns | power-down | 8 | 5.241 | 187 | 280 | 208 |
| fast | 35 ns | power-down | 8 | 5.241 | 187 | 278 | 208 |
| fast | 40 ns | power-down | 8 | 5.241 | 187 | 275 | 209 |
| fast | 100 ns | power-down | 8 | 5.241 | 184 | 251 | 210 |
| fast | 1 us | power-down | 8 | 5.241 | 161 | 172 | 214 |

At the slow corner the shortest `en` low that was a power-down is 3 ns, and every longer pulse was one too. Below it, the 1 ns and 2 ns pulses failed. At the fast corner the shortest `en` low that was a power-down is 2 ns, and every longer pulse was one too. Below it, the 1 ns pulse failed. 3 of the 24 runs failed, which the table lists with their cause.

## Run

The figures come from `python3 scripts/seq_pulse.py --root build/seqA/root --out build/seqA/pulse`, which ran `signoff sim` on bench seq_pulse once a corner, in build/seqA/root, a copy of the project tree at commit cfcaeca with uncommitted changes, with every block as its schematic, the core included. The drawn core was being redrawn at the time and its extraction no longer matched it, so the runs used a scratch copy whose signoff/askrx.toml leaves the core's extraction out and whose power-down .ic names one core node by its schematic name. In that copy spice/askrx_top.spice takes `rst1` from a NAND of the sequencer's `ready` and `en_seq` and the `ready` pin from a NOR of `rst1` and `en_b`, and Xseq_rc_clear is 0.3 um wide. The failing runs and their cause are described in failure_seq_short_en_pulse.md.
