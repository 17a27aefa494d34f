* askrx core capacitor units, shared by the core and the benches that rebuild it
.param mim_unit=4u cb_units=30 ck_units=1 cc_units=2
