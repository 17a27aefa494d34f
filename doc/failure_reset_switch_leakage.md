# Reset switch leakage at the fast corner

## What failed

The first reset switch was a single transmission gate (NMOS 1 um, PMOS 2 um, both at L = 0.13 um) between the stage input and output. In operation the stage 2 output sits within about 30 mV of a rail, so one device of the open switch has V_GS near zero while its drain sees 0.7 V. At ff, 1.3 V and 85 C that device leaked about 0.5 nA into the stage 2 input. In the core testbench the stage 2 input drifted toward its trip point at about 5.6 mV/us, and the stage 2 output no longer reached the rail after 15 us of one level. The word still decoded, but a longer run of equal bits would have been lost.

## Fix

Each side of the switch is now a series pair, and the middle node is pulled to the far rail while the switch is open (the NMOS pair's middle node to vdd, the PMOS pair's to vss). The device next to the input then has its gate at least 0.3 V beyond its source for any output level. With the pair at the first widths the stage 2 input drifted by about 5 mV over 15 us at the fast corner instead of about 90 mV, and its output stayed within 30 mV of the rail. That drift was not measured again after the narrowing below. The devices were also narrowed to 0.4 um and 0.8 um, which cuts their junction leakage into the stage 1 input. The reset loop keeps a 75 degree phase margin at the slow corner with the smaller switch.

## What remains

The stage 1 input still drifts by 0.56 mV over the 37 us word at the fast corner, about 18 pA into roughly 1.2 pF. That is above the 5 pA aimed for, and would move the stored level by about 3 mV over 200 us. The junctions of the switch and of the pseudo-resistor at the input are the likely sources, and they have not been separated yet.
