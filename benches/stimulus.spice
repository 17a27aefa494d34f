* reader, harvester and tag-side sources shared by the carrier benches
* needs: t_en, an envelope node amplitude, nodes rf en clk sc0..sc3 ir0 ir1 rearm vdd

.param bit={1/450k} ramp=50n f_carrier=900meg t_clock=500n

* harvester tank
* The carrier benches step at 175 ps: a decode run then reads the same bit errors, the stored
* threshold within 0.01 of the step and the pin within 1% of a 100 ps run, and its PWD up to 14 ns
* above it, never below (doc/failure_step_cap.md). A deck with another step cap sets step_cap
* after including this file. Trap integration at
* a fixed step h tunes the ideal tank to (2/h) atan(w h/2), 2.6% low at 100 ps and 9% low at
* 200 ps, so the inductor is pre-warped to resonate at the carrier at that step. It also
* tunes out about 25 fF of detector input.
.param step_cap=175p
.param c_harvester=1p c_tuned=1.025p
.param w_tuned={2/step_cap*tan(3.14159265358979*f_carrier*step_cap)}
.param l_harvester={1/(w_tuned*w_tuned*c_tuned)}

* The source is set 2.7% above 0.5 V for the drop of the rectified current in the antenna
* resistance, so that the pin sees 0.5 V on CW at tt at a 100, 150 or 175 ps cap. A 200 ps
* cap would need 6% more. decode prints the pin amplitude.
.param source_gain=1.027

* supply
* With vdd_step set, vdd moves by that much at 50 mV/us from t_vdd_down and back from
* t_vdd_up. Otherwise the source stays plain, so the other runs get no extra breakpoints.
.param vdd_step=0 t_vdd_down=0 t_vdd_up=0 t_vdd_ramp={abs(vdd_step)/50k}
.if (vdd_step == 0)
Vsupply vdd 0 {vdd}
.else
Vsupply vdd 0 pwl(0 {vdd} {t_vdd_down} {vdd} {t_vdd_down+t_vdd_ramp} {vdd-vdd_step}
+ {t_vdd_up} {vdd-vdd_step} {t_vdd_up+t_vdd_ramp} {vdd})
.endif

* settle_cycles pins, each tied to vdd or vss through 1 kohm by its bit of settle_code
.param settle_code=7
Esc0 sc0_tie 0 vdd 0 {floor(settle_code) - 2*floor(settle_code/2)}
Esc1 sc1_tie 0 vdd 0 {floor(settle_code/2) - 2*floor(settle_code/4)}
Esc2 sc2_tie 0 vdd 0 {floor(settle_code/4) - 2*floor(settle_code/8)}
Esc3 sc3_tie 0 vdd 0 {floor(settle_code/8) - 2*floor(settle_code/16)}
Rsc0 sc0_tie sc0 1k
Rsc1 sc1_tie sc1 1k
Rsc2 sc2_tie sc2 1k
Rsc3 sc3_tie sc3 1k

* index_range pins, tied like settle_cycles by the bits of index_code
.param index_code=0
Eir0 ir0_tie 0 vdd 0 {floor(index_code) - 2*floor(index_code/2)}
Eir1 ir1_tie 0 vdd 0 {floor(index_code/2) - 2*floor(index_code/4)}
Rir0 ir0_tie ir0 1k
Rir1 ir1_tie ir1 1k

* rearm, low unless rearm_width is set, then high for that long from t_rearm
.param t_rearm=0 rearm_width=0
.if (rearm_width == 0)
Rrearm rearm 0 1k
.else
Vrearm rearm_source 0 pwl(0 0 {t_rearm} 0 {t_rearm+0.5n} {vdd} {t_rearm+rearm_width} {vdd}
+ {t_rearm+rearm_width+0.5n} 0)
Rrearm rearm_source rearm 1k
.endif

* tag clock, 2 MHz through 1 kohm with 0.5 ns edges
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
Rclock clock_source clk 1k

* enable just after a falling clock edge, so the first gated edge comes half a period later
Venable enable_source 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
Renable enable_source en 1k

* carrier
* Trap, not gear, because gear damps the ideal tank by about 7% at a 50 ps step. KLU cuts
* the matrix time. reltol is 1e-5 because looser values let charge creep onto the floating
* stage 1 input for numerical reasons alone, which lifted the threshold reading by 0.03 of
* the step at 1e-4 and up to 0.08 at 1e-3 (doc/failure_threshold_match.md). Each time point
* takes about three Newton iterations at any reltol, so the tighter value costs no time. The
* truncation tolerance scales with reltol times trtol, and the pre-warped tank needs every
* step at the cap, so trtol is 1500. ngspice replaces trtol by xtrtol once an XSPICE bridge is in the deck,
* and it takes xtrtol from the first place the deck sets it, so xtrtol stays on this line and
* no deck sets it again. The active bench has no bridge and sets its own reltol and trtol.
* There is no rshunt, because at 1e12 it is as large as the held nodes' own leakage.
* Each deck instead holds the few powered-down nodes that the operating point cannot place
* with the .ic of benches/powerdown_top.spice or powerdown_blocks.spice, or with its own
* (doc/failure_bench_shunt.md).
* ngspice with XSPICE merges breakpoints only within 1e-10 times the step cap, a few units
* in the last place of the time after some tens of microseconds. Two sources that break at
* the same nominal time (a clock edge and a data edge) then leave the solver stepping by
* less than the time resolution, and the run can stop. minbreak=1e-14 merges them
* (doc/failure_long_run.md).
.option method=trap reltol=1e-5 klu trtol=1500 xtrtol=1500 minbreak=1e-14
Bcarrier antenna 0 V = source_gain*v(amplitude)*sin(2*pi*f_carrier*time)
Rantenna antenna rf 2k
Charvester rf 0 {c_harvester}
Lharvester rf 0 {l_harvester}
