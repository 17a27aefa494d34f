* estimated wire loads of the core, for the benches that build its chain from the leaf cells
* The drawn core takes these from its extraction, so the cells no longer carry them.

.subckt chain_wires in1 out1 in2 out2 vss
Xw1 in1 vss cparasitic c=5f
Xw2 out1 vss cparasitic c=4f
Xw3 in2 vss cparasitic c=3f
Xw4 out2 vss cparasitic c=3f
.ends chain_wires

.subckt amp_wires vp vn vss
Xw1 vp vss cparasitic c=2f
Xw2 vn vss cparasitic c=1f
.ends amp_wires

.subckt hbias_wires ncopy plocal hb1 hb2 foot vss
Xw1 ncopy vss cparasitic c=2f
Xw2 plocal vss cparasitic c=2f
Xw3 hb1 vss cparasitic c=2f
Xw4 hb2 vss cparasitic c=2f
Xw5 foot vss cparasitic c=1f
.ends hbias_wires

.subckt splitter_wires gh x a b t u vss
Xw1 gh vss cparasitic c=1f
Xw2 x vss cparasitic c=1f
Xw3 a vss cparasitic c=1f
Xw4 b vss cparasitic c=2f
Xw5 t vss cparasitic c=1f
Xw6 u vss cparasitic c=1f
.ends splitter_wires
