kit MOS terminal currents against the currents of their own sources
.lib MODELS/cornerMOSlv.lib mos_ss
.temp -25
.option reltol=1e-6

* NMOS on, forward and reverse
Vd1 d1 0 0.6
Vg1 g1 0 1.1
Vs1 s1 0 0
Vb1 b1 0 0
X1 d1 g1 s1 b1 sg13_lv_nmos w=1u l=0.5u ng=1
Vd2 d2 0 0
Vg2 g2 0 1.1
Vs2 s2 0 0.6
Vb2 b2 0 0
X2 d2 g2 s2 b2 sg13_lv_nmos w=1u l=0.5u ng=1

* PMOS on, forward and reverse
Vd3 d3 0 0.3
Vg3 g3 0 0
Vs3 s3 0 1.1
Vb3 b3 0 1.1
X3 d3 g3 s3 b3 sg13_lv_pmos w=1u l=0.5u ng=2
Vd4 d4 0 1.1
Vg4 g4 0 0
Vs4 s4 0 0.3
Vb4 b4 0 1.1
X4 d4 g4 s4 b4 sg13_lv_pmos w=1u l=0.5u ng=2

* PMOS with gate, source and well together and its drain above them
Vd5 d5 0 0.35
Vg5 g5 0 0.28
Vs5 s5 0 0.28
Vb5 b5 0 0.28
X5 d5 g5 s5 b5 sg13_lv_pmos w=0.15u l=2u ng=1

* PMOS held off, drain below source, where the drain-source floor is most of the current
Vd6 d6 0 0.1
Vg6 g6 0 1.1
Vs6 s6 0 1.1
Vb6 b6 0 1.1
X6 d6 g6 s6 b6 sg13_lv_pmos w=0.15u l=2u ng=1

* NMOS gate leakage into a grounded channel
Vd7 d7 0 0
Vg7 g7 0 1.1
Vs7 s7 0 0
Vb7 b7 0 0
X7 d7 g7 s7 b7 sg13_lv_nmos w=2u l=2u ng=1

.control
op
set numdgt=10
print i(vd1) i(vg1) i(vs1) i(vb1) i(vd2) i(vg2) i(vs2) i(vb2) > sources.txt
print i(vd3) i(vg3) i(vs3) i(vb3) i(vd4) i(vg4) i(vs4) i(vb4) >> sources.txt
print i(vd5) i(vg5) i(vs5) i(vb5) i(vd6) i(vg6) i(vs6) i(vb6) >> sources.txt
print i(vd7) i(vg7) i(vs7) i(vb7) >> sources.txt
set altshow
show n : ide ige ise ibe > held_show.txt
.endc
.end
