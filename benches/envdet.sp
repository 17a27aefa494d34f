askrx envdet: bias and detector on the carrier, the stage 1 input as load
.include $ROOT/spice/askrx_units.spice
.include $ROOT/spice/askrx_bias.spice
.include $ROOT/spice/askrx_envdet.spice
.include $ROOT/spice/askrx_hbias.spice
.include $ROOT/spice/askrx_amp.spice
.include $ROOT/benches/stimulus.spice

.param mod_index=0.05
* a finer step than the decode runs, for the envelope edge times
.param step_cap=100p
.param t_en=0.26u t_cw=3u t_ready=5.5u t_zero=8u
.param t_stop={t_zero + 4*bit}

* CW from t_cw, then a zero of two bits
Vtx tx 0 pwl(0 1 {t_zero} 1 {t_zero+ramp} 0 {t_zero+2*bit} 0 {t_zero+2*bit+ramp} 1)
Bamplitude amplitude 0 V = 0.5*min(max(time - {t_cw}, 0)/100n, 1)*(1 - (1 - v(tx))*2*{mod_index}/(1 + {mod_index}))

* The controls and the load have supplies of their own, so Vsupply carries the bias and
* the detector alone.
Vlogic vlogic 0 {vdd}
Vload vload 0 {vdd}
Vsettle settle_source 0 pwl(0 {vdd} {t_ready} {vdd} {t_ready + 0.5n} 0)
Xen_b en_b en vlogic 0 sg13g2_inv_1
Xen_a en_a en_b vlogic 0 sg13g2_inv_1
Xsettle_b settle_b settle_source vlogic 0 sg13g2_inv_1
Xsettle settle settle_b vlogic 0 sg13g2_inv_1
Xrst2_b rst2_b vlogic vlogic 0 sg13g2_inv_1
Xrst2 rst2 rst2_b vlogic 0 sg13g2_inv_1

Xbias en_a en_b pbias nbias vdd 0 askrx_bias
Xdet rf env env_ref settle en_a en_b pbias nbias vdd 0 askrx_envdet

* stage 1 as after ready, C_k on env, stage 2 in reset
Xhbias pbias pbias_1 pbias_2 en_a vload 0 askrx_hbias
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_code0_units}
Xck in1 env cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Xstage1 in1 out1 settle settle_b en_a pbias_1 vload 0 askrx_amp
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
Xstage2 in2 out2 rst2 rst2_b en_a pbias_2 vload 0 askrx_amp

* wire loads of the top and the core
Xw1 env 0 cparasitic c=15f
Xw2 env_ref 0 cparasitic c=3f
Xw3 in1 0 cparasitic c=5f
Xw4 out1 0 cparasitic c=4f

.csparam idle_from={t_cw-0.5u} idle_to={t_cw} cw_from={t_zero-1u} cw_to={t_zero}
.csparam zero_from={t_zero+bit} zero_to={t_zero+2*bit} fall_from={t_zero} rise_from={t_zero+2*bit}

.tran 5n {t_stop} 0 {step_cap}
.control
save v(env) v(env_ref) i(Vsupply) v(rf)
run

meas tran i_idle avg i(Vsupply) from=$&idle_from to=$&idle_to
let i_bias_ua = -i_idle*1e6
meas tran env_ref_cw avg v(env_ref) from=$&cw_from to=$&cw_to
meas tran env_one avg v(env) from=$&cw_from to=$&cw_to
meas tran env_zero avg v(env) from=$&zero_from to=$&zero_to
let env_ref_v = env_ref_cw
let cw_rise_mv = (env_one - env_ref_cw)*1e3
let step_mv = (env_one - env_zero)*1e3
print env_ref_v cw_rise_mv step_mv i_bias_ua

* 10 to 90% of the step, first crossings after each edge of tx
let high = env_one - 0.1*(env_one - env_zero)
let low = env_zero + 0.1*(env_one - env_zero)
meas tran fall_start when v(env)=$&high fall=1 td=$&fall_from
meas tran fall_end when v(env)=$&low fall=1 td=$&fall_from
meas tran rise_start when v(env)=$&low rise=1 td=$&rise_from
meas tran rise_end when v(env)=$&high rise=1 td=$&rise_from
let fall_ns = (fall_end - fall_start)*1e9
let rise_ns = (rise_end - rise_start)*1e9
print rise_ns fall_ns

meas tran rf_rms rms v(rf) from=$&cw_from to=$&cw_to
let rf_amp_v = rf_rms*sqrt(2)
print rf_amp_v
.endc
.end
