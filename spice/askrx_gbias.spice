* askrx detector gate bias: replica, held follower input and follower
.subckt askrx_gbias gbias minus env_ref settle settle_b en en_b pbias nbias vdd vss

* replica
Xi0 rep pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
Xpeak_ref rep gate_ref env_ref vss askrx_peakdet

* follower input filter
* NMOS switch only, because a PMOS drain in a well at vdd leaks pA into rep_hold
* at 85 C. No dummy takes back the channel charge, because a dummy sits with its gate
* at vdd over rep_hold after ready and its gate current (1.7 pA at ff 85 C) drifted the
* held input more than the fraction of a millivolt that the charge leaves on the larger filter capacitor.
* settle_b is then unused, and stays on the pins so that the detector keeps its wiring.
Xswitch rep settle rep_hold vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Two back-to-back pairs keep the pseudo-resistor above 1e10 ohm at ff and 85 C,
* so its noise corner stays well below 1 kHz once the switch opens.
Xpra rep well1 well1 well1 sg13_lv_pmos w=0.15u l=2u ng=1
Xprb middle well1 well1 well1 sg13_lv_pmos w=0.15u l=2u ng=1
Xprc middle well2 well2 well2 sg13_lv_pmos w=0.15u l=2u ng=1
Xprd rep_hold well2 well2 well2 sg13_lv_pmos w=0.15u l=2u ng=1
Xcf rep_hold vss cap_cmim w=11.6u l=11.6u                $ 200 fF, twice the leakage hold of 100 fF; 400 fF slowed the start-up to 1% past 3 us at slow

* follower
* The footer keeps the low-threshold tail device from leaking in power-down.
Xtail tail nbias foot vss sg13_lv_nmos w=4u l=4u ng=4
Xfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
Xina mirror minus tail vss sg13_lv_nmos w=2u l=2u ng=1
Xinb drive rep_hold tail vss sg13_lv_nmos w=2u l=2u ng=1
Xlda mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xldb drive mirror vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
Xout gbias drive vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xcc drive zero cap_cmim w=11.5u l=11.5u                 $ Miller, 200 fF
Xrz zero gbias vss rppd w=0.5u l=876u b=0              $ 450 kohm puts the Miller zero in the left half plane
Xoff drive en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xoffgb gbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire load
Xw3 gbias vss cparasitic c=3f
Xw4 rep vss cparasitic c=3f
Xw5 gate_ref vss cparasitic c=2f
Xw6 env_ref vss cparasitic c=3f
Xw7 rep_hold vss cparasitic c=2f
Xw8 tail vss cparasitic c=1f
Xw15 foot vss cparasitic c=1f
Xw9 mirror vss cparasitic c=2f
Xw10 drive vss cparasitic c=2f
Xw11 well1 vss cparasitic c=1f
Xw13 well2 vss cparasitic c=1f
Xw14 middle vss cparasitic c=1f
Xw12 zero vss cparasitic c=1f
.ends askrx_gbias
