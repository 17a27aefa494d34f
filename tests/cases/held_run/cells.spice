* The cells of bench held
* core
.subckt core env vdd vss
XcB in1 env cap_cmim w=4u l=4u
Cw1 in1 vss 1e-15
Xmn out in1 vss vss sg13_lv_nmos w=2u l=1u ng=2
Xpr1 in1 vdd xamp1_mid vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xpr2 xamp1_mid vdd out vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xsn in2 vss sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1
Xcc in2 out cap_cmim w=4u l=4u
.ends core

* det
.subckt gbias rep vdd vss
Xpra rep well1 well1 well1 sg13_lv_pmos w=0.15u l=2u ng=1
Xprb middle well1 well1 well1 sg13_lv_pmos w=0.15u l=2u ng=1
Xprc middle well2 well2 well2 sg13_lv_pmos w=0.15u l=2u ng=1
Xprd rep_hold well2 well2 well2 sg13_lv_pmos w=0.15u l=2u ng=1
Xdummy rep_hold vdd rep_hold vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xcf rep_hold vss cap_cmim w=8.2u l=8.2u
Xw7 rep_hold vss cparasitic c=2f
.ends gbias

.subckt det env vdd vss
Xgbias env vdd vss gbias
.ends det
