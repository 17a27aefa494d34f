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

RESULTS_TABLE

## Benches

| Bench | Deck | What it runs | Figures |
|---|---|---|---|
| decode | benches/decode.sp | en just after a falling clk edge, wake on CW, the word 0001 0000 1110 1111 at 450 kb/s | bit_errors, pwd_ns, t_first_bit_us, threshold_frac, rf_amp_v |
| wake | benches/wake.sp | the same wake with both stage inputs from either rail (x_start), then 1010 | t_first_bit_us |
| power | benches/power.sp | whole macro powered down, sequencer in transistors, clk running, 3 us | i_pd_na |
| active | benches/active.sp | whole macro in transistors through wake and 3 us of data | i_active_ua, the larger of the settle and data averages |
| noise | benches/noise.sp | .noise in the ready state, detector output to stage 2 output, 1 kHz to 2 MHz | vn_in_uv |
| stability | benches/stability.sp | each stage loop broken at the reset switch in reset and at the pseudo-resistor in operation | pm_deg |
| startup | benches/startup.sp | bias and detector enabled from zero current, no carrier | t_bias_us |
| seq_bench | benches/seq_tb.sv | Icarus testbench of the sequencer, RTL and synthesised netlist | failures, unknown_outputs |

Every carrier bench drives `rf` from a 900 MHz sine through 2 kohm into 1 pF tuned by a shunt inductor, with 50 ns envelope edges, and clocks the sequencer at 2 MHz through 1 kohm with 0.5 ns edges. benches/measure.py takes bit errors, pulse-width distortion, the wake time and the stored threshold from the waveform that decode and wake write. A bit is scored on both outputs at its centre plus the median output delay. The pulse-width distortion is the largest error of any pulse against its whole number of bit times, on either output, plus the largest skew between `data` and `data_b` edges. The wake time runs from the `en` edge to the first scored bit after which every bit is right.

## Commands

| What | Command |
|---|---|
| decode bench at the typical corner | `make decode` |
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

`en` must be low while vdd ramps and for two `clk` cycles after. The reader must hold CW from before `en` rises until `ready` is high, and data may start once `ready` is high. How long the stored threshold holds, and how far vdd may move while `ready` is high, are not characterised yet (signoff/pending).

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
