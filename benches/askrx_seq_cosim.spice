* askrx sequencer as the synthesised netlist in Icarus through d_cosim
.subckt askrx_seq clk en rearm sc0 sc1 sc2 sc3 ir0 ir1 settle rst2 rst1 ready group1 group2 group3 vdd vss

* inputs, threshold at half supply
aadc [%vd(clk vss) %vd(en vss) %vd(rearm vss) %vd(sc3 vss) %vd(sc2 vss) %vd(sc1 vss) %vd(sc0 vss)
+ %vd(ir1 vss) %vd(ir0 vss)]
+ [clk_d en_d rearm_d sc3_d sc2_d sc1_d sc0_d ir1_d ir0_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* settle_cycles, index_range and ck_group are big-endian vector ports, so their bits go MSB first
adut [clk_d en_d rearm_d sc3_d sc2_d sc1_d sc0_d ir1_d ir0_d]
+ [settle_d rst2_d rst1_d ready_d group3_d group2_d group1_d] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/askrx_seq.vvp"]

* outputs, only ever into kit buffer inputs
adac [settle_d rst2_d rst1_d ready_d group3_d group2_d group1_d]
+ [settle rst2 rst1 ready group3 group2 group1] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends askrx_seq
