# Slow recovery of a current-limited stage

## What failed

With the first current-limited stages and the splitter fixed, the core bench gave 133 ns of pulse-width distortion at the slow corner without mismatch, against 150 ns. Data rose about 165 ns after a rising edge of the envelope and fell about 35 ns after a falling one. The detector and the threshold near the one level account for about 37 ns of that difference, which is the time that the stage 1 input takes to cross its trip point on each edge. The stages added the rest.

A header fixes the stage current, so in a zero the stage 1 output ran up to about 0.98 V, nearly vdd, as soon as the NMOS took less than the header gave. On the next rising edge the input sat only about 8 mV above the trip point, which gives the NMOS about 30% more current than the header, and the output took about 100 ns to come back down through its trip point. A falling edge starts from a one that is only about 0.18 V below the trip point, and it is pulled up by about 40% of the header current.

We tried one coupling capacitor unit instead of two (113 ns) and twice the stage current (138 ns, with the threshold moved to 0.44 of the step).

## Fix

A weak diode-connected NMOS (w=0.15u l=8u) from each stage output to the footer node holds a zero about 0.2 V above the trip point. The stage gain falls from about 23 to 15 at tt, and the distortion on the core bench fell to 48 ns at slow. With the later changes it is 43 to 44 ns at every corner (core bench, no mismatch).
