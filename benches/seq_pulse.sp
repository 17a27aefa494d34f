askrx macro with the sequencer as cell SPICE, a short en low after ready, no carrier
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/build/seq/askrx_seq.spice

* en low for width w (at half supply), ending 10 ns after a falling clk edge at least
* 0.3 us after the wake's ready, so the restart counts its edges as a wake does
.param t_clock=500n t_en=0.26u t_wake_ready=5.5u w=20n
.param t_edge=0.5n
.param t_end={(ceil((t_wake_ready + 0.3u + w)/t_clock - 0.5) + 0.5)*t_clock + 10n}
.param t_start={t_end - w}
.param t_stop={t_end + 5.6u}

Vsupply vdd 0 {vdd}

* pins, code 7 on settle_cycles, code 0 on index_range
Vclock clock_source 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_clock/2-t_edge} {t_clock})
Rclock clock_source clk 1k
Venable enable_source 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd}
+ {t_start-t_edge/2} {vdd} {t_start+t_edge/2} 0 {t_end-t_edge/2} 0 {t_end+t_edge/2} {vdd})
Renable enable_source en 1k
Rsc0 sc0 vdd 1k
Rsc1 sc1 vdd 1k
Rsc2 sc2 vdd 1k
Rsc3 sc3 0 1k
Rir0 ir0 0 1k
Rir1 ir1 0 1k
Rrearm rearm 0 1k
Rantenna rf 0 2k
Charvester rf 0 1p
Cdata data 0 10f
Cdata_b data_b 0 10f
Cready ready 0 10f

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.csparam pulse_start={t_start} pulse_end={t_end} clock_period={t_clock} pulse_width={w}

* The 0.2 ns cap is the wake bench's (doc/failure_seq_wake_step.md).
.tran 1n {t_stop} 0 0.2n
.control
save v(en) v(clk) v(ready) v(x1.rst2) v(x1.rst1) v(x1.en_seq) v(x1.seq_rst2) v(x1.seq_ready)
+ v(x1.xbias.src) v(x1.xbias.foot) v(x1.env_ref) v(x1.xcore.in1)
run

* every time point, for benches/seq_pulse.py
let bias_drop = v(x1.xbias.src) - v(x1.xbias.foot)
let stage1_in = v(x1.xcore.in1)
let env_ref = v(x1.env_ref)
set wr_singlescale
set wr_vecnames
wrdata seq_pulse.txt v(en) v(clk) v(ready) v(x1.rst2) v(x1.rst1) v(x1.en_seq) v(x1.seq_rst2)
+ v(x1.seq_ready) bias_drop env_ref stage1_in
echo "pulse_start = $&pulse_start"
echo "pulse_end = $&pulse_end"
echo "clock_period = $&clock_period"
echo "pulse_width = $&pulse_width"
.endc
.end
