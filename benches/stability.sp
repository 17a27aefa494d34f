askrx self-bias loop stability
.include $ROOT/spice/askrx_units.spice
.include $ROOT/benches/core_wires.spice
.include $ROOT/spice/askrx_peakdet.spice
.include $ROOT/spice/askrx_gbias.spice
* Each loop is broken between the stage output (a) and the feedback element (b) by
* Middlebrook's double injection. The stage is split over two instances of the cell: one
* amplifies with its own switch open, the other contributes only its reset switch or its
* pseudo-resistor with its inverter gated off. The second instance adds its inverter's
* gate and drain capacitance, which we accept for a first cut. Its header is cut off by
* tying its pbias to vdd. Each fixture has its own header reference, because the current
* injection drives its loop to kilovolts and a shared pbias would carry that into the others.

* gate drive of the detector leaf for an env near its CW level, and env_ref
.param vdrive=0.5 vref=75m

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

* stage 1 fixture: detector leaf and threshold capacitors at the input,
* stage 2 in reset with the splitter as load
.subckt loop1 a b brst brst_b vdd hi lo
Iref pbias lo 100n
Xref pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhbias pbias pbias_1 pbias_2 hi vdd lo askrx_hbias
XA in1 a lo hi hi pbias_1 vdd lo askrx_amp
XB in1 b brst brst_b lo hi vdd lo askrx_amp
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_code0_units}
Xck in1 ck_bot cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Vck ck_bot lo {vref}
Vdrive drive lo {vdrive}
Xdet drive gate env lo askrx_peakdet
Xcc in2 a cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
X2 in2 out2 hi lo hi pbias_2 vdd lo askrx_amp
Xs out2 hi lo d db pbias_2 vdd lo askrx_splitter
* wire loads, which the leaf cells no longer carry
Xw_chain in1 a in2 out2 lo chain_wires
Xw_xa xa.vp xa.vn lo amp_wires
Xw_xb xb.vp xb.vn lo amp_wires
Xw_x2 x2.vp x2.vn lo amp_wires
Xw_xhbias xhbias.ncopy xhbias.plocal pbias_1 pbias_2 xhbias.foot lo hbias_wires
Xw_xs xs.gh xs.x xs.a xs.b xs.t xs.u lo splitter_wires
.ends loop1

* stage 2 fixture: stage 1 in reset drives the coupling capacitor, splitter as load
.subckt loop2 a b brst brst_b vdd hi lo
Iref pbias lo 100n
Xref pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xhbias pbias pbias_1 pbias_2 hi vdd lo askrx_hbias
X1 in1 out1 hi lo hi pbias_1 vdd lo askrx_amp
XcB in1 env cap_cmim w={mim_unit} l={mim_unit} m={cb_code0_units}
Xck in1 ck_bot cap_cmim w={mim_unit} l={mim_unit} m={ck_units}
Vck ck_bot lo {vref}
Vdrive drive lo {vdrive}
Xdet drive gate env lo askrx_peakdet
Xcc in2 out1 cap_cmim w={mim_unit} l={mim_unit} m={cc_units}
XA in2 a lo hi hi pbias_2 vdd lo askrx_amp
XB in2 b brst brst_b lo hi vdd lo askrx_amp
Xs a hi lo d db pbias_2 vdd lo askrx_splitter
* wire loads, which the leaf cells no longer carry
Xw_chain in1 out1 in2 a lo chain_wires
Xw_x1 x1.vp x1.vn lo amp_wires
Xw_xa xa.vp xa.vn lo amp_wires
Xw_xb xb.vp xb.vn lo amp_wires
Xw_xhbias xhbias.ncopy xhbias.plocal pbias_1 pbias_2 xhbias.foot lo hbias_wires
Xw_xs xs.gh xs.x xs.a xs.b xs.t xs.u lo splitter_wires
.ends loop2

* gate-bias follower fixture: broken at the inverting input (b), its output (a) loaded by the
* detector leaf and the input capacitor, with settle high so the held input follows the
* replica. rf sits on lo, because the tuned harvester is a short far below the carrier.
.subckt loopf a b vdd hi lo
Xbias hi lo pbias nbias vdd lo askrx_bias
Xgbias a b env_ref hi lo hi lo pbias nbias vdd lo askrx_gbias
Xpeak a gate env lo askrx_peakdet
Xcin lo gate cap_cmim w={cin_side} l={cin_side}
.ends loopf

