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

An NMOS diode near threshold, AC-coupled from `rf`, detects the envelope. Two complementary common-source stages, each self-biased at its trip point by an off-state PMOS pseudo-resistor, amplify the step, and a phase splitter gives true and inverted data. The slicing threshold is set on the reader's CW before data starts: while stage 1 sits in reset, a small capacitor C_k has its bottom plate on `env_ref`, the no-carrier envelope level that a replica gives. When reset ends C_k moves to `env`, which lifts the stage 1 input by a fixed share of the CW rise. The stage then trips a quarter of the step below the one level, the threshold follows the carrier amplitude, and no trim is stored. A small sequencer holds the stages in reset for `settle_cycles + 1` clocks after `en`, releases them in order and raises `ready`. doc/design.md describes each block.

## Results

The figures below come from the schematic (every block as transistors with estimated wire loads; the core is not drawn yet), in the `signoff run` of commit 98054c6 on 2026-12-23, a clean clone run through `.ci/run`. Two things changed after that run. measure.py then counted the `ready` edge as a pulse, so the pulse-width figures below were measured again with the corrected measure.py on that run's own waveforms (doc/failure_pwd_window.md). And the carrier at the pin was 0.448 V instead of 0.5 V in that run, so the decode and wake rows were met at a carrier 10% low. The source now gives 0.498 V at the pin. The last column is one run of that decode deck at tt with the new source, in ngspice directly and not through signoff.

| Row (limit) | tt | slow | fast | tt at 0.498 V |
|---|---|---|---|---|
| decode, bit errors in the 16-bit word (0) | 0 | 0 | 0 | 0 |
| pwd, worst of the nominal run and 4 mismatch samples (150 ns) | 59.8 ns | 72.8 ns | 53.4 ns | 53.4 ns (nominal only) |
| threshold below the one level, share of the step | 0.28 to 0.29 | 0.29 | 0.30 to 0.31 | 0.29 |
| wake, enable to first correct bit, stage inputs from either rail (10 us) | 6.89 us | 6.90 us | 6.88 us | |
| active current, larger of settle and data averages (8 uA, tt) | 6.00 uA | | | |
| power-down current, clk running (100 nA) | 1.7 nA | 0.36 nA | 61.2 nA | |
| noise at the detector output, 1 kHz to 2 MHz (300 uV) | 175 uV | 157 uV | 206 uV | |
| phase margin of the stage loops (60 deg) | 90.3 deg | 75.6 deg | 92.7 deg | |
| bias start-up to 1% (3 us) | 1.35 us | 1.39 us | 1.18 us | |
| sequencer testbench failures and unknown outputs (0) | 0 and 0 | | | |

The threshold fractions above were read from single samples of the stage 1 input, which carries about 8 mV of carrier ripple. measure.py now averages each level over 20 ns, and the first landing's decode deck, run again at tt in `signoff sim` at commit e380c32, then reads 0.257 instead of 0.290 (doc/failure_step_cap.md). The carrier benches have since moved to a 150 ps step with a tank pre-warped for it, and one decode run at tt with the committed decks gives 0 bit errors, 60.4 ns and 0.262 at 0.500 V at the pin (`make decode`, schematic).

The row decode_supply_step steps vdd down 50 mV at 50 mV/us on CW after `ready` and back up during the word. Its one run at tt (`signoff sim signoff/askrx.toml decode --corner tt --samples 0 --at mod_index=0.05 --at vdd_step=0.05`, schematic) decoded the word without error, with a pulse-width distortion of 244 ns.

The model rows, the sequencer's flow rows, the core layout and the planted faults are not built yet, and signoff/pending lists them with everything else that is open. The stretch row at a 3% index decoded the word without error at tt, slow and fast in the same run. That whole CI run took 46 minutes on 8 cores (2749 s, printed by .ci/run), most of it in the 21 decode runs of about 18 minutes each, eight at a time. Its verdict was SIGNOFF FAIL on the pwd row alone, from the measure.py fault described above. doc/ci_time.md counts the carrier runs of the current configuration and estimates its CI time at 43 to 49 minutes. No whole CI run has been made since.


