askrx wake: enable at the worst synchroniser phase, stage inputs from a rail, data 1010
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/benches/askrx_seq_cosim.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05 x_start=0
.param step_cap=150p
.param t_en=0.26u
.param t_frame={(settle_code + 5)*t_clock}
.param t_stop={t_frame + 4*bit + 0.5u}

* 1010, sent as soon as ready is up
Vtx tx 0 pwl(0 1 {t_frame+bit} 1 {t_frame+bit+ramp} 0 {t_frame+2*bit} 0 {t_frame+2*bit+ramp} 1
+ {t_frame+3*bit} 1 {t_frame+3*bit+ramp} 0)
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+4*bit} 1 {t_frame+4*bit+1n} 0)

* envelope: 0.5 V for a one, 0.5 (1 - m)/(1 + m) for a zero, carrier on from t = 0
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

X1 rf en clk sc0 sc1 sc2 sc3 data data_b ready vdd 0 askrx_top

* powered-down operating point
* At -25 C these nodes float on leakage alone while en is low, and the operating point fails
* unless each starts at its typical level: the follower's pseudo-resistor wells, the header
* bias copy and the sequencer's switched rail. The stage inputs are placed by the .ic below.
* xhbias_foot is the extracted core's name, so a --schematic run ignores it with a warning.
.ic v(x1.xdet.xgbias.well1)=0 v(x1.xdet.xgbias.well2)=0 v(x1.xcore.pbias_1)={vdd-0.06}
+ v(x1.xcore.xhbias_foot)={vdd-0.45} v(x1.seq_vdd)=0

* self-biased nodes start from a rail
.ic v(x1.xcore.in1)={x_start*vdd} v(x1.xcore.in2)={x_start*vdd}

.csparam code={settle_code}

.tran 5n {t_stop} 0 {step_cap}
.control
save v(vdd) v(en) v(frame) v(tx) v(data) v(data_b)
run
let settle_cycles = code
print settle_cycles
linearize v(vdd) v(en) v(frame) v(tx) v(data) v(data_b)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(en) v(frame) v(tx) v(data) v(data_b)
.endc
.end
