askrx noise: detector output to stage 2 output, bias path and stages in the ready state
.include $ROOT/spice/askrx_units.spice
.include $ROOT/benches/core_wires.spice
.include $ROOT/spice/askrx_envdet.spice

Vsupply vdd 0 {vdd}

* ready state, held by the kit buffers the sequencer drives
Vhigh high_source 0 {vdd}
Xen_a en_a high_source vdd 0 sg13g2_buf_1
Xen_b en_b en_a vdd 0 sg13g2_inv_1
Xready ready en_a vdd 0 sg13g2_buf_1
Xready_b ready_b ready vdd 0 sg13g2_inv_1
Xrst1_b rst1_b en_a vdd 0 sg13g2_buf_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b en_a vdd 0 sg13g2_buf_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1

* The splitter is held. Every stage sits exactly at its trip point here, and a splitter in its
* gain region would feed its output back through its header gate into pbias_2.
Xhold hold en_a vdd 0 sg13g2_buf_1
Xsettle_b settle_b en_a vdd 0 sg13g2_buf_1
Xsettle settle settle_b vdd 0 sg13g2_inv_1

* harvester port, no carrier
Rantenna rf 0 2k
Charvester rf 0 1p

Xbias en_a en_b pbias nbias vdd 0 askrx_bias
Xdet rf env env_ref settle en_a en_b pbias nbias vdd 0 askrx_envdet

* The input source sits between the detector and the core, so inoise is referred to env.
Vprobe env env_core dc 0 ac 1

* Core chain in the ready state, built from the same leaf cells and unit counts as askrx_core.
* A DC op alone would leave each stage input where junction leakage puts it, not at the trip
* point that reset stores, so an ideal 1 MH inductor (6 Gohm at 1 kHz) stands in for the
* reset across each stage at DC only. The C_k switch, which is closed to env here, is left out.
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

* The stage inputs hang on pseudo-resistors of teraohms, and the operating point only
* converges with gmin well below that conductance and, at -25 C, a 1 Tohm shunt on every node,
* since the follower's held input lost the gate leakage of its dummy switch. The shunt may stay
* below 1e15, because no figure here reads a held node and a DC op stores no charge.
.option gmin=1e-15 rshunt=1e12
* ngspice integrates the totals and prints them in V rms
.noise v(out2) Vprobe dec 40 1k 2meg
.control
run
setplot noise2
let vn_in_uv = inoise_total*1e6
let vn_out_mv = onoise_total*1e3
print vn_in_uv vn_out_mv

* input-referred density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
