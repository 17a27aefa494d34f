# askrx

askrx is an ASK demodulator hard macro for a passive UHF RFID tag on IHP SG13G2. It recovers 450 kb/s NRZ reader data from a 900 MHz carrier at a 5% modulation index, on a few microamps from a 1.1 to 1.3 V supply over -25 to 85 C. It powers down between reader sessions and wakes to a defined start in a bounded time.

```
            +---------+   env    +-----+   +---------+   +---------+   +----------+
  rf ------>| envelope|--------->| C_B |-->| stage 1 |-->| stage 2 |-->| phase    |--> data
            | detector|  env_ref | C_k |   | (self-  |   | (self-  |   | splitter |--> data_b
            +---------+--------->+-----+   |  biased)|   |  biased)|   +----------+
                 ^                         +---------+   +---------+        ^
                 | pbias, nbias               ^ rst1        ^ rst2          | ready
            +---------+                       |             |               |
   en ----->|  bias   |      +----------------+-------------+---------------+--> ready
            +---------+      |  sequencer (power-gated, isolated outputs)   |
   clk ----------------------+  settle_cycles[3:0]                          |
                             +----------------------------------------------+
```

An NMOS diode near threshold, AC-coupled from `rf`, detects the envelope onto a MOS hold capacitor on vss. Two complementary common-source stages amplify the step. Each draws a fixed current of about 1 uA through a PMOS header, so its trip point is set by its NMOS and does not follow vdd, and each is self-biased at that trip point by an off-state PMOS pseudo-resistor. A phase splitter gives true and inverted data. The slicing threshold is set on the reader's CW before data starts: while stage 1 sits in reset, a small capacitor C_k has its bottom plate on `env_ref`, the no-carrier envelope level that a replica gives. When reset ends C_k moves to `env`, which lifts the stage 1 input by a fixed share of the CW rise. The stage then trips about a quarter of the step below the one level, the threshold follows the carrier amplitude, and no trim is stored. A small sequencer holds the stages in reset for `settle_cycles + 1` clocks after `en`, releases them in order and raises `ready`. doc/design.md describes the bias, the detector and the top, doc/askrx_core.md the stages and the splitter, doc/askrx_core_layout.md the drawn core, and doc/sequencer.md the logic.

## Results

The datasheet (doc/datasheet.md) gives the electrical characteristics as min, typical and max over corners and mismatch samples, generated from a whole signoff run by `make datasheet`.

A clean-clone run of `.ci/run` at commit 10cdeb8 (the reduced extracted core in every macro bench, carrier benches at reltol 1e-4) ended SIGNOFF OPEN for askrx, with only pending rows failing, and SIGNOFF PASS for askrx_core, in 2106 s on 8 cores. On the extracted core decode gave 0 bit errors at every corner, nominal PWD 77.6, 60.4 and 78.6 ns and threshold 0.30, 0.30 and 0.35 of the step at tt, slow and fast, and PWD over the mismatch samples 74.3 to 85.4 ns (tt), 59.6 to 76.6 ns (slow) and 71.2 to 84.6 ns (fast). The table below is from the earlier run and has not been redrawn from this one.

The figures below come from one clean-clone run of `.ci/run` at commit 46f99b2 on 2026-12-24 (an empty HOME, beside a copy of ../shared), which ended SIGNOFF OPEN for askrx and SIGNOFF PASS for askrx_core and took 2396 s on 8 cores (printed by .ci/run). For its first five minutes the machine also ran four wake simulations of `make wake-codes`. The macro's rows come from `signoff run signoff/askrx.toml`, which simulates every block as transistors on the schematic. The bias, the detector and the top carry estimated wire loads. The core's schematic no longer carries its own, because its drawn layout and extraction now give them, so the macro's benches run the core without wiring capacitance until they move to the extraction. The drawn core's rows come from `signoff run signoff/askrx_core.toml`, which checks DRC and LVS and simulates the core's extraction. Later commits changed documents, the pending list and the scripts of the recorded make targets, and moved the wire-load estimates of the noise, stage and stability benches into one file (benches/core_wires.spice). Those three benches gave identical figures at tt, slow and fast before and after that move, in `signoff sim`, not in a whole CI run.

