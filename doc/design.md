# askrx design

The macro is a chain of four analog blocks and a small sequencer, all in sg13_lv devices. This note covers the bias, the detector and the top. doc/askrx_core.md covers the stages, the threshold capacitors and the splitter, and doc/sequencer.md covers the logic.

## Bias

askrx_bias is a weak-inversion beta multiplier with K = 8 and a 668 kohm rppd resistor, about 118 nA a branch at tt. `pbias` feeds the PMOS mirrors and `nbias` the NMOS mirrors of the detector. A slow always-on pull-up of five long PMOS in series holds a start-up node high whenever `nbias` is low, and a 6 fF capacitor from `en` kicks that node at the enable edge, so the reference cannot rest in its zero state. In power-down the core is opened at its foot by a short NMOS and every held node is tied off through a short device. We use minimum-length devices on every power-down path, because a long sg13_lv device has a lower threshold and leaks more at ff and 85 C.

## Envelope detector

`rf` reaches the gate-drain of a diode-connected NMOS (1 um / 2 um) through a 200 fF MIM capacitor. The diode's source is `env`, held by a PMOS gate capacitor (3 um / 2 um, in inversion because `env` stays below 0.3 V) and discharged by a 750 kohm rppd resistor R_d, for a fall time constant of about 146 ns with the 195 fF at `env`. A 100 kohm rppd resistor R_gb biases the gate from a follower. The replica branch repeats R_gb, the diode and R_d with the same devices and carries the standing current from a 1:1 mirror of `pbias`, so its lower node `env_ref` sits at the no-carrier `env` level. The follower is an NMOS-input stage with a PMOS output device that copies the replica's top node onto R_gb and supplies the extra current that flows under CW. A 100 fF filter with a PMOS pseudo-resistor sits at the follower's input. An NMOS switch shorts the filter while `settle` is high and opens it at `ready`, which leaves the follower's noise frozen as a static offset.

| Figure (bench envdet, schematic) | tt | slow | fast |
|---|---|---|---|
| `env_ref` (V) | 0.0887 | 0.0685 | 0.1124 |
| CW rise of `env` above `env_ref` (mV) | 203.5 | 218.4 | 186.3 |
| step between one and zero at 5% (mV) | 24.1 | 25.3 | 22.7 |
| rise and fall time of `env`, 10 to 90% (ns) | 106 / 110 | 110 / 110 | 103 / 105 |
| bias and detector current, no carrier (uA) | 0.96 | 0.66 | 1.37 |

These figures come from the block bench of the bias and detector alone (a 2 kohm source into 1 pF tuned at 900 MHz, the stage 1 input as load), which is not part of the committed benches.

## Top

askrx_top makes `en_b` and `en_a` from `en` with two inverters for the analog blocks and puts the sequencer on a switched supply. Its flops leak about 20 nA each at ff and 85 C, so a PMOS header on `en_b` cuts the whole domain in power-down. Isolation gates on the always-on rail give the reset values while `en` is low (settle, rst2 and rst1 high, ready low) and rebuffer every sequencer output, so no logic output drives a switch gate. Isolation is a NOR2 (or a NAND2 for `ready`) followed by an inverter, which also gives each complement. The flops' reset is `en` through a 200 kohm and 100 fF RC. The cut-off domain floats low, so the reset is still asserted while the rail comes up, and it is released about 15 ns after the rail is up.

In the transient benches the sequencer is the synthesised netlist in Icarus through d_cosim (benches/askrx_seq_cosim.spice), and the power and active benches simulate the same netlist from the kit's cell SPICE.
