# Long carrier runs and coincident breakpoints

A decode run with a longer word stopped at 86 us at the slow corner. d_cosim printed "XSPICE time is behind vtime", and ngspice then gave up with "timestep too small" at vsupply#branch, so no figure came out. The fault is in ngspice, and the cosimulated sequencer only reports it first. The carrier benches now set `minbreak=1e-14` in stimulus.spice, and a 150 us run finishes at every corner.

## Cause

ngspice merges two breakpoints that lie closer than `minbreak`. When a deck does not set it, an ngspice built with XSPICE takes 10 times the smallest step, which is 1e-10 times the step cap (1e-20 s at 100 ps). A plain build takes 5e-5 times the cap. The spacing of doubles near the simulation time reaches 1e-20 s at some tens of microseconds (1.4e-20 s at 86 us). From then on, two breakpoints meant for the same time but computed in different ways stay one or two units in the last place apart. At the first of them ngspice limits the step to a tenth of the distance to the next breakpoint. That step is below the resolution of the time, so ngspice accepts a run of steps of zero length. d_cosim then sees the same time twice and prints its message, and the transistor models can fail to converge at such a step.

In the carrier benches such pairs come from the data and the clock. A bit is 20/9 us and the clock has an edge every 250 ns, so a data edge falls on a clock edge every 9 bits. With the word sent again and again, bits 27 and 36 are edges at 66 us and 86 us. The frame's end and the first edge of the next word are another pair. The clock edges after `ready` are not the cause, since the smallest check below has no clock and no cosimulation at all.

## Smallest check

tests/cases/coincident_breakpoints.sp is two PWL sources into resistors, one of them repeating the word, with a 200 ps cap. Both break at 112.667 us. At ngspice's default it takes 28 steps of zero length there, and with `minbreak=1e-14` it takes none. tests/test_breakpoints.py runs both cases, so the first test will fail once ngspice merges such breakpoints itself, and the option can then go. A variant of it (not kept) with the 2 MHz clock in place of the frame and a 100 ps cap took zero-length steps at 66 us and 86 us.

We also ran a copy of the first landing's decode deck with the word sent three times, at the slow corner, in ngspice outside signoff. It printed the d_cosim message at 66.0 us. After that point the repeating data source stayed low to the end of the run, so its figures were meaningless. The same copy with `minbreak=1e-14` printed no such message, its data source kept all 48 bits, and the word decoded without error three times over.

## Fix and long runs

`minbreak=1e-14` is far below any edge in the benches (the shortest is 0.5 ns) and far above the time resolution of any run shorter than a second. `make long-run CORNER=...` keeps one such run outside CI. It sends the word four times (WORDS=4, 148.7 us) on the decode bench through signoff and writes the figures to build/long_run. The figures below come from those runs on the schematic with the committed decks.

| Corner | Bit errors in 64 bits | PWD (ns) | Threshold fraction | Pin (V) | CPU time | d_cosim messages |
|---|---|---|---|---|---|---|
| tt | 0 | 60.5 | 0.258 | 0.500 | 1977 s | none |
| slow | 0 | 71.5 | 0.264 | 0.501 | 2092 s | none |
| fast | 0 | 56.5 | 0.352 | 0.499 | 1959 s | none |

Each run took 33 to 36 min of wall time with two such runs side by side.
