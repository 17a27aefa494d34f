askrx detector drift after ready, no carrier
.include $ROOT/spice/askrx_envdet.spice
.include $ROOT/spice/askrx_core.spice
* Kit inverters make the controls from their own supply, and the core has its own, so
* only the bias and the detector draw from vdd.

.param t_en=1u t_ready=6u t_stop=46u

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
xinv1 en_b en_in vlogic 0 sg13g2_inv_1
xinv2 en en_b vlogic 0 sg13g2_inv_1

* settle window, then ready: the follower input is held from here on
vsettle settle_in 0 pwl(0 {vdd} {t_ready} {vdd} {t_ready+1n} 0)
xinv3 settle_b settle_in vlogic 0 sg13g2_inv_1
xinv4 settle settle_b vlogic 0 sg13g2_inv_1

* harvester node, no carrier
rsource rf 0 2k
charv rf 0 1p
lharv rf 0 31.27n

xbias en en_b pbias nbias vdd 0 askrx_bias
xdet rf env env_ref settle en en_b pbias nbias vdd 0 askrx_envdet

* core as the load, released with settle, so C_k moves onto env as in operation
vload vload 0 {vdd}
xinv5 rst_b settle_in vlogic 0 sg13g2_inv_1
xinv6 rst rst_b vlogic 0 sg13g2_inv_1
xinv7 ready_b rst_b vlogic 0 sg13g2_inv_1
xinv8 ready ready_b vlogic 0 sg13g2_inv_1
xcore env env_ref data data_b rst rst ready 0 vload 0 vload 0 vload
+ en en_b pbias vload 0 askrx_core
cdata data 0 10f
cdata_b data_b 0 10f

.include $ROOT/benches/powerdown_blocks.spice

.csparam early_from={t_ready+4u} early_to={t_ready+9u} late_from={t_stop-5u} late_to={t_stop}
.csparam span={t_stop-t_ready-9u}

.tran 5n {t_stop}
.save v(env) v(env_ref)

.control
run

* env against env_ref, early and late after ready, as a rate (1 V/s is 1 uV/us)
let gap = v(env) - v(env_ref)
meas tran gap_early avg gap from=$&early_from to=$&early_to
meas tran gap_late avg gap from=$&late_from to=$&late_to
let drift_uv_per_us = (gap_late - gap_early)/span
let gap_mv = gap_early*1e3
print gap_mv drift_uv_per_us
.endc
.end
