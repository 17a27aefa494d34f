askrx model reference: bias, detector and core on the carrier, CW then a short pattern
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05
.param t_en=0.26u t_rst2=5.0u t_rst1=5.5u t_frame=6.0u
.param t_stop={t_frame + $BITS*bit + 0.5u}

* $BITS bits after CW, one = CW level; the bench writes the sources
$PATTERN
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

* controls at the sequencer's timing for the default code, through kit cells
Vlogic vlogic 0 {vdd}
Ven_source en_source 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
Vrst2 rst2_source 0 pwl(0 {vdd} {t_rst2} {vdd} {t_rst2+0.5n} 0)
Vrst1 rst1_source 0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1+0.5n} 0)
Xen_b en_b en_source vlogic 0 sg13g2_inv_1
Xen_a en_a en_b vlogic 0 sg13g2_inv_1
Xrst2_b rst2_b rst2_source vlogic 0 sg13g2_inv_1
Xrst2 rst2 rst2_b vlogic 0 sg13g2_inv_1
Xrst1_b rst1_b rst1_source vlogic 0 sg13g2_inv_1
Xrst1 rst1 rst1_b vlogic 0 sg13g2_inv_1
Xsettle_b settle_b rst1_source vlogic 0 sg13g2_inv_1
Xsettle settle settle_b vlogic 0 sg13g2_inv_1
Xready ready rst1_source vlogic 0 sg13g2_inv_1
Xready_b ready_b ready vlogic 0 sg13g2_inv_1

Xbias en_a en_b pbias nbias vdd 0 askrx_bias
Xdet rf env env_ref settle en_a en_b pbias nbias vdd 0 askrx_envdet
Xcore env env_ref data data_b rst1 rst2 ready 0 vdd 0 vdd 0 vdd
+ en_a en_b pbias vdd 0 askrx_core
Cdata data 0 10f
Cdata_b data_b 0 10f

* wire loads of the top
Xw1 env 0 cparasitic c=5f
Xw2 env_ref 0 cparasitic c=3f

.include $ROOT/benches/powerdown_blocks.spice

.tran 1n {t_stop} 0 {step_cap}
.control
save v(vdd) v(en_a) v(frame) v(tx) v(data) v(data_b) v(rst1) v(xcore.in1) v(env) v(env_ref)
run

* detector at its own time points, for ripple-free means over whole carrier cycles
let stage1_in = v(xcore.in1)
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(env) v(env_ref) stage1_in

* uniform samples for the edges of data and data_b
linearize v(vdd) v(en_a) v(frame) v(tx) v(data) v(data_b) v(rst1)
let en = v(en_a)
let rst1 = v(rst1)
wrdata outputs.txt v(vdd) en v(frame) v(tx) v(data) v(data_b) rst1
.endc
.end
