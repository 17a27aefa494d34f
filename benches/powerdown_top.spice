* powered-down operating point of the macro, for the decks that instantiate askrx_top as x1
* At -25 C, and for decode at tt as well, these nodes float on leakage alone while en is low,
* and the operating point fails unless each starts at its typical level: the follower's
* pseudo-resistor wells, the header bias copy, both stage inputs (each tied to its output by
* the closed reset) and the sequencer's switched rail. An .ic holds a node only while the
* operating point is solved. xhbias_foot is the extracted core's name, so a --schematic run
* ignores it with a warning.
.ic v(x1.xdet.xgbias.well1)=0 v(x1.xdet.xgbias.well2)=0 v(x1.xcore.pbias_1)={vdd-0.06}
+ v(x1.xcore.xhbias_foot)={vdd-0.45} v(x1.xcore.in1)={vdd-0.13} v(x1.xcore.in2)={vdd-0.4} v(x1.seq_vdd)=0
