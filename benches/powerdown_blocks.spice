* powered-down operating point of the bias, the detector and the core as xdet and xcore
* The nodes of powerdown_top.spice, without the sequencer's rail.
.ic v(xdet.xgbias.well1)=0 v(xdet.xgbias.well2)=0 v(xcore.pbias_1)={vdd-0.06}
+ v(xcore.xhbias_foot)={vdd-0.45} v(xcore.in1)={vdd-0.13} v(xcore.in2)={vdd-0.4}
