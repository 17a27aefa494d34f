* askrx envelope detector with replica and gate-bias follower
.include askrx_units.spice
.include askrx_peakdet.spice
.include askrx_gbias.spice

.subckt askrx_envdet rf env env_ref settle settle_b en en_b pbias nbias vdd vss

* detector
Xcin rf gate cap_cmim w={cin_side} l={cin_side}      $ 200 fF against about 25 fF on gate
Xpeak gbias gate env vss askrx_peakdet

* gate bias, the follower closed on its own output
Xgbias gbias gbias env_ref settle settle_b en en_b pbias nbias vdd vss askrx_gbias

* wire load
Xw1 gate vss cparasitic c=3f
Xw2 env vss cparasitic c=3f
.ends askrx_envdet
