# Threshold codes 1 and 2 store more than 0.6 of the step at their lower ends

The aim for codes 1 to 3 is a stored threshold 0.3 to 0.6 of the step below the one level at both ends of each code's range. `make modes` (doc/modes.md) shows codes 1 and 2 above it at their lower ends at every corner: code 1 stores 0.705 to 0.749 of the step at 7%, and code 2 stores 0.608 to 0.637 at 15%. Code 3 reads 0.606 at 34% at the slow corner. Every end still decodes the short word without error within the specification's 150 ns, but code 1 at 7% reads 149.9 ns at slow, which leaves no margin.

The cause is the size of one unit. Stage 1 sees 25 units, and code 0 must keep its single unit, so each unit moves the threshold by about 1/25 of the CW rise. The CW rise over the step changes by a factor of 1.97 over code 1's range (6.18 at 7%, 3.14 at 15%, envdet bench at tt) and 1.89 over code 2's, so a count that puts the upper end at 0.3 puts the lower end near 0.6 with nothing to spare, and whole units cannot land there. Code 3 has more room, because full depth takes `env` back to `env_ref` and the ratio is only 1.65.

Three counts were tried for code 1 and three for code 2, each against the estimate of doc/code_units.md, which reads the transistors within 0.01 to 0.02 at tt:

| Code | Units | Lower end | Upper end | Outcome |
|---|---|---|---|---|
| 1 | 2 | 0.448 at 7% | 0.227 at 15% | estimate, the upper end near the one level, where the PWD grows as at code 0 and 7% (117 to 127 ns) |
| 1 | 3 | 0.724 at 7% | 0.365 at 15% | transistors at tt, kept |
| 1 | 4 | 0.942 at 7% | 0.478 at 15% | estimate, the threshold almost on the zero level at 7% |
| 2 | 4 | 0.478 at 15% | 0.253 at 34% | estimate |
| 2 | 5 | 0.621 at 15% | 0.326 at 34% | transistors at tt, kept |
| 2 | 6 | 0.729 at 15% | 0.386 at 34% | estimate |

We keep 3 and 5 units. Both keep the upper end, where the step is largest, near a third of the step, and the miss lies on the side of the zero level, where the margin is noise rather than the slow approach of the envelope. The aim is met from about 8% to 15% at code 1 and from about 16% to 34% at code 2. A finer step would need units smaller than the 4 x 4 um of C_B, or a larger array with code 0's unit split in two, and neither was tried.
