# Wake bench rail start lost before the enable edge

## What failed

The locked wake row starts both stage inputs from a rail. The wake bench set that start with an `.ic` at time zero and raised `en` at 0.26 us, as the other carrier benches do. Without the power-down levels the inputs floated until then and kept the start. With the level devices in place each input is tied through its closed reset switch to an output held at vss, so the start from vdd was gone long before `en` rose. A wake run at tt from vdd read the stage 1 input at 4.2 mV and the stage 2 input at 1.0 mV at the `en` edge. The row still passed, but both of its cases had become the start from vss.

## Fix

The wake bench raises `en` at 1 ps and gives the macro a clock source of its own that runs 0.26 us earlier than the shared one in benches/stimulus.spice, so `en` still comes 10 ns after a falling `clk` edge, the worst synchroniser phase, and the word moves with it. Nothing is added on the stage inputs. The level devices act until `en_b` falls, so the inputs have moved a little by the `en` edge, by much less than before:

| Corner | Stage 1 input at the `en` edge (V) | Stage 2 input at the `en` edge (V) | vdd (V) | t_first_bit_us, from vdd | t_first_bit_us, from vss |
|---|---|---|---|---|---|
| tt | 1.123 | 1.010 | 1.2 | 6.89 | 6.89 |
| slow | 1.053 | 0.983 | 1.1 | 6.90 | 6.90 |
| fast | 1.193 | 1.034 | 1.3 | 6.89 | 6.89 |

The first correct bit came 6.93 to 6.97 us after `en` in the CI runs of the old bench on the extracted core. A start that also set both stage outputs to vdd was tried at tt and left the stage 2 input at 0.30 V at the edge, so it was not kept.

These were `signoff sim signoff/askrx.toml wake --corner C --samples 0` on the schematic core in a copy of the working tree on commit cfcaeca whose configuration left the extracted core out, with measures of the stage inputs at the `en` edge added to the copy's deck only, because the drawn core's extraction was stale.
