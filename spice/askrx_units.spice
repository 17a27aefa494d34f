* askrx capacitor sizes, shared by the blocks and the benches that rebuild them
.param mim_unit=4u cb_units=30 ck_units=1 cc_units=2
.param cin_side=11.5u
