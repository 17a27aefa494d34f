* powered-down operating point of the bias, the detector and the core as xdet and xcore
* The nodes of powerdown_top.spice without the sequencer's rail. Startup and drift need the
* wells at slow. The header bias copy and its foot are kept for the model's carrier deck,
* which needed both on the extracted core before the power-down levels.
.ic v(xdet.xgbias.well1)=0 v(xdet.xgbias.well2)=0 v(xcore.pbias_1)={vdd-0.06}
+ v(xcore.xhbias_foot)={vdd-0.45}
