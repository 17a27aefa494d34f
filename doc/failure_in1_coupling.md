# Stage 2 coupled into the stage 1 input on the first drawn core

## What failed

The first layout of the whole core (commit b67d466) passed DRC and LVS, but its extraction put 1.15 fF between `in1` and `in2`, and 1.18 fF between `in1` and stage 2 and the splitter in all (`make coupling` on that commit's GDS). `in2` swings nearly rail to rail, and 1 fF from a full swing moves `in1` by about 4 mV against its 5 mV margin. Two things caused it:

- In the MIM array the two coupling units took the bottom right corner of the inner grid, so their top plates (`in2`) faced three `in1` plates across the 2.2 um gap between units.
- The stage 2 input pair sits in the middle of each common-centroid row, and all four gates of a row went to one channel. The `in1` track spans the whole quad, so the `in2` track ran beside it for about 10 um at 0.64 um.

The same cut gave `in1` a supply line on each side of each of its tracks as a shield. Those in the P rows are on vdd and added 16 fF from `in1` to vdd, so a 50 mV supply step would have moved `in1` by about 1 mV. `in1` carried 77 fF of wiring capacitance in all.

## Fix

The coupling units moved into the corner of the dummy ring, and the inner units next to them (and their point images) became dummies, so every neighbour of an `in2` plate is on vss. The C_B count and its centroid on C_k did not change. Stage 2's input devices now take their gate contacts on the source and drain side of their row (`GATES_ON_SOURCE_SIDE` in layout/core.py), so `in2` never shares a channel with `in1` across the quad. The shields were replaced by an empty line beside every `in1` track, and the filter resistors moved to both sides of the MIM array so that the `in1` exit lands over the stage 1 devices and its tracks stay short.

With that, `make coupling` gives 0.29 fF from stage 2 and the splitter into `in1` (0.03 fF of it from `in2`), and 41 fF of wiring capacitance on `in1` in all, most of it between the MIM plates.
