# Wiring capacitance and the stored threshold

On the extracted core the stored threshold sits about 0.03 of the step further below the one level
than on the core's schematic (0.283 against 0.261 on the core bench at tt). `make threshold-coupling`
runs the core bench at tt on the core's schematic and on the reduced extraction with groups of
Magic's wiring capacitors left out (commit 331484e), so each group's share can be read off. The
devices, the MIM units and their junctions stay as extracted in every case but the first. signoff
will not take an extraction with no wiring at all, so the schematic stands for that case.

| Case | Wiring left out | bit_errors | pwd_ns | latency_ns | threshold_frac |
|---|---|---|---|---|---|
| schematic | the core's schematic, which has no wiring | 0 | 40.364 | 55.89 | 0.2608 |
| all | every wiring capacitor of the reduced extraction | 0 | 52.39 | 119.57 | 0.28375 |
| no_in1 | none on the stage 1 input | 0 | 48.401 | 114.66 | 0.28173 |
| no_ck_in1 | none between the C_k bottom plate and the stage 1 input | 0 | 56.968 | 119.85 | 0.27364 |
| no_release | none from rst1, rst1_b, sel and sel_b to the stage 1 reset switch and out1 | 0 | 66.848 | 120.78 | 0.25095 |
| no_release_sp | only that between rst1_b and the switch's node on the input side (xamp1_sp) | 0 | 53.891 | 119.24 | 0.28171 |
| no_release_sn | only that between rst1 or rst1_b and the switch's pulled node (xamp1_sn) | 0 | 64.991 | 121.03 | 0.25584 |
| no_release_out1 | only that between the release lines and out1 | 0 | 53.002 | 119.2 | 0.28157 |

Nearly all of the move comes from the wiring between the release lines and the middle node of the
reset switch's NMOS side (`xamp1_sn`), about 1.2 fF from each of `rst1` and `rst1_b`. The two edges
would cancel if they came together, but `rst1_b` rises first, since `rst1` is made from it by one more
inverter. We read it as the rising edge kicking the middle node while the NMOS side still conducts,
so part of that charge stays on `in1`, and the falling edge of `rst1` coming once the switch is open.
The capacitance that loads `in1` itself nets out to little, because the C_k plate wiring raises the
stored step about as much as the load on `in1` lowers it. The rest of the wiring mostly slows the
stages (the latency column). The shift is charge injection, so it belongs to the trip spread that the
model takes from its core runs, and the 5% word stays inside the specification's limits with it. The
core has not been rerouted for it.