## Benches

| Bench | Deck | What it runs | Figures |
|---|---|---|---|
| decode | benches/decode.sp | en just after a falling clk edge, wake on CW, the word 0001 0000 1110 1111 at 450 kb/s; `words` repeats it, `vdd_step` steps vdd | bit_errors, pwd_ns, t_first_bit_us, threshold_frac, rf_amp_v |
| wake | benches/wake.sp | the same wake with both stage inputs from either rail (x_start), then 1010 | t_first_bit_us |
| power | benches/power.sp | whole macro powered down, sequencer in transistors, clk running, 3 us | i_pd_na |
| active | benches/active.sp | whole macro in transistors through wake and 3 us of data | i_active_ua, the larger of the settle and data averages |
| noise | benches/noise.sp | .noise in the ready state, detector output to stage 2 output, 1 kHz to 2 MHz | vn_in_uv |
| stability | benches/stability.sp | each stage loop broken at the reset switch in reset and at the pseudo-resistor in operation | pm_deg |
| startup | benches/startup.sp | bias and detector enabled from zero current, no carrier | t_bias_us |
| seq_bench | benches/seq_tb.sv | Icarus testbench of the sequencer, RTL and synthesised netlist | failures, unknown_outputs |

Every carrier bench drives `rf` from a 900 MHz sine through 2 kohm into 1 pF tuned by a shunt inductor, with 50 ns envelope edges, and clocks the sequencer at 2 MHz through 1 kohm with 0.5 ns edges. decode and wake integrate with a 150 ps step cap, and the inductor is pre-warped so that trap integration at that cap keeps the tank on the carrier (doc/failure_step_cap.md). benches/measure.py takes bit errors, pulse-width distortion, the wake time and the stored threshold from the waveform that decode and wake write. A bit is scored on both outputs at its centre plus the median output delay. The pulse-width distortion is the largest error of any pulse against its whole number of bit times, on either output, plus the largest skew between `data` and `data_b` edges. The wake time runs from the `en` edge to the first scored bit after which every bit is right.

## Commands

| What | Command |
|---|---|
| one decode run at the typical corner, without mismatch samples, the 3% run or the supply step | `make decode` |
| the word sent four times on one carrier run, outside CI (doc/failure_long_run.md) | `make long-run CORNER=slow` |
| tests (pytest, then `signoff run` on every configuration in signoff/) | `make test` |

Both build everything they need from source. `make sim BENCH=noise CORNER=slow` runs one bench at one corner. CI runs `.ci/run`, which installs what it uses and then calls `make test`.

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice, Yosys, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which .ci/run prints. No release is cut while a row stands there.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf | analog in | RF node shared with the harvester, AC-coupled inside |
| en | in | high to operate, low for power-down |
| clk | in | sequencer clock, 2 MHz nominal |
| settle_cycles[3:0] | in | reset window of value + 1 cycles, 7 by default |
| data | out | demodulated data, 0 while not ready |
| data_b | out | inverted data, 1 while not ready |
| ready | out | high once the threshold is set |
| vdd, vss | supply | 1.1 to 1.3 V |

`en` must be low while vdd ramps and for two `clk` cycles after. The reader must hold CW from before `en` rises until `ready` is high, and data may start once `ready` is high. How long the stored threshold holds is not characterised yet, and a vdd step of 50 mV while `ready` is high is checked at tt only (signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | hand-written subcircuits, one block a file |
| logic/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, the cosimulation wrapper, the Icarus testbench and measure.py |
| scripts/ | synthesis script and the SPICE writer for the synthesised sequencer |
| signoff/ | configuration, the locked limits (a copy of the lock) and the pending list |
| tests/ | pytest tests of benches/measure.py |
| doc/ | design notes, the design review table and one note for each design failure met |
