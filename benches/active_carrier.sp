askrx active current, part 1: the macro on the carrier with the sequencer cosimulated
* benches/active.py writes this deck into the run folder and adds the sequencer's own current
* from benches/active_logic.sp.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/askrx_top.spice
.include $COSIM
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05
.param t_en=0.26u t_frame=6.0u t_data=3u

* data 010 after the settle window
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0 {t_frame+bit} 0 {t_frame+bit+ramp} 1
+ {t_frame+2*bit} 1 {t_frame+2*bit+ramp} 0)
Cdata data 0 10f
Cdata_b data_b 0 10f
Cready ready 0 10f

* envelope: 0.5 V for a one, 0.5 (1 - m)/(1 + m) for a zero, carrier on from t = 0
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.csparam settle_from={t_en+0.5u} data_from={t_frame} data_to={t_frame+t_data} half_vdd={vdd/2}

.tran 5n {t_frame+t_data} 0 {step_cap}
.control
save i(Vsupply) v(ready)
run
meas tran t_ready when v(ready)=$&half_vdd rise=1
meas tran i_settle avg i(Vsupply) from=$&settle_from to=$&t_ready
meas tran i_data avg i(Vsupply) from=$&data_from to=$&data_to
let t_ready_us = t_ready*1e6
let i_settle_ua = -i_settle*1e6
let i_data_ua = -i_data*1e6
print t_ready_us
print i_settle_ua
print i_data_ua
.endc
.end
