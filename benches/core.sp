askrx core: baseband copy of the detector, sequencer timing from kit cells, then the 16-bit word
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_peakdet.spice

.param mod_index=0.05 supply_step=0
.param bit={1/450k} ramp=50n
.param t_en=0.26u t_rst2=5.0u t_rst1=5.5u t_hold=0
.param t_frame={6.0u + t_hold}
.param t_stop={t_frame + 16*bit + 0.5u}
.param i_ref=100n env_gain=0.8 env_drop=0.067 drift=0

* supply, moved by supply_step at 50 mV/us from the sixth bit on
.param t_supply={t_frame + 5*bit} t_moved={t_supply + max(abs(supply_step), 1m)/50k}
Vsupply vdd 0 pwl(0 {vdd} {t_supply} {vdd} {t_moved} {vdd + supply_step})

* header reference, switched on with en
Iref pbias 0 pwl(0 0 {t_en} 0 {t_en + 0.5n} {i_ref})
Xref pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* controls at the sequencer's timing (2 MHz clock, settle_cycles = 7), through kit cells
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 0.5n} {vdd})
Vrst2 rst2_source 0 pwl(0 {vdd} {t_rst2} {vdd} {t_rst2 + 0.5n} 0)
Vrst1 rst1_source 0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1 + 0.5n} 0)
Vready ready_source 0 pwl(0 0 {t_rst1} 0 {t_rst1 + 0.5n} {vdd})
Xen_b en_b en_source vdd 0 sg13g2_inv_1
Xen en en_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b rst2_source vdd 0 sg13g2_inv_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1
Xrst1_b rst1_b rst1_source vdd 0 sg13g2_inv_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xready_b ready_b ready_source vdd 0 sg13g2_inv_1
Xready ready ready_b vdd 0 sg13g2_inv_1

* threshold code, static, through kit cells as from the top's isolation gates
.param index_code=0
Vgroup1 group1_source 0 {vdd*(index_code >= 1)}
Vgroup2 group2_source 0 {vdd*(index_code >= 2)}
Vgroup3 group3_source 0 {vdd*(index_code >= 3)}
Xgroup1_b group1_b group1_source vdd 0 sg13g2_inv_1
Xgroup1 group1 group1_b vdd 0 sg13g2_inv_1
Xgroup2_b group2_b group2_source vdd 0 sg13g2_inv_1
Xgroup2 group2 group2_b vdd 0 sg13g2_inv_1
Xgroup3_b group3_b group3_source vdd 0 sg13g2_inv_1
Xgroup3 group3 group3_b vdd 0 sg13g2_inv_1

* word 0001 0000 1110 1111, one = CW level
Vtx tx 0 pwl(0 1 {t_frame} 1 {t_frame+ramp} 0
+ {t_frame+3*bit} 0 {t_frame+3*bit+ramp} 1
+ {t_frame+4*bit} 1 {t_frame+4*bit+ramp} 0
+ {t_frame+8*bit} 0 {t_frame+8*bit+ramp} 1
+ {t_frame+11*bit} 1 {t_frame+11*bit+ramp} 0
+ {t_frame+12*bit} 0 {t_frame+12*bit+ramp} 1)
Vframe frame 0 pwl(0 0 {t_frame} 0 {t_frame+1n} 1 {t_frame+16*bit} 1 {t_frame+16*bit+1n} 0)

* detector at baseband
* The replica sets the standing current, and the drive rides on its top node through R_gb
* into the diode, as the follower and the carrier do in the detector. The drive follows the
* carrier amplitude at the pin (0.5 V on CW) through env_gain and env_drop, which are set
* so that the CW rise and the step match the envdet bench at tt.
Xi0 rep pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpeak_ref rep gate_ref env_ref 0 askrx_peakdet
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))
* drift (V/s) is the detector's own drift of env against env_ref once ready is high, which
* the baseband copy lacks because it has no held follower input (bench drift).
Bdrive drive 0 V = v(rep) + max({env_gain}*v(amplitude) - {env_drop}, 0) + {drift}*max(time - {t_rst1}, 0)
Xpeak drive gate env 0 askrx_peakdet

* wire loads of the detector and the top
Xw1 gate 0 cparasitic c=3f
Xw2 env 0 cparasitic c=8f
Xw3 env_ref 0 cparasitic c=6f
Xw4 gate_ref 0 cparasitic c=2f

Xcore env env_ref data data_b rst1 rst2 ready
+ group1 group1_b group2 group2_b group3 group3_b en en_b pbias vdd 0 askrx_core
Cdata data 0 10f
Cdata_b data_b 0 10f

.csparam cw_from={t_frame-0.3u} cw_to={t_frame} zero_from={t_frame+bit} zero_to={t_frame+3*bit}
.csparam fall_from={t_frame} rise_from={t_frame+3*bit}
.csparam cw_wait={t_hold} data_end={t_frame+16*bit} ready_at={t_rst1}

* powered-down operating point
* Before en these nodes float on leakage alone, and with gmin at 1e-15 the operating point
* falls back to a transient one at slow unless each starts at its typical level: the header
* reference, which carries no current yet, and the header bias copy and its foot. The stage
* inputs need nothing, since each follows its output to vss through the closed reset. An .ic
* holds a node only while the operating point is solved. xhbias_foot is the extracted core's
* name.
.ic v(pbias)={vdd-0.06} v(xcore.pbias_1)={vdd-0.06} v(xcore.xhbias_foot)={vdd-0.45}

* The 20 ns step limit gave the same PWD and stored threshold as 2 ns at slow and fast (the
* edges are held by the truncation error at reltol 1e-6) and a seventh of the run time.
.tran 1n {t_stop} 0 20n
.control
save v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) v(rst1) v(xcore.in1) v(env) v(env_ref)
run

* detector copy on CW and in the first zero of the word
meas tran env_ref_cw avg v(env_ref) from=$&cw_from to=$&cw_to
meas tran env_cw avg v(env) from=$&cw_from to=$&cw_to
meas tran env_zero avg v(env) from=$&zero_from to=$&zero_to
let env_ref_v = env_ref_cw
let cw_rise_mv = (env_cw - env_ref_cw)*1e3
let step_mv = (env_cw - env_zero)*1e3
print env_ref_v cw_rise_mv step_mv
let high = env_cw - 0.1*(env_cw - env_zero)
let low = env_zero + 0.1*(env_cw - env_zero)
meas tran fall_start when v(env)=$&high fall=1 td=$&fall_from
meas tran fall_end when v(env)=$&low fall=1 td=$&fall_from
meas tran rise_start when v(env)=$&low rise=1 td=$&rise_from
meas tran rise_end when v(env)=$&high rise=1 td=$&rise_from
let fall_ns = (fall_end - fall_start)*1e9
let rise_ns = (rise_end - rise_start)*1e9
print rise_ns fall_ns

* CW wait after ready, and the end of the word counted from ready (the hold-time measure)
let wait_us = cw_wait*1e6
let data_end_us = (data_end - ready_at)*1e6
print wait_us data_end_us

* uniform samples for measure.py
linearize v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) v(rst1) v(xcore.in1)
let rst1 = v(rst1)
let stage1_in = v(xcore.in1)
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(vdd) v(en) v(frame) v(tx) v(data) v(data_b) rst1 stage1_in
.endc
.end
