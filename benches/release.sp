askrx release: wake on CW, 3 us of CW after ready, re-arm, then 01 from 100 ns after ready
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/benches/askrx_seq_cosim.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05 t_en=0.26u t_hold=3u word_delay=100n

* sequencer timing at 2 MHz
* en and rearm change in the clock's low phase, and ready rises settle_code + 4 cycles after
* the rising clock edge before en rises or rearm falls.
.param t_ready={(settle_code + 4)*t_clock}
.param t_rearm={t_ready + t_hold + t_en} rearm_width={3*t_clock}
.param t_ready2={t_rearm + rearm_width - t_en + (settle_code + 4)*t_clock}
.param t_frame={t_ready2 + word_delay}
.param t_stop={t_frame + 2*bit + 0.5u}

* CW until the word 01, CW after it
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0 {t_frame+bit} 0 {t_frame+bit+ramp} 1)
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+2*bit} 1 {t_frame+2*bit+1n} 0)

* envelope: 0.5 V for a one, 0.5 (1 - m)/(1 + m) for a zero, carrier on from t = 0
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

* outputs into one kit gate each, with their wire
Xload_data data_load data vdd 0 sg13g2_inv_1
Xload_data_b data_b_load data_b vdd 0 sg13g2_inv_1
Xload_ready ready_load ready vdd 0 sg13g2_inv_1
Cdata data 0 10f
Cdata_b data_b 0 10f
Cready ready 0 10f

.include $ROOT/benches/powerdown_top.spice

.tran 1n {t_stop} 0 {step_cap}
.control
save v(vdd) v(en) v(ready) v(frame) v(tx) v(data) v(data_b) v(x1.env) v(x1.xcore.in1)
run
linearize v(vdd) v(en) v(ready) v(frame) v(tx) v(data) v(data_b) v(x1.env) v(x1.xcore.in1)
let stage1_in = v(x1.xcore.in1)
set wr_singlescale
set wr_vecnames
wrdata release.txt v(vdd) v(en) v(ready) v(frame) v(tx) v(data) v(data_b) v(x1.env) stage1_in
.endc
.end
