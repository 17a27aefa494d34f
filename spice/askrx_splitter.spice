* askrx phase splitter
.subckt askrx_splitter in hold ready data data_b pbias vdd vss

* gated input stage
* The stage 2 output rests at the stage trip point, well below a plain inverter's, so the
* input stage copies the stage: a header from pbias at a fifth of the stage current into an
* NMOS at the same current density, which trips at the same level on every corner.
* While hold is high the series PMOS is open and the output is held low.
Xgh gh pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=2     $ a fifth of the stage current
Xgp1 gp hold gh vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xgp2 x in gp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
Xgn1 x in vss vss sg13_lv_nmos w=0.4u l=1u ng=1
Xgn2 x hold vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* restore polarity
Xip a x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xin a x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* ready gate, its output is data_b before the buffers
Xnp1 b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xnp2 b ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
Xnn1 b a nb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnn2 nb ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* true path, the pass gate stands in for the extra inverter of the other path
Xtn b vdd t vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xtp b vss t vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdp data t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdn data t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* inverted path
Xup u b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xun u b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xep data_b u vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
Xen data_b u vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends askrx_splitter
