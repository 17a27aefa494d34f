* askrx core: threshold capacitors, two amplifier stages and the phase splitter
.include askrx_units.spice
.include askrx_hbias.spice
.include askrx_amp.spice
.include askrx_splitter.spice

.subckt askrx_core env env_ref data data_b rst1 rst1_b rst2 rst2_b ready ready_b en en_b pbias vdd vss

* header bias
* Stage 1 has a filter of its own. The stage 2 and splitter headers swing between saturation
* and triode with the data, and through their gate capacitance they kick the node that they
* sit on by a few mV.
Xhbias pbias pbias_1 pbias_2 en vdd vss askrx_hbias

* threshold capacitors
* cb_units sets C_B and is retuned from the detector's CW rise.
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_units}
Xck in1 ck_bot cap_cmim w={mim_unit} l={mim_unit} m={ck_units}

* C_k bottom plate, env_ref in reset and env after
* The select lags rst1 by two slow inverters so that the stage 1 reset switch is open
* before the bottom plate moves.
Xd1p sel_b rst1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xd1n sel_b rst1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
Xd2p sel sel_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xd2n sel sel_b vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
Xrn env_ref sel ck_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xrp env_ref sel_b ck_bot vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xen env sel_b ck_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xep env sel ck_bot vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* stages
Xamp1 in1 out1 rst1 rst1_b en pbias_1 vdd vss askrx_amp
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
Xamp2 in2 out2 rst2 rst2_b en pbias_2 vdd vss askrx_amp

* splitter, held by rst1 so that it also stays quiet while stage 2 alone has left reset
Xsplit out2 rst1 ready data data_b pbias_2 vdd vss askrx_splitter
.ends askrx_core
