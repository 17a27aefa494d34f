* askrx amplifier stage
.subckt askrx_amp in out rst rst_b en pbias vdd vss

* current header, ten times the bias current (2.5:1 from the local diode in askrx_hbias)
* The header and the inverter pair are each drawn as two equal halves, so the layout can set
* the two stages in common-centroid rows.
Xhead_a vp pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=5
Xhead_b vp pbias vdd vdd sg13_lv_pmos w=5u l=4u ng=5

* inverter
* Both devices sit in weak inversion at 1 uA, so V_GS,n + |V_GS,p| leaves the header
* saturated at 1.1 V and -25 C. The NMOS area is for flicker noise.
Xmp_a out in vp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
Xmp_b out in vp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
Xmn_a out in vn vss sg13_lv_nmos w=1u l=1u ng=1
Xmn_b out in vn vss sg13_lv_nmos w=1u l=1u ng=1
Xfoot vn en vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ short, so it leaks little in power-down

* output clamp
* With the current fixed by the header, the output runs to vdd once the NMOS takes less than
* the header gives, and coming back through the trip point then takes the small excess that a
* few mV of overdrive gives the NMOS. This weak diode (a hundredth of the input W/L) holds a
* zero about 0.2 V above the trip point instead, which cuts that recovery and most of the
* pulse-width distortion. It ends on vn, so the footer also cuts it off in power-down.
Xclamp out out vn vss sg13_lv_nmos w=0.15u l=8u ng=1

* pseudo-resistor
* Gates sit at vdd, beyond either terminal, so both channels stay off for any swing and
* the element carries little more than its own junction leakage (about 1 pA at ff 85 C).
Xpr1 in vdd mid vdd sg13_lv_pmos w=0.15u l=2u ng=1
Xpr2 mid vdd out vdd sg13_lv_pmos w=0.15u l=2u ng=1

* reset switch
* NMOS only, because both trip points sit at 0.2 to 0.36 V, where a PMOS half barely conducts
* and its p+ drain on the input leaked about 8 pA from the well at ff 85 C. The switch is a
* series pair whose middle node is pulled to vdd while open, so the device at the input sees
* its gate below its source. A single switch at V_GS = 0 leaks about 0.5 nA at ff 85 C once
* the output reaches a rail. No device uses rst_b any more, and it stays on the pins only so
* that the core and the benches keep their wiring.
Xsn1 in rst sn vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ narrow, its subthreshold current at V_GS = -0.2 V feeds the held input
Xsn2 sn rst out vss sg13_lv_nmos w=0.4u l=0.13u ng=1
Xsnh sn rst vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends askrx_amp
