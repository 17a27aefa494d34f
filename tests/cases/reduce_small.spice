* small flat extraction: two fingers, dummies, a three-segment rppd string, MIM units, a float net
.subckt small a b out vdd vss
X0 out a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=1u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=1u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X3 out a vdd vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=1u pre_layout=0
X4 a j1 vss rppd l=10u w=0.5u b=0
X5 j2 j1 vss rppd l=10u w=0.5u b=0
X6 j2 b vss rppd l=20u w=0.5u b=0
X7 out a cap_cmim l=4u w=4u
X8 out a cap_cmim l=4u w=4u
X9 vss vss cap_cmim l=4u w=4u
Cw0 j1 vss 4f
Cw1 j2 out 2f
Cw2 f out 1f
Cw3 f vss 3f
Rfloat0 f 0 1e15
.ends small
