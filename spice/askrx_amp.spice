* askrx amplifier stage
.subckt askrx_amp in out rst rst_b en en_b vdd vss

* power gating, off in power-down because the reset switch then holds the stage at its trip point
Xhead vp en_b vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
Xfoot vn en vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* inverter
* minimum NMOS width, L set for about 2 uA at the trip point and 2 MHz at slow
Xmp out in vp vdd sg13_lv_pmos w=0.4u l=1.2u ng=1
Xmn out in vn vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* pseudo-resistor
* Gates sit at vdd, beyond either terminal, so both channels stay off for any swing and
* the element carries little more than its own junction leakage (about 1 pA at ff 85 C).
Xpr1 in vdd mid vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xpr2 mid vdd out vdd sg13_lv_pmos w=0.15u l=2u ng=1

* reset switch
* Each side is a series pair whose middle node is pulled to the far rail while open, so the
* device at the input always sees its gate well beyond its source. A single switch at
* V_GS = 0 leaks about 0.5 nA at ff 85 C once the output reaches a rail.
Xsn1 in rst sn vss sg13_lv_nmos w=0.4u l=0.13u ng=1
Xsn2 sn rst out vss sg13_lv_nmos w=0.4u l=0.13u ng=1
Xsp1 in rst_b sp vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xsp2 sp rst_b out vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xsnh sn rst vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
Xspl sp rst_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends askrx_amp
