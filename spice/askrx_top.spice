* askrx macro: bias, detector, core and sequencer
.subckt askrx_top rf en clk sc0 sc1 sc2 sc3 data data_b ready vdd vss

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
Xseq clk en_seq sc0 sc1 sc2 sc3 seq_settle seq_rst2 seq_rst1 seq_ready seq_vdd vss askrx_seq

* isolation on the always-on rail, reset values while en is low
* These gates also rebuffer every sequencer output, so no logic output drives a switch gate.
* The reset outputs are isolated until the flops' own reset lifts, not only until en rises,
* because the sequencer's outputs read 0 while its rail is still coming up and would
* release both stages for a nanosecond or so.
Xiso_invert iso_b en_seq vdd vss sg13g2_inv_1
Xsettle_gate settle_b seq_settle iso_b vdd vss sg13g2_nor2_1
Xsettle_invert settle settle_b vdd vss sg13g2_inv_1
Xrst2_gate rst2_b seq_rst2 iso_b vdd vss sg13g2_nor2_1
Xrst2_invert rst2 rst2_b vdd vss sg13g2_inv_1
Xrst1_gate rst1_b seq_rst1 iso_b vdd vss sg13g2_nor2_1
Xrst1_invert rst1 rst1_b vdd vss sg13g2_inv_1
Xready_gate ready_b seq_ready en_a vdd vss sg13g2_nand2_1
Xready_invert ready ready_b vdd vss sg13g2_inv_1

* analog chain
Xbias en_a en_b pbias nbias vdd vss askrx_bias
Xdet rf env env_ref settle settle_b en_a en_b pbias nbias vdd vss askrx_envdet
Xcore env env_ref data data_b rst1 rst1_b rst2 rst2_b ready ready_b en_a en_b pbias vdd vss askrx_core

* wire loads
Xw1 en_a vss cparasitic c=5f
Xw2 en_b vss cparasitic c=5f
Xw3 settle vss cparasitic c=3f
Xw4 settle_b vss cparasitic c=3f
Xw5 rst1 vss cparasitic c=5f
Xw6 rst1_b vss cparasitic c=5f
Xw7 rst2 vss cparasitic c=3f
Xw8 rst2_b vss cparasitic c=3f
Xw9 ready vss cparasitic c=3f
Xw10 env vss cparasitic c=5f
Xw11 env_ref vss cparasitic c=3f
Xw12 seq_vdd vss cparasitic c=10f
Xw13 iso_b vss cparasitic c=3f
.ends askrx_top
