* powered-down operating point of the macro, for the decks that instantiate askrx_top as x1
* At -25 C these nodes float on leakage alone while en is low, and the operating point falls
* back to a transient one unless each starts at its typical level. Left out one at a time at
* slow, the follower's pseudo-resistor wells failed decode, power and wake, the header bias
* copy decode and wake, and the sequencer's switched rail power, active and seq_wake. The
* copy's foot is kept for the extracted core, where decode needed it before the power-down
* levels. The stage inputs need nothing, since each follows its output to vss through the
* closed reset. An .ic holds a node only while the operating point is solved. xhbias_foot is
* the extracted core's name, and ngspice stops on it in a --schematic run, which needs
* xhbias.foot instead.
.ic v(x1.xdet.xgbias.well1)=0 v(x1.xdet.xgbias.well2)=0 v(x1.xcore.pbias_1)={vdd-0.06}
+ v(x1.xcore.xhbias_foot)={vdd-0.45} v(x1.seq_vdd)=0