* reset loops (switch closed in the second instance)
Xr1v a1 b1 hi lo vdd hi lo loop1
Vz1 b1 a1 dc 0 ac 1
Xr1i a2 b2 hi lo vdd hi lo loop1
Vz2 b2 a2 dc 0 ac 0
Iz2 0 b2 dc 0 ac 1
Xr2v a3 b3 hi lo vdd hi lo loop2
Vz3 b3 a3 dc 0 ac 1
Xr2i a4 b4 hi lo vdd hi lo loop2
Vz4 b4 a4 dc 0 ac 0
Iz4 0 b4 dc 0 ac 1

* pseudo-resistor loops (both switches open)
Xp1v a5 b5 lo hi vdd hi lo loop1
Vz5 b5 a5 dc 0 ac 1
Xp1i a6 b6 lo hi vdd hi lo loop1
Vz6 b6 a6 dc 0 ac 0
Iz6 0 b6 dc 0 ac 1
Xp2v a7 b7 lo hi vdd hi lo loop2
Vz7 b7 a7 dc 0 ac 1
Xp2i a8 b8 lo hi vdd hi lo loop2
Vz8 b8 a8 dc 0 ac 0
Iz8 0 b8 dc 0 ac 1

* follower loop
Xfv a9 b9 vdd hi lo loopf
Vz9 b9 a9 dc 0 ac 1
Xfi a10 b10 vdd hi lo loopf
Vz10 b10 a10 dc 0 ac 0
Iz10 0 b10 dc 0 ac 1

* The stage inputs in the pseudo-resistor loops are nearly floating, and at -25 C the
* operating point fails without a shunt. 10 Pohm per node is below the junction leakage
* at the other corners.
.option rshunt=1e16

.control
save a1 b1 a3 b3 a5 b5 a7 b7 a9 b9 vz2#branch vz4#branch vz6#branch vz8#branch vz10#branch
ac dec 20 1m 10g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(a1)/v(b1)
let ti = i(vz2)/(1 - i(vz2))
let t_reset1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(a3)/v(b3)
let ti = i(vz4)/(1 - i(vz4))
let t_reset2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(a5)/v(b5)
let ti = i(vz6)/(1 - i(vz6))
let t_bias1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(a7)/v(b7)
let ti = i(vz8)/(1 - i(vz8))
let t_bias2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(a9)/v(b9)
let ti = i(vz10)/(1 - i(vz10))
let t_follow = (tv*ti - 1)/(tv + ti + 2)

* phase margin of each loop; a loop whose gain never reaches unity is printed as 180
let margins = vector(5)
let n = 0
foreach loop t_reset1 t_reset2 t_bias1 t_bias2 t_follow
  let mag = db($loop)
  let phase = 180/pi*cph($loop)
  let peak = vecmax(mag)
  let margin = 180
  if peak gt 0
    meas ac f_$loop when mag=0 fall=last
    meas ac ph_$loop find phase when mag=0 fall=last
    let margin = 180 + ph_$loop
  end
  let dc_gain_$loop = mag[0]
  let pm_$loop = margin
  let margins[n] = margin
  let n = n + 1
end
let pm_reset1_deg = pm_t_reset1
let pm_reset2_deg = pm_t_reset2
let pm_bias1_deg = pm_t_bias1
let pm_bias2_deg = pm_t_bias2
let pm_follow_deg = pm_t_follow
let f_follow_mhz = f_t_follow/1e6
let pm_deg = vecmin(margins)
let gain1 = 10^(dc_gain_t_reset1/20)
let gain2 = 10^(dc_gain_t_reset2/20)
let bias1_peak_db = vecmax(db(t_bias1))
let bias2_peak_db = vecmax(db(t_bias2))
print pm_reset1_deg pm_reset2_deg pm_bias1_deg pm_bias2_deg pm_follow_deg f_follow_mhz pm_deg gain1 gain2 bias1_peak_db bias2_peak_db
.endc
.end
