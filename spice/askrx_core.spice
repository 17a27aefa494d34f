* askrx core: threshold capacitors, two amplifier stages and the phase splitter
.include askrx_units.spice
.include askrx_hbias.spice
.include askrx_amp.spice
.include askrx_splitter.spice

.subckt askrx_core env env_ref data data_b rst1 rst2 ready
+ group1 group1_b group2 group2_b group3 group3_b en en_b pbias vdd vss

* header bias
* Stage 1 has a filter of its own. The stage 2 and splitter headers swing between saturation
* and triode with the data, and through their gate capacitance they kick the node that they
* sit on by a few mV.
Xhbias pbias pbias_1 pbias_2 en vdd vss askrx_hbias

* threshold capacitors
* C_B is the fixed units and every group that the code leaves out, so the stage 1 input and
* the detector see the same capacitance at every code.
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_units}
Xck in1 ck_bot cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Xck1 in1 ck1_bot cap_cmim w={mim_unit} l={mim_unit} m={ck1_units}
Xck2 in1 ck2_bot cap_cmim w={mim_unit} l={mim_unit} m={ck2_units}
Xck3 in1 ck3_bot cap_cmim w={mim_unit} l={mim_unit} m={ck3_units}

* code groups
* A selected group rides on ck_bot, the others stay on env. The code holds from one re-arm to
* the next, so these switches never move at a release and inject nothing into the stored
* step. Each is 0.3 um a unit, so every group's plate settles as fast as the single unit's.
Xg1k ck1_bot group1 ck_bot vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xg1e ck1_bot group1_b env vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xg2k ck2_bot group2 ck_bot vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xg2e ck2_bot group2_b env vss sg13_lv_nmos w=0.6u l=0.13u ng=1
Xg3k ck3_bot group3 ck_bot vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xg3e ck3_bot group3_b env vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* C_k bottom plate, env_ref in reset and env after
* Break before make: the env_ref switch opens with rst1, with the stage 1 reset switch, and
* the env switch closes only after a slow inverter. The switches are NMOS only, because env
* and env_ref sit at 0.1 to 0.35 V, where a PMOS half barely conducts.
Xd1p sel_b rst1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xd1n sel_b rst1 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
Xrn env_ref rst1 ck_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xen env sel_b ck_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* release charge return
* As stage 1 leaves reset, the edge of rst1, the reset switch and the plate's wiring take about
* 2 fC from env and the stage 1 input. The diode needs microseconds to put it back, and until
* then stage 1 reads a zero on CW, so sel_b returns it as it rises right after.
Xcr sel_b env cap_cmim w=1.15u l=1.15u   $ the smallest MIM (1.3 um2), 2 fF, 2.4 fC at 1.2 V

* stages
* The stages' rst_b pins are unused and sit on vss.
Xamp1 in1 out1 rst1 vss en pbias_1 vdd vss askrx_amp
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
Xamp2 in2 out2 rst2 vss en pbias_2 vdd vss askrx_amp

* power-down levels
* Both outputs go to vss, and each input follows through its closed reset switch, so the
* inputs only rise at enable and push env up through C_B. No device sits on an input, since
* its leakage in operation would spend the stored threshold.
Xlevel1 out1 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
Xlevel2 out2 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* splitter, held by rst1 so that it also stays quiet while stage 2 alone has left reset
Xsplit out2 rst1 ready data data_b pbias_2 vdd vss askrx_splitter
.ends askrx_core
