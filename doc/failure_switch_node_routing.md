# Switch node kept quiet, and the stage 1 input beside it

The first drawn core had about 1.2 fF from each of `rst1` and `rst1_b` to the middle node of the stage 1 reset switch (`xamp1_sn`), and that lifted the stored threshold by about 0.03 of the step. The first attempt to move the release lines away from it made the coupling from `xamp1_sn` into `in1` worse.

## What failed

We first treated `amp1.sn` like `in1`: its tracks took the outermost line of each channel with the line inside it left empty, and its column kept 2 um from every other column. That brought `rst1` to `xamp1_sn` down to 0.31 fF, but `in1` to `xamp1_sn` rose from 0.24 fF in the first drawn core to 0.58 fF. Both nets reach the sn1 switch, whose `in1` and `sn` contacts are about 0.57 um apart, and both now sat on outer lines of the same channel, so their Metal1 stubs from sn1 ran side by side for about 3 um. `xamp1_sn` rises to vdd once the switch is open, so that wiring pushes `in1` up. With `sn` as an ordinary net on the tracks (0.42 fF) the core bench at tt and code 0 read threshold_frac 0.336 with that wiring and 0.313 without it, a shift of 0.023 of the step.

The figures come from `signoff extract signoff/askrx_core.toml askrx_core` and `scripts/coupling.py --victim xamp1_sn` on each trial layout, and from the core bench on the reduced extraction with the `in1` to `xamp1_sn` capacitor removed, all on the working tree of commit cfcaeca.

## Fix

Only the column of `amp1.sn` keeps 2 um from the others (`APART_NETS` in layout/core.py), and its tracks are packed first, on the line next to the row, so its stub beside the `in1` stub of sn1 is short. The release lines stay clear of it because `sn` only uses source and drain channels. The extraction gives 0.26 fF from `rst1`, none from `sel` or `sel_b`, and 0.29 fF from `in1`. doc/threshold_coupling.md has the shifts at every code.
