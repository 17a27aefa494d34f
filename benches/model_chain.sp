askrx model blocks: detector bias and stage chain in the ready state, op, ac and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/askrx_units.spice
.include $ROOT/benches/core_wires.spice

Vsupply vdd 0 {vdd}

* ready state from kit cells
Vhigh high_source 0 {vdd}
Xen_a en_a high_source vdd 0 sg13g2_buf_1
Xen_b en_b en_a vdd 0 sg13g2_inv_1
Xready ready en_a vdd 0 sg13g2_buf_1
Xrst1_b rst1_b en_a vdd 0 sg13g2_buf_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b en_a vdd 0 sg13g2_buf_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1
Xsettle_b settle_b en_a vdd 0 sg13g2_buf_1
Xsettle settle settle_b vdd 0 sg13g2_inv_1

* The splitter is held, because with every stage at its trip point a splitter in its gain
* region feeds its output back through its header gate into pbias_2.
Xhold hold en_a vdd 0 sg13g2_buf_1

* harvester port, no carrier
Rantenna rf 0 2k
Charvester rf 0 1p

Xbias en_a en_b pbias nbias vdd 0 askrx_bias
Xdet rf env env_ref settle en_a en_b pbias nbias vdd 0 askrx_envdet

* probe between the detector and the core, so that noise and gain are referred to env
Vprobe env env_core dc 0 ac 1

* Chain from the leaf cells with C_k on env. An ideal 1 MH inductor across each stage stands in
* for the reset at DC only, so each input sits at the trip point that reset stores.
Xhbias pbias pbias_1 pbias_2 en_a vdd 0 askrx_hbias
XcB in1 env_core cap_cmim w={mim_unit} l={mim_unit} m={cb_code0_units}
Xck in1 env_core cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Xstage1 in1 out1 rst1 rst1_b en_a pbias_1 vdd 0 askrx_amp
Lzero1 in1 out1 1meg
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
Xstage2 in2 out2 rst2 rst2_b en_a pbias_2 vdd 0 askrx_amp
Lzero2 in2 out2 1meg
Xsplit out2 hold ready data data_b pbias_2 vdd 0 askrx_splitter
Xw5 env_core 0 cparasitic c=10f

* wire loads, which the leaf cells no longer carry
Xw_chain in1 out1 in2 out2 0 chain_wires
Xw_xstage1 xstage1.vp xstage1.vn 0 amp_wires
Xw_xstage2 xstage2.vp xstage2.vn 0 amp_wires
Xw_xhbias xhbias.ncopy xhbias.plocal pbias_1 pbias_2 xhbias.foot 0 hbias_wires
Xw_xsplit xsplit.gh xsplit.x xsplit.a xsplit.b xsplit.t xsplit.u 0 splitter_wires

* The stage inputs hang on teraohm pseudo-resistors, so the operating point needs gmin
* below that and, at -25 C, a 1 Tohm shunt on every node, as in the noise bench. With R_d
* three times too long (tests/faults/rd_length.patch) it also needs more iterations than the
* default at the slow corner (doc/failure_model_fault_operating_point.md).
* The shunt is 1 Tohm since the follower's held input lost the gate leakage of its dummy
* switch. It may stay below 1e15, because no figure here reads a held node and a DC op stores
* no charge.
.option gmin=1e-15 rshunt=1e12 itl1=1000 itl6=1000
.control
op
let trip1_mv = v(in1)*1e3
let trip2_mv = v(in2)*1e3
let env_ref_op_v = v(env_ref)
print trip1_mv trip2_mv env_ref_op_v

* 20 kHz is above the pseudo-resistor corner and far below the stage poles
ac dec 40 1k 1g
let attenuation_db = db(v(in1)/v(env_core))
let gain_db1 = db(v(out1)/v(in1))
let gain_db2 = db(v(out2)/v(in2))
meas ac in1_share_db find attenuation_db at=20k
meas ac stage1_gain_db find gain_db1 at=20k
meas ac stage2_gain_db find gain_db2 at=20k
let corner1_db = stage1_gain_db - 3
let corner2_db = stage2_gain_db - 3
meas ac stage1_f3db when gain_db1=corner1_db fall=1
meas ac stage2_f3db when gain_db2=corner2_db fall=1
let in1_share = 10^(in1_share_db/20)
let stage1_gain = 10^(stage1_gain_db/20)
let stage2_gain = 10^(stage2_gain_db/20)
let stage1_bw_mhz = stage1_f3db/1e6
let stage2_bw_mhz = stage2_f3db/1e6
print in1_share stage1_gain stage2_gain stage1_bw_mhz stage2_bw_mhz

* default solver: KLU breaks .noise
noise v(out2) Vprobe dec 40 1k 2meg
setplot noise2
let vn_in_uv = inoise_total*1e6
print vn_in_uv
.endc
.end