| Row (limit) | tt | slow | fast | Source |
|---|---|---|---|---|
| decode, bit errors in the 16-bit word at 5% (0) | 0 | 0 | 0 | schematic |
| pwd, nominal run (150 ns) | 58.3 ns | 56.4 ns | 50.4 ns | schematic |
| pwd, 4 mismatch samples (150 ns) | 57.5 to 64.9 ns | 56.9 to 61.6 ns | 50.3 to 55.5 ns | schematic |
| threshold below the one level, share of the step, nominal | 0.33 | 0.31 | 0.44 | schematic |
| decode at 3% (stretch, 0) | 0, threshold 0.52 | 0, threshold 0.50 | 0, threshold 0.65 | schematic |
| decode with vdd stepped 50 mV down on CW and up in the word (0, project row) | 0, pwd 45.4 ns | | | schematic |
| wake, enable to first correct bit, stage inputs from either rail (10 us) | 6.89 us | 6.89 us | 6.89 us | schematic |
| active current, larger of settle and data averages (8 uA, tt) | 4.71 uA | | | schematic |
| power-down current, clk running (100 nA) | 1.44 nA | 0.21 nA | 64.7 nA | schematic |
| noise at the detector output, 1 kHz to 2 MHz (300 uV) | 212 uV | 201 uV | 243 uV | schematic |
| phase margin, worst of the stage loops and the follower loop (60 deg) | 74.0 deg | 72.9 deg | 74.7 deg | schematic |
| bias start-up to 1% (3 us) | 1.87 us | 1.77 us | 1.85 us | schematic |
| settle window and release order, sequencer as cell SPICE (8 cycles, order 1, project rows) | 8, 1 | 8, 1 | 8, 1 | schematic |
| sequencer testbench failures and unknown outputs (0) | 0 and 0 | | | RTL and netlist |
| core_pwd, core alone on the baseband detector, 4 mismatch samples (150 ns) | 50.9 to 56.0 ns | 44.9 to 51.0 ns | 56.6 to 63.5 ns | extracted core |
| core with vdd stepping 50 mV during the word, bit errors and pwd (project rows) | | 0, 58.1 ns (up) | 0, 58.5 ns (down) | extracted core |
| core at the stated hold time, 200 us of CW after `ready`, bit errors and pwd (project rows) | | | 0, 87.5 ns | extracted core |
| core DRC errors, LVS | | | | 0, match (71 devices, 15 ports) |

The core measures 104.80 x 103.44 um (10,841 um2) and carries 752 fF of extracted wiring capacitance (doc/askrx_core_layout.md). The planted layout fault (a C_k unit wired into C_B, tests/faults/ck_in_cb.patch) is caught by LVS in the same run. The planted circuit fault (tests/faults/follower_cc_density.patch) sizes the follower's Miller capacitor for ten times the MIM density, so it is 20 fF. It drops the stability row to 47.5, 48.7 and 46.6 deg at tt, slow and fast against 74.0, 72.9 and 74.7 deg clean (`signoff sim signoff/askrx.toml stability --corner C` on a patched copy and on the clean tree at commit 5d9835d), and it has not been through a whole CI run yet. Since that run the macro's benches (decode, wake, active, power, startup and drift) simulate the drawn core from its reduced extraction (doc/reduced_core.md, doc/askrx_core_layout.md), so their wiring capacitance is the layout's. One decode run at tt on it gave 0 bit errors, 69.7 ns PWD and a threshold of 0.359 at the old reltol of 1e-3 (`make decode`, commit 9cd4de6). The threshold that the CI run of 46f99b2 read on the carrier (0.31 to 0.44 of the step) lay above the 0.26 to 0.28 of the core bench because charge crept onto the floating stage 1 input at the carrier benches' reltol of 1e-3. The carrier benches now run at reltol 1e-4, and decode reads 0.259, 0.275 and 0.306 at tt, slow and fast (doc/failure_threshold_match.md). The figures of the carrier benches in the table come from the old tolerance, and `threshold_match` lists what has not been rerun. At the slow corner the stability bench reaches its operating point only through ngspice's transient fallback, which signoff notes.

