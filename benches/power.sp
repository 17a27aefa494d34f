askrx power-down current, the sequencer in transistors, clk running
.include $ROOT/spice/askrx_core.spice
.include $ROOT/spice/askrx_top.spice
.include $ROOT/build/seq/askrx_seq.spice

Vsupply vdd 0 {vdd}

* pins
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 249.5n 500n)
Rclock clock_source clk 1k
Renable en 0 1k
Rsc0 sc0 vdd 1k
Rsc1 sc1 vdd 1k
Rsc2 sc2 vdd 1k
Rsc3 sc3 0 1k
* code 3 on index_range, which must read as code 0 in power-down
Rir0 ir0 vdd 1k
Rir1 ir1 vdd 1k
Rrearm rearm 0 1k
Rantenna rf 0 2k
Charvester rf 0 1p
Cdata data 0 10f
Cdata_b data_b 0 10f
Cready ready 0 10f

X1 rf en clk sc0 sc1 sc2 sc3 ir0 ir1 rearm data data_b ready vdd 0 askrx_top

.include $ROOT/benches/powerdown_top.spice

.tran 1n 3u 0 1n
.control
run
meas tran i_supply avg i(Vsupply) from=1u to=3u
let i_pd_na = -i_supply*1e9
print i_pd_na
.endc
.end
