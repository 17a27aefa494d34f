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
Rantenna rf 0 2k
Charvester rf 0 1p
Cdata data 0 10f
Cdata_b data_b 0 10f
Cready ready 0 10f

X1 rf en clk sc0 sc1 sc2 sc3 data data_b ready vdd 0 askrx_top

* powered-down operating point
* At -25 C these nodes float on leakage alone while en is low, and the operating point fails
* unless each starts at its typical level: the follower's pseudo-resistor wells, the header
* bias copy, both stage inputs (each tied to its output by the closed reset) and the
* sequencer's switched rail. An .ic holds a node only while the operating point is solved.
* xhbias_foot is the extracted core's name, so a --schematic run ignores it with a warning.
.ic v(x1.xdet.xgbias.well1)=0 v(x1.xdet.xgbias.well2)=0 v(x1.xcore.pbias_1)={vdd-0.06}
+ v(x1.xcore.xhbias_foot)={vdd-0.45} v(x1.xcore.in1)={vdd-0.13} v(x1.xcore.in2)={vdd-0.4} v(x1.seq_vdd)=0

.tran 1n 3u 0 1n
.control
run
meas tran i_supply avg i(Vsupply) from=1u to=3u
let i_pd_na = -i_supply*1e9
print i_pd_na
.endc
.end
