* askrx bias: weak-inversion beta multiplier, 100 nA a branch
.subckt askrx_bias en en_b pbias nbias vdd vss

* core
Xp3 pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xp4 nbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xn2 nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1
Xn1 pbias nbias src vss sg13_lv_nmos w=8u l=4u ng=8   $ K = 8
Xrs src foot vss rppd w=0.5u l=1300u b=0               $ nUt ln(8) over 100 nA

* start-up
* The pull-up on sense is on whenever en is high, so sense rises at any time that
* nbias is low, not only at the enable edge. Five long devices keep it near 30 nA.
Xsu1 sense en_b up1 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsu2 up1 en_b up2 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsu3 up2 en_b up3 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsu4 up3 en_b up4 vdd sg13_lv_pmos w=0.15u l=40u ng=1
Xsu5 up4 en_b vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
* The long pull-up takes about 2 us to charge its own channel, so the enable edge
* also kicks sense through a small capacitor.
Xkick en sense cap_cmim w=2u l=2u
Xsd sense nbias vss vss sg13_lv_nmos w=1u l=4u ng=1   $ weak, so sense stays high until nbias is near its final value
Xsk pbias sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down
* Long lv NMOS leak tens of nA at ff and 85 C because their threshold is low, so
* the core is opened at its foot and pbias is not left across a long device.
Xfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
Xoffp pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xoffn nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xoffs sense en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire load
Xw1 pbias vss cparasitic c=3f
Xw2 nbias vss cparasitic c=3f
Xw3 src vss cparasitic c=2f
Xw4 sense vss cparasitic c=1f
Xw5 foot vss cparasitic c=1f
.ends askrx_bias
