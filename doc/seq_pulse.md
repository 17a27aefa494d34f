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
| slow | 1 ns | failure (ready was low for 0.6 ns and came back with both stages still released, while the chain moved) |  |  | 37.3 | 15 | 14.2 |
| slow | 2 ns | power-down | 8 | 5.242 | 155 | 213 | 122 |
| slow | 3 ns | power-down | 8 | 5.242 | 156 | 214 | 161 |
| fast | 1 ns | power-down | 8 | 5.241 | 187 | 298 | 105 |
| fast | 2 ns | power-down | 8 | 5.241 | 187 | 295 | 151 |
| fast | 3 ns | power-down | 8 | 5.241 | 188 | 296 | 163 |

At the slow corner the shortest `en` low that was a power-down is 2 ns, and every longer pulse was one too. Below it, the 1 ns pulse failed. At the fast corner the shortest `en` low that was a power-down is 1 ns, and every longer pulse was one too. 1 of the 6 runs failed, which the table lists with their cause.

## Run

The figures come from `python3 scripts/seq_pulse.py --corners slow,fast --widths 1n,2n,3n`, which read again the runs of `signoff sim` on bench seq_pulse, made in the project tree with the drawn core as its reduced extraction and every other block as its schematic. The runs were made on the working tree that became commit e716c87, with Xseq_rc_clear 3 um wide: slow with --corners slow --widths 1n,2n,3n and fast with --corners fast --widths 1n,2n,3n,5n (5 ns was a power-down as well). An earlier sweep on the core's schematic, with Xseq_rc_clear 0.3 um wide, ran 1 ns to 1 us at both corners (1, 2, 3, 5, 10, 20, 25, 30, 35, 40 and 100 ns and 1 us). Every width from 3 ns at slow and from 2 ns at fast was a power-down there, the 20 to 40 ns that twice the RC spans among them, and 1 and 2 ns at slow and 1 ns at fast failed as 1 ns at slow still does (doc/failure_seq_short_en_pulse.md). The wider device discharges en_seq faster and so can only shorten the pulse that resets the flops, and the longer widths were not run again with it.
