askrx bias and detector start-up from zero current
* Kit inverters make en, en_b, settle and settle_b from their own supply, so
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
xdet rf env env_ref settle settle_b en en_b pbias nbias vdd 0 askrx_envdet

* stage 1 input load
xcb env stage1 cap_cmim w=20u l=20u
cstage1 stage1 0 40f
rstage1 stage1 trip 10g
vtrip trip 0 {vdd/2}
cref env_ref 0 20f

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