The sequencer's layout through the stock OpenROAD flow (bench seq_flow, commit 1d5a15d) has no violation after routing, 9.231 ns of setup slack and 0.134 ns of hold slack, the worst of the slow and fast corners with a 5% derate, on a 50.27 x 50.27 um die with 45 cells (doc/sequencer.md). The model bench met its rows at tt, slow and fast in `signoff sim` runs, with the model's PWD within 12 to 17 ns of the transistors' (doc/model.md).

## Benches

| Bench | Deck | What it runs | Figures |
|---|---|---|---|
| decode | benches/decode.sp | en just after a falling clk edge, wake on CW, the word 0001 0000 1110 1111 at 450 kb/s; `words` repeats it, `vdd_step` steps vdd | bit_errors, pwd_ns, t_first_bit_us, threshold_frac, rf_amp_v |
| wake | benches/wake.sp | the same wake with both stage inputs from either rail (x_start), then 1010 | t_first_bit_us |
| power | benches/power.sp | whole macro powered down, sequencer in transistors, clk running, 3 us | i_pd_na |
| active | benches/active.sp | whole macro in transistors, the sequencer as cell SPICE, through wake and 3 us of data | i_active_ua (the larger of the settle and data averages) |
| seq_wake | benches/seq_wake.sp | whole macro without a carrier, the sequencer as cell SPICE on its switched rail, through the wake | window_cycles, order_ok |
| noise | benches/noise.sp | .noise in the ready state, detector output to stage 2 output, 1 kHz to 2 MHz | vn_in_uv |
| stability | benches/stability.sp | each stage loop broken at the reset switch in reset and at the pseudo-resistor in operation, and the detector's gate-bias follower | pm_deg |
| startup | benches/startup.sp | bias and detector enabled from zero current, no carrier, the core in reset as load | t_bias_us |
| seq_bench | benches/seq_tb.sv | Icarus testbench of the sequencer, RTL and synthesised netlist | failures, unknown_outputs |
| seq_flow | flow/config.mk, flow/constraint.sdc | the sequencer through the stock ORFS flow to a routed layout, then OpenSTA at slow and fast with a 5% derate (about 70 s) | violations, setup_slack_ns, hold_slack_ns |
| envdet | benches/envdet.sp | bias and detector on the carrier, stage 1 as load, not in CI | env_ref_v, cw_rise_mv, step_mv, rise_ns, fall_ns |
| stage | benches/stage.sp | each stage at its trip point into its real load, AC, not in CI | gain, bandwidth, stage current, header V_SD |
| drift | benches/drift.sp | bias and detector without a carrier after `ready`, the core released as load, not in CI | drift_uv_per_us |
| model | model/bench.py, which writes benches/model_carrier.sp and benches/model_chain.sp | bias, detector and the extracted core on the carrier, CW then 001011 (19.8 us), the detector bias and stage chain in the ready state (op, ac and .noise), then the Python model | pwd_error_ns, ber_2pct (an estimate from .noise), tau_fall_ns and the model's parameters |
| core | benches/core.sp (signoff/askrx_core.toml) | the core from a baseband copy of the detector, the word; `supply_step` moves vdd | bit_errors, pwd_ns, threshold_frac |
| hold | benches/core.sp (signoff/askrx_core.toml) | the same after a CW wait (`t_hold`), with the detector's drift added | bit_errors, pwd_ns |

Every carrier bench drives `rf` from a 900 MHz sine through 2 kohm into 1 pF tuned by a shunt inductor, with 50 ns envelope edges, and clocks the sequencer at 2 MHz through 1 kohm with 0.5 ns edges. decode, wake and active integrate with a 150 ps step cap, and the inductor is pre-warped so that trap integration at that cap keeps the tank on the carrier. decode, wake and the model's carrier run use reltol 1e-5 with every step at the cap, and active reltol 1e-3 (doc/failure_step_cap.md). The core bench runs at reltol 1e-6, because the floating stage 1 input of Magic's full extraction holds its charge only there (doc/failure_threshold_match.md). benches/measure.py takes bit errors, pulse-width distortion, the wake time and the stored threshold from the waveform that decode and wake write. A bit is scored on both outputs at its centre plus the median output delay. The pulse-width distortion is the largest error of any pulse against its whole number of bit times, on either output, plus the largest skew between `data` and `data_b` edges. The wake time runs from the `en` edge to the first scored bit after which every bit is right.

