# Wiring of the release lines and the stored threshold

Stage 1 stores its threshold when `rst1` falls. The reset switch and the `env_ref` side of the C_k plate switch open with it, and one slow inverter later `sel_b` moves the C_k bottom plate, and every group that the code selects, to `env`. An edge of these release lines that couples into the stage 1 input, the switch's middle node (`xamp1_sn`), the stage output or the detector while the switch opens leaves charge on `in1` and shifts the stored threshold. The first drawn core ran `rst1` and its complement beside `xamp1_sn` with about 1.2 fF each, which lifted the stored threshold by about 0.03 of the step. In the present layout the `xamp1_sn` column keeps 2 um from every other column, and its tracks run next to the rows in source and drain channels, which the release lines do not use (doc/askrx_core_layout.md).

`make threshold-coupling` runs the core bench (benches/core.sp) at tt with no supply step on the reduced extraction of the drawn core, at each code with one index inside its range. Each code runs with the extraction as it is and with every capacitor from `rst1` and `sel_b` to any net but vdd, vss and one another removed (20.95 of the 44.84 fF on the release lines). The shift is threshold_frac as extracted less threshold_frac without that wiring, as a fraction of the step, and it must stay under 0.01 at every code. A third run leaves out only the 0.29 fF between `in1` and `xamp1_sn`. That node rises to vdd once the switch is open, so this wiring moves the stored threshold too. It is shown for comparison and is not judged.

The figures are from `make threshold-coupling` at commit 5c7852f+ (+ marks a working tree that differs from it), on the extracted core.

| Code | Index | Wiring | bit_errors | pwd_ns | latency_ns | threshold_frac |
|---|---|---|---|---|---|---|
| 0 | 0.05 | as extracted | 0 | 46.446 | 122.68 | 0.33115 |
| 0 | 0.05 | release lines left out | 0 | 46.225 | 121.39 | 0.33399 |
| 0 | 0.05 | in1 to xamp1_sn left out | 0 | 52.951 | 123.69 | 0.31523 |
| 1 | 0.15 | as extracted | 0 | 11.491 | 101.28 | 0.36473 |
| 1 | 0.15 | release lines left out | 0 | 12.164 | 100.33 | 0.36579 |
| 1 | 0.15 | in1 to xamp1_sn left out | 0 | 13.491 | 101.39 | 0.35875 |
| 2 | 0.34 | as extracted | 0 | 12.254 | 94.435 | 0.3171 |
| 2 | 0.34 | release lines left out | 0 | 12.21 | 93.618 | 0.31766 |
| 2 | 0.34 | in1 to xamp1_sn left out | 0 | 12.373 | 94.874 | 0.31399 |
| 3 | 1 | as extracted | 0 | 21.37 | 97.188 | 0.3614 |
| 3 | 1 | release lines left out | 0 | 21.452 | 96.542 | 0.36174 |
| 3 | 1 | in1 to xamp1_sn left out | 0 | 20.808 | 97.505 | 0.35943 |

| Code | Index | Shift, release lines | Shift, in1 to xamp1_sn |
|---|---|---|---|
| 0 | 0.05 | -0.0028 | +0.0159 |
| 1 | 0.15 | -0.0011 | +0.0060 |
| 2 | 0.34 | -0.0006 | +0.0031 |
| 3 | 1 | -0.0003 | +0.0020 |

The largest shift from the release lines is 0.0028 of the step, under 0.01 at every code.
