askrx core re-arm: wake, a CW wait with the CW level moved, rearm, then the 16-bit word
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_peakdet.spice
.include $ROOT/benches/askrx_seq_cosim.spice

.param mod_index=0.05 index_code=0 settle_code=7
.param bit={1/450k} ramp=50n t_clock=500n
.param t_en=0.26u i_ref=100n env_gain=0.8 env_drop=0.067
.param t_move=8u cw_move=-0.2 t_rearm=12.12u rearm_cycles=3
.param t_frame={t_rearm + (rearm_cycles + settle_code + 5)*t_clock}
.param t_stop={t_frame + 16*bit + 0.5u}

Vsupply vdd 0 {vdd}

* header reference, switched on with en
Iref pbias 0 pwl(0 0 {t_en} 0 {t_en + 0.5n} {i_ref})
Xref pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* pins, through 1 kohm
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
Rclock clock_source clk 1k
Venable enable_source 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
Renable enable_source en 1k
Vrearm rearm_source 0 pwl(0 0 {t_rearm} 0 {t_rearm+0.5n} {vdd} {t_rearm+rearm_cycles*t_clock} {vdd}
+ {t_rearm+rearm_cycles*t_clock+0.5n} 0)
Rrearm rearm_source rearm 1k
Esc0 sc0_tie 0 vdd 0 {floor(settle_code) - 2*floor(settle_code/2)}
Esc1 sc1_tie 0 vdd 0 {floor(settle_code/2) - 2*floor(settle_code/4)}
Esc2 sc2_tie 0 vdd 0 {floor(settle_code/4) - 2*floor(settle_code/8)}
Esc3 sc3_tie 0 vdd 0 {floor(settle_code/8) - 2*floor(settle_code/16)}
Eir0 ir0_tie 0 vdd 0 {floor(index_code) - 2*floor(index_code/2)}
Eir1 ir1_tie 0 vdd 0 {floor(index_code/2) - 2*floor(index_code/4)}
Rsc0 sc0_tie sc0 1k
Rsc1 sc1_tie sc1 1k
Rsc2 sc2_tie sc2 1k
Rsc3 sc3_tie sc3 1k
Rir0 ir0_tie ir0 1k
Rir1 ir1_tie ir1 1k

* sequencer, its outputs through kit cells as in the top
Xseq clk en rearm sc0 sc1 sc2 sc3 ir0 ir1 seq_settle seq_rst2 seq_rst1 seq_ready
+ seq_group1 seq_group2 seq_group3 vdd 0 askrx_seq
Xen_b en_b en vdd 0 sg13g2_inv_1
Xen_a en_a en_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b seq_rst2 vdd 0 sg13g2_inv_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1
Xrst1_b rst1_b seq_rst1 vdd 0 sg13g2_inv_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xready_b ready_b seq_ready vdd 0 sg13g2_inv_1
Xready ready ready_b vdd 0 sg13g2_inv_1
Xgroup1_b group1_b seq_group1 vdd 0 sg13g2_inv_1
Xgroup1 group1 group1_b vdd 0 sg13g2_inv_1
Xgroup2_b group2_b seq_group2 vdd 0 sg13g2_inv_1
Xgroup2 group2 group2_b vdd 0 sg13g2_inv_1
Xgroup3_b group3_b seq_group3 vdd 0 sg13g2_inv_1
Xgroup3 group3 group3_b vdd 0 sg13g2_inv_1

* CW, moved by cw_move over 1 us during the wait, then the word 0001 0000 1110 1111
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0
+ {t_frame+3*bit} 0 {t_frame+3*bit+ramp} 1
+ {t_frame+4*bit} 1 {t_frame+4*bit+ramp} 0
+ {t_frame+8*bit} 0 {t_frame+8*bit+ramp} 1
+ {t_frame+11*bit} 1 {t_frame+11*bit+ramp} 0
+ {t_frame+12*bit} 0 {t_frame+12*bit+ramp} 1)
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+16*bit} 1 {t_frame+16*bit+1n} 0)
Vlevel cw_level 0 pwl(0 0.5 {t_move} 0.5 {t_move+1u} {0.5*(1+cw_move)})

* detector at baseband, as on the core bench
Xi0 rep pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpeak_ref rep gate_ref env_ref 0 askrx_peakdet
Bamplitude amplitude 0 V = v(cw_level)*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))
Bdrive drive 0 V = v(rep) + max({env_gain}*v(amplitude) - {env_drop}, 0)
Xpeak drive gate env 0 askrx_peakdet

* wire loads of the detector and the top
Xw1 gate 0 cparasitic c=3f
Xw2 env 0 cparasitic c=8f
Xw3 env_ref 0 cparasitic c=6f
Xw4 gate_ref 0 cparasitic c=2f

Xcore env env_ref data data_b rst1 rst2 ready
+ group1 group1_b group2 group2_b group3 group3_b en_a en_b pbias vdd 0 askrx_core
Cdata data 0 10f
Cdata_b data_b 0 10f

.csparam half_vdd={vdd/2} rearm_at={t_rearm} clock_period={t_clock}

* powered-down operating point, as on the core bench
* The sequencer's outputs are not driven yet when the operating point is solved, so sel_b,
* which carries the release capacitor, starts where rst1 high puts it. Without it the solve
* fails at tt and fast.
.ic v(pbias)={vdd-0.06} v(xcore.pbias_1)={vdd-0.06} v(xcore.xhbias_foot)={vdd-0.45}
+ v(xcore.sel_b)=0

.tran 1n {t_stop} 0 20n
.control
save v(vdd) v(en) v(rearm) v(frame) v(tx) v(data) v(data_b) v(rst1) v(ready) v(xcore.in1)
run

* ready falls after the rearm edge and rises again after its release
meas tran ready_down when v(ready)=$&half_vdd fall=1 td=$&rearm_at
meas tran rearm_release when v(rearm)=$&half_vdd fall=1 td=$&rearm_at
meas tran ready_up when v(ready)=$&half_vdd rise=1 td=$&rearm_at
let rearm_to_ready_us = (ready_up - rearm_release)*1e6
let ready_drop_cycles = (ready_down - rearm_at)/clock_period
print rearm_to_ready_us ready_drop_cycles

* uniform samples for measure.py
linearize v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) v(rst1) v(xcore.in1)
let rst1 = v(rst1)
let stage1_in = v(xcore.in1)
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) rst1 stage1_in
.endc
.end
