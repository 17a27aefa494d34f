askrx decode: wake on CW, then the 16-bit word
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/benches/askrx_seq_cosim.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05 words=1 word_bits=16
.param t_en=0.26u t_frame={6.0u + 1.5u*(vdd_step != 0)}
.param t_stop={t_frame + words*word_bits*bit + 0.5u}

* supply step (vdd_step=0.05): down during CW after ready, up again in the zeros of bits 4 to 7
.param t_vdd_down=6.0u t_vdd_up={t_frame + 5*bit}

* word 0001 0000 1110 1111, one = CW level, sent words times, or the short word 0001 0111
* (word_bits=8), which keeps an isolated one, an isolated zero and a steady level of each
.if (word_bits == 8)
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0
+ {t_frame+3*bit} 0 {t_frame+3*bit+ramp} 1
+ {t_frame+4*bit} 1 {t_frame+4*bit+ramp} 0
+ {t_frame+5*bit} 0 {t_frame+5*bit+ramp} 1)
.elseif (words == 1)
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0
+ {t_frame+3*bit} 0 {t_frame+3*bit+ramp} 1
+ {t_frame+4*bit} 1 {t_frame+4*bit+ramp} 0
+ {t_frame+8*bit} 0 {t_frame+8*bit+ramp} 1
+ {t_frame+11*bit} 1 {t_frame+11*bit+ramp} 0
+ {t_frame+12*bit} 0 {t_frame+12*bit+ramp} 1)
.else
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0
+ {t_frame+3*bit} 0 {t_frame+3*bit+ramp} 1
+ {t_frame+4*bit} 1 {t_frame+4*bit+ramp} 0
+ {t_frame+8*bit} 0 {t_frame+8*bit+ramp} 1
+ {t_frame+11*bit} 1 {t_frame+11*bit+ramp} 0
+ {t_frame+12*bit} 0 {t_frame+12*bit+ramp} 1
+ {t_frame+16*bit} 1) r={t_frame}
.endif
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+words*word_bits*bit} 1 {t_frame+words*word_bits*bit+1n} 0)

* envelope: 0.5 V for a one, 0.5 (1 - m)/(1 + m) for a zero, carrier on from t = 0
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.csparam cw_from={t_frame-1u} cw_to={t_frame-0.5u}

.tran 1n {t_stop} 0 {step_cap}
.control
save v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) v(rf) v(x1.rst1) v(x1.xcore.in1) v(x1.env)
run

* carrier at the pin on CW, with the macro connected
* Taken from the rms over 450 whole cycles, because the peaks of 5 to 11 points a cycle read low.
meas tran rf_rms rms v(rf) from=$&cw_from to=$&cw_to
let rf_amp_v = rf_rms*sqrt(2)
print rf_amp_v

* uniform samples for measure.py, 1 ns apart so that an edge is placed to 1 ns
linearize v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) v(x1.rst1) v(x1.xcore.in1) v(x1.env)
let rst1 = v(x1.rst1)
let stage1_in = v(x1.xcore.in1)
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) rst1 stage1_in v(x1.env)
.endc
.end
