* supply, pins and loads of the macro without a carrier, for the decks that instantiate askrx_top
* needs: t_clock, t_en
* code 7 on settle_cycles, code 0 on index_range, rearm low; en rises just after a falling clock
* edge, as on the carrier benches; the antenna and the harvester at rest
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n {t_clock/2-0.5n} {t_clock})
Rclock clock_source clk 1k
Venable enable_source 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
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
