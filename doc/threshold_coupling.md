# Wiring of the release lines and the stored threshold

Stage 1 stores its threshold when `rst1` falls. The reset switch opens, and two slow inverters later `sel` and `sel_b` move the C_k bottom plate, and every group that the code selects, from `env_ref` to `env`. An edge of these release lines that couples into the stage 1 input, the switch's middle node (`xamp1_sn`), the stage output or the detector while the switch opens leaves charge on `in1` and shifts the stored threshold. The first drawn core ran `rst1` and its complement beside `xamp1_sn` with about 1.2 fF each, which lifted the stored threshold by about 0.03 of the step. In the present layout the `xamp1_sn` column keeps 2 um from every other column, and its tracks run next to the rows in source and drain channels, which the release lines do not use (doc/askrx_core_layout.md).

`make threshold-coupling` runs the core bench (benches/core.sp) at tt with no supply step on the reduced extraction of the drawn core, at each code with one index inside its range. Each code runs with the extraction as it is and with every capacitor from `rst1`, `sel` and `sel_b` to any net but vdd, vss and one another removed (22.69 of the 47.92 fF on the release lines). The shift is threshold_frac as extracted less threshold_frac without that wiring, as a fraction of the step, and it must stay under 0.01 at every code. A third run leaves out only the 0.29 fF between `in1` and `xamp1_sn`. That node rises to vdd once the switch is open, so this wiring moves the stored threshold too. It is shown for comparison and is not judged.

The figures are from `make threshold-coupling` at commit cfcaeca+ (+ marks a working tree that differs from it), on the extracted core.

| Code | Index | Wiring | bit_errors | pwd_ns | latency_ns | threshold_frac |
|---|---|---|---|---|---|---|
| 0 | 0.05 | as extracted | 0 | 46.801 | 122.39 | 0.32859 |
| 0 | 0.05 | release lines left out | 0 | 44.489 | 120.97 | 0.33393 |
| 0 | 0.05 | in1 to xamp1_sn left out | 0 | 54.559 | 122.96 | 0.31262 |
| 1 | 0.15 | as extracted | 0 | 10.923 | 100.68 | 0.36377 |
| 1 | 0.15 | release lines left out | 0 | 10.372 | 99.896 | 0.36577 |
| 1 | 0.15 | in1 to xamp1_sn left out | 0 | 12.503 | 100.89 | 0.35777 |
| 2 | 0.34 | as extracted | 0 | 11.565 | 93.984 | 0.31661 |
| 2 | 0.34 | release lines left out | 0 | 11.436 | 93.249 | 0.31765 |
| 2 | 0.34 | in1 to xamp1_sn left out | 0 | 11.381 | 94.376 | 0.31348 |
| 3 | 1 | as extracted | 0 | 22.355 | 96.802 | 0.36109 |
| 3 | 1 | release lines left out | 0 | 22.39 | 95.74 | 0.36174 |
| 3 | 1 | in1 to xamp1_sn left out | 0 | 21.313 | 96.677 | 0.35911 |

| Code | Index | Shift, release lines | Shift, in1 to xamp1_sn |
|---|---|---|---|
| 0 | 0.05 | -0.0053 | +0.0160 |
| 1 | 0.15 | -0.0020 | +0.0060 |
| 2 | 0.34 | -0.0010 | +0.0031 |
| 3 | 1 | -0.0006 | +0.0020 |

The largest shift from the release lines is 0.0053 of the step, under 0.01 at every code.
