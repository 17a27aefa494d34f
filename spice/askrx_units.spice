* askrx capacitor sizes, shared by the blocks and the benches that rebuild them
* C_B at code 0 is 24 units, not 30, because without the PMOS half of the reset switch the
* release of stage 1 leaves the stage 1 input about 1.5 mV lower, 0.06 of the step at 5% on
* decode. cb_units is the part that never leaves env, and the code groups make up the rest.
* Three coupling units hold the stage 2 input against its leakage at ff 85 C.
.param mim_unit=4u cb_units=16 ck_units=1 cc_units=3
* code groups, added one on the other: C_k is 1, 3, 5 and 9 units at codes 0 to 3, chosen from
* the CW rise and step of env at the ends of each range (doc/code_units.md)
.param ck1_units=2 ck2_units=2 ck3_units=4
.param cb_code0_units={cb_units+ck1_units+ck2_units+ck3_units}
.param cin_side=11.5u
