askrx active current, part 2: the macro without a carrier, with the sequencer as $SEQUENCER_VIEW
* benches/active.py runs this deck twice, with the sequencer as the kit's cell SPICE and as the
* cosimulation of benches/active_carrier.sp. Nothing else differs, so the difference of the two
* supply currents is the sequencer's own, its output edges into the isolation gates included.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/askrx_top.spice
.include $SEQUENCER

.param t_clock=500n t_en=0.26u t_frame=6.0u t_data=3u

.include $ROOT/benches/pins_at_rest.spice

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.csparam settle_from={t_en+0.5u} data_from={t_frame} data_to={t_frame+t_data} half_vdd={vdd/2}

* the step of benches/seq_wake.sp, which holds the sequencer's edges without a carrier
.option minbreak=1e-14
.tran 1n {t_frame+t_data} 0 0.5n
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
