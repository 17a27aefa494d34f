askrx held nodes: the current into each held node 20 us after ready
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_peakdet.spice
.include $ROOT/spice/askrx_bias.spice
.include $ROOT/spice/askrx_envdet.spice

* Two circuits share the supply and nothing else. The core sits on CW on the baseband copy
* of the detector from benches/core.sp, and the bias and the detector run without a carrier
* as in benches/drift.sp. benches/held.py looks for the held nodes under Xcore and Xdet, so
* those two names stay.

.param t_en=0.26u t_rst2=5.0u t_rst1=5.5u
.param t_det_en=1u t_det_ready=6u
.param t_stop=26u
.param i_ref=100n env_gain=0.8 env_drop=0.067

Vsupply vdd 0 {vdd}

* core header reference
Iref pbias 0 pwl(0 0 {t_en} 0 {t_en + 0.5n} {i_ref})
Xref pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* core controls at the sequencer's timing
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 0.5n} {vdd})
Vrst2 rst2_source 0 pwl(0 {vdd} {t_rst2} {vdd} {t_rst2 + 0.5n} 0)
Vrst1 rst1_source 0 pwl(0 {vdd} {t_rst1} {vdd} {t_rst1 + 0.5n} 0)
Vready ready_source 0 pwl(0 0 {t_rst1} 0 {t_rst1 + 0.5n} {vdd})
Xen_b en_b en_source vdd 0 sg13g2_inv_1
Xen en en_b vdd 0 sg13g2_inv_1
Xrst2_b rst2_b rst2_source vdd 0 sg13g2_inv_1
Xrst2 rst2 rst2_b vdd 0 sg13g2_inv_1
Xrst1_b rst1_b rst1_source vdd 0 sg13g2_inv_1
Xrst1 rst1 rst1_b vdd 0 sg13g2_inv_1
Xready_b ready_b ready_source vdd 0 sg13g2_inv_1
Xready ready ready_b vdd 0 sg13g2_inv_1

* baseband detector on CW, 0.5 V at the pin
Xi0 rep pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpeak_ref rep gate_ref env_ref 0 askrx_peakdet
Bamplitude amplitude 0 V = 0.5*min(time/100n, 1)
Bdrive drive 0 V = v(rep) + max({env_gain}*v(amplitude) - {env_drop}, 0)
Xpeak drive gate env 0 askrx_peakdet
Xw1 gate 0 cparasitic c=3f
Xw2 env 0 cparasitic c=8f
Xw3 env_ref 0 cparasitic c=6f
Xw4 gate_ref 0 cparasitic c=2f

Xcore env env_ref data data_b rst1 rst2 ready 0 vdd 0 vdd 0 vdd
+ en en_b pbias vdd 0 askrx_core
Cdata data 0 10f
Cdata_b data_b 0 10f

* detector enable and settle window
Vdet_en det_en_source 0 pwl(0 0 {t_det_en} 0 {t_det_en + 1n} {vdd})
Vdet_settle det_settle_source 0 pwl(0 {vdd} {t_det_ready} {vdd} {t_det_ready + 1n} 0)
Xdet_en_b det_en_b det_en_source vdd 0 sg13g2_inv_1
Xdet_en det_en det_en_b vdd 0 sg13g2_inv_1
Xdet_settle_b det_settle_b det_settle_source vdd 0 sg13g2_inv_1
Xdet_settle det_settle det_settle_b vdd 0 sg13g2_inv_1

* harvester node without a carrier
Rsource rf 0 2k
Charvester rf 0 1p
Lharvester rf 0 31.27n

Xbias det_en det_en_b det_pbias det_nbias vdd 0 askrx_bias
Xdet rf det_env det_env_ref det_settle det_en det_en_b det_pbias det_nbias vdd 0 askrx_envdet

* core as the detector's load, released with settle so that C_k moves onto env
Xdet_rst_b det_rst_b det_settle_source vdd 0 sg13g2_inv_1
Xdet_rst det_rst det_rst_b vdd 0 sg13g2_inv_1
Xdet_ready_b det_ready_b det_rst_b vdd 0 sg13g2_inv_1
Xdet_ready det_ready det_ready_b vdd 0 sg13g2_inv_1
Xload det_env det_env_ref det_data det_data_b det_rst det_rst det_ready
+ 0 vdd 0 vdd 0 vdd det_en det_en_b det_pbias vdd 0 askrx_core
Cdet_data det_data 0 10f
Cdet_data_b det_data_b 0 10f

* No shunt and no node set. The header reference, the header bias copy and its foot, none of
* them held, start at their powered-down levels while the operating point is solved, as on the
* core bench. On the core's schematic at tt the run stopped without them, its transient
* fallback included. xhbias_foot is the extracted core's name. Where the operating point at
* time zero still fails, ngspice falls back to its transient one. The stage inputs and the
* follower input are reset at that time, so only the pseudo-resistors' inner nodes start where
* the fallback leaves them, and they are still moving at the end of the run. After that
* fallback the default gmin of 1e-12 S stays in the devices for the whole run and drew about
* 8.7 pA from in1 at tt, twenty times its leakage, so gmin is set a thousand times lower.
* interp keeps the output to the 1 us grid, so that every node fits in the rawfile.
.ic v(pbias)={vdd-0.06} v(xcore.pbias_1)={vdd-0.06} v(xcore.xhbias_foot)={vdd-0.45}
.option reltol=1e-6 gmin=1e-15 interp
.tran 1u {t_stop} 0 2n

.control
run
set filetype=ascii
write held.raw
set altshow
show n : ide ige ise ibe > held_show.txt
.endc
.end
