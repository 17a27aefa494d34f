* run at slow, 1.1 V, -25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 reltol=1e-4 method=gear
.temp -25
.param vdd=1.1
.include cells.spice
Vsupply vdd 0 {vdd}
Venv env 0 0.3
Xcore env vdd 0 core
Xdet env vdd 0 det
.option reltol=1e-6 gmin=1e-15 interp
.tran 1u 2u 0 2n
.control
run
set filetype=ascii
write held.raw
set altshow
show n : ide ige ise ibe > held_show.txt
.endc
.param vdd=1.1
.end
