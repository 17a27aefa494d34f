* askrx detector leaf: gate-bias resistor, diode, hold capacitor and discharge resistor
.subckt askrx_peakdet bias gate env vss

Xrgb bias gate vss rppd w=0.5u l=195u b=0                $ 100 kohm
Xdiode gate gate env vss sg13_lv_nmos w=1u l=2u ng=1
Xrd env vss vss rppd w=0.5u l=1460u b=0                  $ 750 kohm

* hold capacitor
* A PMOS with its well on vss sits in depletion for env between 0.1 and 0.3 V, at about
* a quarter of its oxide capacitance, so it is drawn 4.5 times the area of an inverted one
* for the same 74 fF. Its fixed plate on vss keeps supply steps out of env.
Xhold vss env vss vss sg13_lv_pmos w=5u l=5.5u ng=1
.ends askrx_peakdet
