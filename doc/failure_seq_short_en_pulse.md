# Short en low pulses that move the chain but not the flops

The seq_pulse runs (doc/seq_pulse.md) found `en` low pulses that stop the bias but leave the sequencer's flops set. At the slow corner a pulse of 1 or 2 ns, and at the fast corner one of 1 ns, drops `ready` at the pin for about the width of the pulse, halves the bias current and throws `env_ref` up by about 0.3 V, and then `ready` comes back at once with both stages still released. That is the failure that R3.2 of the design review describes, over a narrower range of widths.

The cause is the order in which the two paths respond. The bias, the detector's power-down levels and the `ready` gate follow `en_a` and `en_b`, two kit inverters after the pin, and the bias current starts to fall about 0.7 ns after `en` does at the slow corner. The flops' reset follows `en_seq`, which Xseq_rc_clear (0.3 um wide) discharges from 100 fF only after `en_b` has risen. At the slow corner `en_seq` fell to 0.97 V in a 1 ns pulse, to 0.58 V in a 2 ns pulse and to 0.27 V in a 3 ns pulse, and only the last reset the flops. Once `en` rises again the 200 kohm restores `en_seq` slowly, so a dip below the flops' reset threshold always lasts long enough, but a shallower one does nothing.

The fix belongs to spice/askrx_top.spice and has not been made there. The chain must not see a low `en` before the flops' reset does. Two ways were considered. A wider Xseq_rc_clear makes `en_seq` fall faster than `en_a`. On a second scratch copy with Xseq_rc_clear at 3 um and nothing else changed, the three failing runs (slow 1 and 2 ns, fast 1 ns) became power-downs with a window of 8 cycles and `ready` 5.24 us after the pulse, but pulses under 1 ns were not run, and a race between two thresholds remains there. The power-down current with the wider device was not measured. Taking the analog chain's enables from `en_seq`, through an inverter whose threshold lies below the flops' reset threshold, removes the race, because the chain then moves only after `en_seq` has already fallen past the flops' threshold, and the RC holds it there for several nanoseconds whatever the width of the pulse. The chain's wake then waits for the RC as well, about 20 ns, which is small against the 5 us window.
