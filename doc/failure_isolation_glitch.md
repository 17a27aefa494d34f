# Reset outputs released while the sequencer's rail comes up

## What failed

The first run of the active bench at the slow corner with the release-order figures read the first falling edges of `rst2` and `rst1` at 0.261 us, a nanosecond after `en` rose, and both rows on the wake order missed. The isolation gates of the top were NOR2 cells of each sequencer output with `en_b`. When `en` rises, `en_b` falls within a gate delay, but the sequencer's switched rail is still near 0 V, so its outputs read 0. Both reset lines and `settle` therefore fell for about 1.35 ns (0.2612 to 0.2627 us) before the flops, now powered and held in reset, drove them high again. A run of the same deck cut to 0.6 us showed the pulse reaching -11 mV on `rst1`. The stages and the filter switch opened for that time, 4 us before the real release, so the word still decoded, but a reset line that pulses at wake is not what the stages' charge storage expects.

## Fix

The isolation gates now take `iso_b`, an sg13g2_inv_1 of `en_seq`, the RC-delayed enable that also drives the flops' reset. The outputs stay at their reset values until that reset lifts, about 15 ns after the rail is up, when the flops are already driving the reset values. `ready` keeps its NAND2 with `en_a`, so it still falls at once when `en` falls. The same 0.6 us run then kept `rst1` at 1.1 V and `rst2` without an edge until the window ends.
