# Short en low pulses that move the chain but not the flops

The seq_pulse runs (doc/seq_pulse.md) found `en` low pulses that stop the bias but leave the sequencer's flops set. At the slow corner a pulse of 1 or 2 ns, and at the fast corner one of 1 ns, drops `ready` at the pin for about the width of the pulse, halves the bias current and throws `env_ref` up by about 0.3 V, and then `ready` comes back at once with both stages still released. That is the failure that R3.2 of the design review describes, over a narrower range of widths.

The cause is the order in which the two paths respond. The bias, the detector's power-down levels and the `ready` gate follow `en_a` and `en_b`, two kit inverters after the pin, and the bias current starts to fall about 0.7 ns after `en` does at the slow corner. The flops' reset follows `en_seq`, which Xseq_rc_clear (0.3 um wide) discharges from 100 fF only after `en_b` has risen. At the slow corner `en_seq` fell to 0.97 V in a 1 ns pulse, to 0.58 V in a 2 ns pulse and to 0.27 V in a 3 ns pulse, and only the last reset the flops. Once `en` rises again the 200 kohm restores `en_seq` slowly, so a dip below the flops' reset threshold always lasts long enough, but a shallower one does nothing.

Two fixes were considered. A wider Xseq_rc_clear makes `en_seq` fall faster than `en_a`. Taking the analog chain's enables from `en_seq`, through an inverter whose threshold lies below the flops' reset threshold, would remove the race, because the chain would then move only after `en_seq` had already fallen past the flops' threshold, and the RC holds it there for several nanoseconds whatever the width of the pulse. The chain's wake would then wait for the RC as well, about 20 ns.

Xseq_rc_clear is now 3 um wide. On the drawn core (doc/seq_pulse.md) the 2 ns pulse at slow and the 1 ns pulse at fast became power-downs with a window of 8 cycles and `ready` 5.24 us after the pulse. The 1 ns pulse at slow still fails: `ready` drops for 0.6 ns, the bias current moves by 37% and `env_ref` by 15 mV, and the flops stay set. The race between the two thresholds remains below 2 ns at slow. Driving the chain from `en_seq` was not tried. The datasheet therefore asks for `en` low pulses of at least 5 ns, which leaves margin over the 2 ns that powered down at slow, and pulses shorter than that must not be applied.
