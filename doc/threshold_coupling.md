# Wiring capacitance and the stored threshold

The stored threshold is set by C_k and by the charge that the release of stage 1 leaves on its input,
and the drawn core adds wiring to both. `make threshold-coupling` runs the core bench at tt on
the reduced extraction with groups of Magic's wiring capacitors left out (commit d1568b0+), at the
core configuration's tolerance, so each group's share can be read off. The devices, the MIM units and
their junctions stay as extracted in every case. signoff takes no extraction without wiring, and the
schematic's operating point fails at this tolerance, so there is no wiring-free case.

| Case | Wiring left out | bit_errors | pwd_ns | latency_ns | threshold_frac |
|---|---|---|---|---|---|
| all | every wiring capacitor of the reduced extraction | 0 | 56.907 | 119.24 | 0.2726 |
| no_in1 | none on the stage 1 input | 0 | 52.782 | 114.42 | 0.27067 |
| no_ck_in1 | none between the C_k bottom plate and the stage 1 input | 0 | 61.3 | 120.15 | 0.2624 |
| no_release | none from rst1, rst1_b, sel and sel_b to the stage 1 reset switch and out1 | 0 | 71.791 | 120.79 | 0.23918 |
| no_release_sp | only that between rst1_b and the switch's node on the input side (xamp1_sp) | 0 | 56.9 | 119.72 | 0.27041 |
| no_release_sn | only that between rst1 or rst1_b and the switch's pulled node (xamp1_sn) | 0 | 69.683 | 121 | 0.24418 |
| no_release_out1 | only that between the release lines and out1 | 0 | 57.684 | 119.13 | 0.27036 |

The wiring between the release lines and the middle node of the reset switch's NMOS side
(`xamp1_sn`), about 1.2 fF from each of `rst1` and `rst1_b`, lifts the threshold by about 0.03 of
the step. The two edges would cancel if they came together, but `rst1_b` rises first, since `rst1` is
made from it by one more inverter. We read it as the rising edge kicking the middle node while the
NMOS side still conducts, so part of that charge stays on `in1`, and the falling edge of `rst1` coming
once the switch is open. The C_k plate wiring raises the stored step by about 0.01, and the rest of
the load on `in1` takes about as much off again. The remaining wiring mostly slows the stages (the
latency column). The shift is charge injection, so it belongs to the trip spread that the model
takes from its core runs, and the 5% word stays inside the specification's limits with it. The core
has not been rerouted for it.
