askrx bias and detector start-up from zero current
.include $ROOT/spice/askrx_envdet.spice
.include $ROOT/spice/askrx_core.spice
* Kit inverters make the controls from their own supply, and the core has its own, so
* only the bias and the detector draw from vdd.

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 pwl(0 0 1u 0 1.001u {vdd})
xinv1 en_b en_in vlogic 0 sg13g2_inv_1
xinv2 en en_b vlogic 0 sg13g2_inv_1
* settle is held high throughout, because the follower filter must be shorted
* for the whole start. t_bias_us counts from the en edge.
vsettle settle_in 0 {vdd}
xinv3 settle_b settle_in vlogic 0 sg13g2_inv_1
xinv4 settle settle_b vlogic 0 sg13g2_inv_1

* harvester node, no carrier
rsource rf 0 2k
charv rf 0 1p
lharv rf 0 31.27n

xbias en en_b pbias nbias vdd 0 askrx_bias
xdet rf env env_ref settle en en_b pbias nbias vdd 0 askrx_envdet

* The core is the load, held in reset as in the settle window. Stage 1 then holds its input
* at its trip point, so env sees the whole of C_B, and the headers load pbias.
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

.tran 1n 10u
.save v(env) v(env_ref) i(vdd) v(en)

.control
run

* power-down current, then the last time env is outside 1% of its final value
meas tran i_pd_avg avg i(vdd) from=0.2u to=0.95u
let i_pd_na = -i_pd_avg*1e9
print i_pd_na
meas tran env_end avg v(env) from=9.5u to=10u
let band = 0.01*env_end
let outside = abs(v(env) - env_end) gt band
let t_last = vecmax(time*outside)
let t_bias_us = (t_last - 1.0005e-6)*1e6
print t_bias_us
let env_final_mv = env_end*1e3
print env_final_mv
.endc
.end
