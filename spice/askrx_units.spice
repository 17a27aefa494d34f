* askrx capacitor sizes, shared by the blocks and the benches that rebuild them
* C_B is 24 units, not 30, because without the PMOS half of the reset switch the release of
* stage 1 leaves the stage 1 input about 1.5 mV lower, 0.06 of the step at 5% on decode.
* Three coupling units hold the stage 2 input against its leakage at ff 85 C.
.param mim_unit=4u cb_units=24 ck_units=1 cc_units=3
.param cin_side=11.5u
