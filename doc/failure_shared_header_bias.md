# Data kicks on the shared header bias

## What failed

All three headers (both stages and the splitter) first shared one filtered bias node. In the core bench at the slow corner that node dipped by about 3 mV at every data edge and sat 2.3 mV apart after a long one and after a long zero. A 2.3 mV change moves the stage current by about 8% and the stage 1 trip point by about 2 mV. The stage 2 and splitter outputs swing to the rails, their headers move between saturation and triode, and their gate capacitance carries the swing onto the gate node.

The stage bench showed the same coupling in small signal. At the slow corner the stage 1 gain fell from 18 at 1 kHz to about 1 at 1 MHz and rose again to 10 at 10 MHz, so its 3 dB bandwidth read 2 kHz, and the stage 2 gain peaked at 42 dB near 560 kHz. With the bias node held by an ideal source both stages were flat to several MHz. The loop closed through the splitter. In that bench every stage sits exactly at its trip point, so the splitter input stage had a gain of about 20 and drove its own header drain, and through the header gate the shared node moved more than the stage 1 input.

## Fix

Stage 1 has a filter of its own (askrx_hbias output `hb1`), and stage 2 and the splitter share the other. On the core bench at slow the stage 1 header bias now moves by about 1 mV from peak to peak over the word. The stage and noise benches hold the splitter with `hold` high, so their operating point at every trip point does not close a loop that the circuit never sees. In operation the stage 1 output stands 5 to 7 mV away from its trip point and the splitter is saturated.
