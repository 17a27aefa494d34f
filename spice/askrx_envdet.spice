* askrx envelope detector with replica and gate-bias follower
.include askrx_units.spice
.include askrx_peakdet.spice
.include askrx_gbias.spice

.subckt askrx_envdet rf env env_ref settle en en_b pbias nbias vdd vss

* detector
Xcin rf gate cap_cmim w={cin_side} l={cin_side}      $ 200 fF against about 25 fF on gate
Xpeak gbias gate env vss askrx_peakdet

* gate bias, the follower closed on its own output
* The follower's settle_b pin is unused and sits on vss.
Xgbias gbias gbias env_ref settle vss en en_b pbias nbias vdd vss askrx_gbias

* power-down levels, a matched pair so that their leakage in operation cancels
Xlevel env en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xlevel_ref env_ref en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire load
Xw1 gate vss cparasitic c=3f
Xw2 env vss cparasitic c=3f
.ends askrx_envdet
