askrx wake: enable at the worst synchroniser phase, stage inputs from a rail, data 1010
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/benches/askrx_seq_cosim.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05 x_start=0

* en at the first instant, the clock and the word moved with it
* The power-down levels pull both stage inputs to vss while en is low, so a rail start set at
* time zero would be gone long before the other carrier benches' en edge at 0.26 us. en
* therefore rises at once, and the clock has a source of its own that runs 0.26 us earlier
* than the shared one, so en still comes 10 ns after a falling clk edge, the worst
* synchroniser phase. The shared source in stimulus.spice drives nothing here
* (doc/failure_wake_rail_start.md).
.param t_en=1p t_moved={0.26u - t_en}
.param t_frame={(settle_code + 5)*t_clock - t_moved}
.param t_stop={t_frame + 4*bit + 0.5u}
Vclock_wake clock_wake_source 0 pulse(0 {vdd} {t_clock - t_moved} 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
Rclock_wake clock_wake_source clk_wake 1k

* 1010, sent as soon as ready is up
Vtx tx 0 pwl(0 1 {t_frame+bit} 1 {t_frame+bit+ramp} 0 {t_frame+2*bit} 0 {t_frame+2*bit+ramp} 1
+ {t_frame+3*bit} 1 {t_frame+3*bit+ramp} 0)
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+4*bit} 1 {t_frame+4*bit+1n} 0)

* envelope: 0.5 V for a one, 0.5 (1 - m)/(1 + m) for a zero, carrier on from t = 0
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

X1 rf en clk_wake sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

* powered-down operating point
* At -25 C these nodes float on leakage alone while en is low, and the operating point falls
* back to a transient one at slow if any one of them is left out: the follower's
* pseudo-resistor wells, the header bias copy and its foot, and the sequencer's switched rail.
* The stage inputs are placed by the .ic below. xhbias_foot is the extracted core's name, and
* ngspice stops on it in a --schematic run, which needs xhbias.foot instead.
.ic v(x1.xdet.xgbias.well1)=0 v(x1.xdet.xgbias.well2)=0 v(x1.xcore.pbias_1)={vdd-0.06}
+ v(x1.xcore.xhbias_foot)={vdd-0.45} v(x1.seq_vdd)=0

* self-biased nodes start from a rail, held until time zero, the en edge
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
