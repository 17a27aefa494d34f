* reader, harvester and tag-side sources shared by the carrier benches
* needs: t_en, an envelope node amplitude, nodes rf en clk sc0..sc3 vdd

.param bit={1/450k} ramp=50n f_carrier=900meg t_clock=500n
* The inductor also tunes out about 25 fF of detector input. The source is set 14% above
* 0.5 V so that the pin sees 0.5 V on CW with the macro connected. It makes up for the drop
* of the rectified current in the antenna resistance and for trap integration at a 100 ps
* step, which moves the ideal tank's resonance by about 3%. decode prints the pin amplitude.
.param c_harvester=1p c_tuned=1.025p l_harvester={1/(39.4784176*f_carrier*f_carrier*c_tuned)}
.param source_gain=1.14

* supply
Vsupply vdd 0 {vdd}

* settle_cycles = 7
Rsc0 sc0 vdd 1k
Rsc1 sc1 vdd 1k
Rsc2 sc2 vdd 1k
Rsc3 sc3 0 1k

* tag clock, 2 MHz through 1 kohm with 0.5 ns edges
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
Rclock clock_source clk 1k

* enable just after a falling clock edge, so the first gated edge comes half a period later
Venable enable_source 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
Renable enable_source en 1k

* carrier
* Trap, not gear, because gear damps the ideal tank by about 7% at a 50 ps step. KLU and
* reltol 1e-3 cut the run time by four. ngspice drops trtol to 1 once an XSPICE bridge is in
* the deck, which rejects about a third of the steps on the carrier, so xtrtol puts it back.
* At -25 C some powered-down nodes float on leakage alone and the operating point fails
* without a 1 Tohm shunt on every node.
.option method=trap reltol=1e-3 klu xtrtol=7 rshunt=1e12
Bcarrier antenna 0 V = source_gain*v(amplitude)*sin(2*pi*f_carrier*time)
Rantenna antenna rf 2k
Charvester rf 0 {c_harvester}
Lharvester rf 0 {l_harvester}
