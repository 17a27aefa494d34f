askrx stage: operating point and gain of both stages in the ready state, each into its real load
.include $ROOT/spice/askrx_units.spice
.include $ROOT/benches/core_wires.spice

* Each stage has a supply of its own, so its current is read alone.
Vsupply vdd 0 {vdd}
Vstage1 vdd1 0 {vdd}
Vstage2 vdd2 0 {vdd}

* ready state from kit cells
Vhigh high_source 0 {vdd}
Xen_a en_a high_source vdd 0 sg13g2_buf_1
Xen_b en_b en_a vdd 0 sg13g2_inv_1
Xready ready en_a vdd 0 sg13g2_buf_1
Xrst1_b rst1_b en_a vdd 0 sg13g2_buf_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b en_a vdd 0 sg13g2_buf_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1

* The splitter is held. Every stage sits exactly at its trip point here, and a splitter in its
* gain region would feed its output back through its header gate into pbias_2.
Xhold hold en_a vdd 0 sg13g2_buf_1

Xbias en_a en_b pbias nbias vdd 0 askrx_bias
Xhbias pbias pbias_1 pbias_2 en_a vdd 0 askrx_hbias

* Stage chain from the leaf cells, as in the core. An ideal 1 MH inductor stands in for the
* reset at DC only, so each stage input sits at its trip point (see the noise bench).
Vin env 0 dc 0 ac 1
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_code0_units}
Xck in1 env cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Xstage1 in1 out1 rst1 rst1_b en_a pbias_1 vdd1 0 askrx_amp
Lzero1 in1 out1 1meg
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
Xstage2 in2 out2 rst2 rst2_b en_a pbias_2 vdd2 0 askrx_amp
Lzero2 in2 out2 1meg
Xsplit out2 hold ready data data_b pbias_2 vdd 0 askrx_splitter

* wire loads, which the leaf cells no longer carry
Xw_chain in1 out1 in2 out2 0 chain_wires
Xw_xstage1 xstage1.vp xstage1.vn 0 amp_wires
Xw_xstage2 xstage2.vp xstage2.vn 0 amp_wires
Xw_xhbias xhbias.ncopy xhbias.plocal pbias_1 pbias_2 xhbias.foot 0 hbias_wires
Xw_xsplit xsplit.gh xsplit.x xsplit.a xsplit.b xsplit.t xsplit.u 0 splitter_wires

.option gmin=1e-15
.control
op
let i_stage1_ua = -i(Vstage1)*1e6
let i_stage2_ua = -i(Vstage2)*1e6
let trip1_mv = v(in1)*1e3
let trip2_mv = v(in2)*1e3
let header1_vsd_mv = (v(vdd1) - v(xstage1.vp))*1e3
let header2_vsd_mv = (v(vdd2) - v(xstage2.vp))*1e3
print i_stage1_ua i_stage2_ua trip1_mv trip2_mv header1_vsd_mv header2_vsd_mv

ac dec 40 1k 1g
let gain_db1 = db(v(out1)/v(in1))
let gain_db2 = db(v(out2)/v(in2))
meas ac gain1_db find gain_db1 at=20k
meas ac gain2_db find gain_db2 at=20k
let corner1_db = gain1_db - 3
let corner2_db = gain2_db - 3
meas ac f3db1 when gain_db1=corner1_db fall=1
meas ac f3db2 when gain_db2=corner2_db fall=1
meas ac funity1 when gain_db1=0 fall=1
meas ac funity2 when gain_db2=0 fall=1
let gain1 = 10^(gain1_db/20)
let gain2 = 10^(gain2_db/20)
let bw1_mhz = f3db1/1e6
let bw2_mhz = f3db2/1e6
let unity1_mhz = funity1/1e6
let unity2_mhz = funity2/1e6
print gain1 gain2 bw1_mhz bw2_mhz unity1_mhz unity2_mhz
.endc
.end