## Commands

| What | Command |
|---|---|
| one decode run at the typical corner, without mismatch samples, the 3% run or the supply step | `make decode` |
| the word sent four times on one carrier run, outside CI (doc/failure_long_run.md) | `make long-run CORNER=slow` |
| tests (pytest, our layout checks, then `signoff run` on every configuration in signoff/) | `make test` |
| the drawn core's GDS under build/layout and its picture | `make layout` |
| our own LU.b and wide-metal spacing check, and the coupling into the stage 1 input | `make layout-rules`, `make coupling` |
| the blocks' shortest benches at the crossings of the ranges, outside CI (doc/crossings.md) | `make crossings` |
| the hold time at the fast corner, outside CI (doc/hold_time.md) | `make hold-time` |
| the wake at both ends of the settle_cycles range, outside CI (doc/wake_codes.md) | `make wake-codes` |
| the datasheet's tables and figures from a signoff build folder (doc/datasheet.md) | `make datasheet SIGNOFF_RUN=build/signoff RUN_NAME="the CI run of commit ..."` |
| the sequencer's layout and its violations and slacks, under build/seq_flow | `make seq-flow` |
| the model against a transistor run of a whole PRBS5 word at tt, outside CI (doc/model_long.md) | `make model-long` |

Both build everything they need from source. `make sim BENCH=noise CORNER=slow` runs one bench at one corner. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Yosys, Icarus Verilog, KLayout (its Python module in `$PYTHON_EXE`, default /opt/eda/bin/python), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the folder that holds its Makefile) and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which .ci/run prints. No release is cut while a row stands there.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf | analog in | RF node shared with the harvester, AC-coupled inside |
| en | in | high to operate, low for power-down |
| clk | in | sequencer clock, 2 MHz nominal |
| settle_cycles[3:0] | in | reset window of value + 1 cycles, 2 to 12, 7 in the benches |
| data | out | demodulated data, 0 while not ready |
| data_b | out | inverted data, 1 while not ready |
| ready | out | high once the threshold is set |
| vdd, vss | supply | 1.1 to 1.3 V |

`en` must be low while vdd ramps and for two `clk` cycles after. The reader must hold CW from before `en` rises until `ready` is high. Data may start once `ready` is high and must end within the hold time, 236 us after `ready` at the fast corner (swept on the schematic core in doc/hold_time.md, and held on the extracted core by the core_hold rows). While `ready` is high vdd may move by up to 50 mV either way at up to 50 mV/us, inside 1.1 to 1.3 V. The legal settle_cycles codes are 2 to 12. Below 2 stage 1 can be released before the standing current has settled to 1% at the slow corner, and above 12 the first correct bit comes later than 10 us after `en` (doc/wake_codes.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | hand-written subcircuits, one block a file, and askrx_units.spice with the capacitor sizes that the blocks and benches share |
| logic/ | the sequencer in SystemVerilog |
| flow/ | the sequencer's ORFS configuration, constraints, power grid and routing tracks |
| layout/ | core.py, which draws the core with klayout.db and the kit's PCells, and the picture script |
| benches/ | ngspice decks, the cosimulation wrapper, the Icarus testbench and measure.py |
| model/ | the Python model of the receive path (askrx_model.py) and the model bench that feeds it (bench.py) |
| scripts/ | sequencer synthesis and SPICE writer, our layout rule and coupling checks, and the scripts behind the recorded make targets |
| signoff/ | the two configurations (askrx.toml, askrx_core.toml), the locked limits (a copy of the lock) and the pending list |
| tests/ | pytest tests of measure.py, the model, the datasheet script, the flow script's report readers, the layout scripts and the ngspice breakpoint check, with our own test inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design notes, the design review table, the recorded runs and one note for each design failure met |
