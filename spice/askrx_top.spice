* askrx macro: bias, detector, core and sequencer
.subckt askrx_top rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd vss

* enable, true and complement for the analog blocks
Xen_invert en_b en vdd vss sg13g2_inv_1
Xen_restore en_a en_b vdd vss sg13g2_inv_1

* sequencer on a switched supply
* Its flops leak about 20 nA each at ff 85 C, so the whole domain is cut off in power-down.
* A header, not a footer, lets the cut-off domain float low, so the flops' reset (en through
* an RC) is still low while the rail comes up after en rises.
Xseq_header seq_vdd en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ short L for low off current, rail up in a few ns
Xseq_rc_r en en_seq vss rppd w=0.5u l=390u b=0                   $ 200 kohm
Xseq_rc_c en_seq vss cap_cmim w=8.2u l=8.2u                       $ 100 fF, reset held about 15 ns past the rail
* The RC would also delay the reset, so a short en low could stop the bias and pull the chain
* to its power-down levels while the flops kept ready high. This device asserts the reset
* with en, and the RC delays only its release. At 0.3 um it left en_seq at 0.58 V after a 2 ns
* low pulse at slow while the bias had already stopped, so the flops kept ready high.
Xseq_rc_clear en_seq en_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
Xseq clk en_seq rearm sc0 sc1 sc2 sc3 ir0 ir1 seq_settle seq_rst2 seq_rst1 seq_ready
+ seq_group1 seq_group2 seq_group3 seq_vdd vss askrx_seq

* isolation on the always-on rail, reset values while en is low
* These gates also rebuffer every sequencer output, so no logic output drives a switch gate.
* The reset outputs are isolated until the flops' own reset lifts, not only until en rises,
* because the sequencer's outputs read 0 while its rail is still coming up and would
* release both stages for a nanosecond or so. Stage 1's reset is also the detector's settle
* window, and ready is its complement while en is high. The sequencer's own settle and rst1
* outputs carry that same complement of ready, so they are left open, which saves a gate and
* an inverter on every carrier run.
Xiso_invert iso_b en_seq vdd vss sg13g2_inv_1
Xrst1_gate rst1 seq_ready en_seq vdd vss sg13g2_nand2_1
Xready_gate ready rst1 en_b vdd vss sg13g2_nor2_1
Xrst2_gate rst2_b seq_rst2 iso_b vdd vss sg13g2_nor2_1
Xrst2_invert rst2 rst2_b vdd vss sg13g2_inv_1
Xgroup1_gate group1_b seq_group1 en_a vdd vss sg13g2_nand2_1
Xgroup1_invert group1 group1_b vdd vss sg13g2_inv_1
Xgroup2_gate group2_b seq_group2 en_a vdd vss sg13g2_nand2_1
Xgroup2_invert group2 group2_b vdd vss sg13g2_inv_1
Xgroup3_gate group3_b seq_group3 en_a vdd vss sg13g2_nand2_1
Xgroup3_invert group3 group3_b vdd vss sg13g2_inv_1

* analog chain
Xbias en_a en_b pbias nbias vdd vss askrx_bias
Xdet rf env env_ref rst1 en_a en_b pbias nbias vdd vss askrx_envdet
Xcore env env_ref data data_b rst1 rst2 ready
+ group1 group1_b group2 group2_b group3 group3_b en_a en_b pbias vdd vss askrx_core

* wire loads
Xw1 en_a vss cparasitic c=5f
Xw2 en_b vss cparasitic c=5f
Xw3 rst1 vss cparasitic c=8f
Xw4 rst2 vss cparasitic c=3f
Xw5 rst2_b vss cparasitic c=3f
Xw6 ready vss cparasitic c=3f
Xw7 env vss cparasitic c=5f
Xw8 env_ref vss cparasitic c=3f
Xw9 seq_vdd vss cparasitic c=10f
Xw10 iso_b vss cparasitic c=3f
Xw11 en_seq vss cparasitic c=2f
Xw12 group1 vss cparasitic c=2f
Xw13 group1_b vss cparasitic c=2f
Xw14 group2 vss cparasitic c=2f
Xw15 group2_b vss cparasitic c=2f
Xw16 group3 vss cparasitic c=2f
Xw17 group3_b vss cparasitic c=2f
.ends askrx_top
