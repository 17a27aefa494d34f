* askrx header bias: a local copy of pbias at about four times its current, filtered for each stage
.subckt askrx_hbias pbias hb1 hb2 en vdd vss

* local copy
* The headers and their filters hold about 0.2 pC of gate charge, which the 100 nA bias
* diode took over 2 us to deliver after enable. The copy carries about four times the current
* and leaves the bias a single small gate. Xnm has three fingers but carries close to four
* times the current of Xnd, because its drain sits about 0.5 V above the diode's.
Xcopy ncopy pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xnd ncopy ncopy foot vss sg13_lv_nmos w=1u l=4u ng=1
Xnm plocal ncopy foot vss sg13_lv_nmos w=3u l=4u ng=3
Xpd plocal plocal vdd vdd sg13_lv_pmos w=4u l=4u ng=4
Xfoot foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1    $ short, so it leaks little in power-down

* filters, one for stage 1 and one for stage 2 and the splitter
* Each capacitor sits on vdd so that the headers keep their V_SG while vdd moves.
Xr1 plocal hb1 vss rppd w=0.5u l=960u b=0              $ 500 kohm
Xc1 vdd hb1 vdd vdd sg13_lv_pmos w=3u l=3u ng=1        $ about 90 fF
Xr2 plocal hb2 vss rppd w=0.5u l=960u b=0
Xc2 vdd hb2 vdd vdd sg13_lv_pmos w=3u l=3u ng=1
.ends askrx_hbias
