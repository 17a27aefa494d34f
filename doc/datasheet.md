# askrx datasheet

askrx is an ASK demodulator hard macro for a passive UHF RFID tag on IHP SG13G2. It takes the tag's RF node and recovers 450 kb/s NRZ reader data from a 900 MHz carrier at a 5% modulation index, on a few microamps from a 1.1 to 1.3 V supply. It gives true and inverted data and a `ready` flag, and it powers down to nanoamps between reader sessions. The slicing threshold is set on the reader's CW during the wake, so the reader needs no preamble and nothing is trimmed.

## Function

```
                 +--------------------------- askrx ---------------------------+
   rf ---------->| envelope  --> C_B, C_k --> stage 1 --> stage 2 --> splitter |---> data
                 | detector         ^           ^ rst1      ^ rst2      |      |---> data_b
                 |    ^             | code      |           |           |      |
                 |  bias            |           |           |           |      |
   en ---------->|    ^             |           |           |           |      |
   clk --------->|  sequencer ------+-----------+-----------+-----------+------|---> ready
   settle_cycles>|  (its own switched rail, outputs isolated in power-down)    |
   index_range ->|                                                             |
   rearm ------->|                                                             |
                 +-------------------------------------------------------------+
```

When `en` rises the bias and the envelope detector start, and the sequencer holds both amplifier stages in reset for `settle_cycles + 1` clock cycles. The reader's CW during that window sets the threshold. The sequencer then releases stage 2, releases stage 1 one cycle later, raises `ready` in the same cycle and stops its clock. From then on `data` follows the carrier amplitude: a one is the CW level and a zero the reduced level. While `ready` is low, `data` is 0 and `data_b` is 1. When `en` falls, every block is cut off, the stage outputs, `env` and `env_ref` are pulled to vss, and the outputs return to those values. The threshold code `index_range` sets how many capacitor units form C_k, and `rearm` runs the same window again with the bias on, for a tag that has waited on CW past the hold time or whose reader changed its power. doc/design.md, doc/askrx_core.md and doc/sequencer.md describe the circuits.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf | analog in | RF node shared with the harvester, AC-coupled inside |
| en | in | high to operate, low for power-down |
| clk | in | sequencer clock |
| settle_cycles[3:0] | in | reset window of value + 1 clock cycles |
| index_range[1:0] | in | threshold code, taken at the end of each wake and at each re-arm |
| rearm | in | high for at least two clock cycles sets the threshold again on CW |
| data | out | demodulated data, 0 while not ready |
| data_b | out | inverted data, 1 while not ready |
| ready | out | high once the threshold is set |
| vdd, vss | supply | |

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 1.1 to 1.3 V |
| Temperature | -25 to 85 C |
| vdd movement while `ready` is high | up to 50 mV either way at up to 50 mV/us, inside 1.1 to 1.3 V |
| `en` during power-up | low while vdd ramps and for two `clk` cycles after |
| `en` low pulse | at least 5 ns (2 ns powered the macro down at slow, and a 1 ns pulse moved the chain without resetting the sequencer, doc/seq_pulse.md) |
| Carrier at `rf` | 900 MHz, 0.5 V amplitude for a one, NRZ at 450 kb/s, 5% modulation index at code 0 (the specification's), 3 to 100% over the four codes |
| Reader CW | from before `en` rises until `ready` is high |
| End of data after `ready` (hold time) | within 1036 us at tt and slow, 636 us at fast |
| `clk` | 2 MHz |
| settle_cycles | 2 to 12 |

The threshold is taken from the CW level, so the reader must keep its carrier unmodulated from before `en` rises until `ready` is high. Data may start at any time after that, but it must end within the hold time. The release rows hold `data` steady on 3 us of CW after `ready` and check a word sent 100 ns after `ready`, at every corner. After `ready` the stored threshold and the detector's output move slowly on leakage, and the hold time is the latest end of data that still decodes within the PWD limit. `make hold-time` swept the CW wait at every corner with the power-down levels in place, with the detector's drift taken at the rate of the drift bench and at the opposite sign (doc/hold_time.md, on the core's schematic, because the drawn core was being redrawn at the time).

| Corner | Detector drift (uV/us) | Hold time |
|---|---|---|
| tt | -3.06 and +3.06 | 1036 us or more, every wait of the sweep passed |
| slow | -3.02 and +3.02 | 1036 us or more, every wait of the sweep passed |
| fast | +7.63 | 836 us |
| fast | -7.63 | 636 us |

A tag that must wait longer on CW re-arms (below) or powers down and wakes again.

Every bench clocks the sequencer at 2 MHz, and no other frequency has been simulated. The window then lasts `settle_cycles + 1` periods of 500 ns. Codes below 2 can release stage 1 before the detector's standing current has settled at the slow corner, and codes above 12 put the first correct bit later than the 10 us wake limit (doc/wake_codes.md). The benches use code 7.

## Threshold codes and re-arm

The stored threshold lies a fixed share of the CW rise below the one level, so one C_k suits only a range of modulation depths. `index_range` picks one of four:

| Code | Index range | Depth range | Reader class | C_k units of 25 |
|---|---|---|---|---|
| 0 | 3 to 7% | 6 to 13% | long-range, low-depth readers (the specification's 5%) | 1 |
| 1 | 7 to 15% | 13 to 26% | | 3 |
| 2 | 15 to 34% | 26 to 51% | | 5 |
| 3 | 34 to 100% | 51 to 100% | EPC Gen2 readers (80 to 100% depth) | 9 |

The code is taken when the enable synchroniser finishes and at each re-arm, and a change of the pins while `ready` is high does nothing until the next. In power-down it reads 0. To re-arm, the reader holds CW from the rising edge of `rearm` until `ready` is high again. `rearm` must stay high for at least two `clk` cycles, `ready` falls within three cycles of its rising edge, and it rises again settle_cycles + 4 cycles after the falling edge at most (5.4 us at code 7 and 2 MHz). `en` low overrides `rearm`. The tables below give every code at both ends of its range on the macro with the extracted core (doc/modes.md sets the model beside them). A code still decodes outside its range as long as the stored threshold stays between the levels, but those runs were not made.

<!-- generated by scripts/modes.py: begin -->
From `python3 scripts/modes.py --cores 6 --out build/modes` at commit e716c87 (run on the working tree just before it, whose one circuit difference, Xseq_rc_clear at 0.3 instead of 3 um, acts only when en falls), the macro on the extracted core, short word 0001 0111, 0.5 V carrier.

Code 0, index 0.03 to 0.07:

| Corner | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) |
|---|---|---|---|---|---|
| tt | 0.03 | 0 | 16.2 | 0.494 | 6.99 |
| tt | 0.07 | 0 | 116.8 | 0.219 | 6.99 |
| slow | 0.03 | 0 | 33.9 | 0.526 | 7.01 |
| slow | 0.07 | 0 | 98.8 | 0.231 | 7.01 |
| fast | 0.03 | 0 | 41.4 | 0.480 | 6.97 |
| fast | 0.07 | 0 | 126.5 | 0.217 | 6.98 |

Code 1, index 0.07 to 0.15:

| Corner | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) |
|---|---|---|---|---|---|
| tt | 0.07 | 0 | 100.7 | 0.724 | 6.98 |
| tt | 0.15 | 0 | 27.3 | 0.365 | 6.96 |
| slow | 0.07 | 0 | 149.9 | 0.749 | 7.00 |
| slow | 0.15 | 0 | 6.2 | 0.375 | 6.98 |
| fast | 0.07 | 0 | 62.7 | 0.705 | 6.96 |
| fast | 0.15 | 0 | 45.4 | 0.361 | 6.95 |

Code 2, index 0.15 to 0.34:

| Corner | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) |
|---|---|---|---|---|---|
| tt | 0.15 | 0 | 61.7 | 0.621 | 6.96 |
| tt | 0.34 | 0 | 30.2 | 0.326 | 6.95 |
| slow | 0.15 | 0 | 91.8 | 0.637 | 6.98 |
| slow | 0.34 | 0 | 6.3 | 0.332 | 6.97 |
| fast | 0.15 | 0 | 37.2 | 0.608 | 6.95 |
| fast | 0.34 | 0 | 47.3 | 0.327 | 6.95 |

Code 3, index 0.34 to 1:

| Corner | Index | Bit errors | PWD (ns) | Stored fraction | First bit (us) |
|---|---|---|---|---|---|
| tt | 0.34 | 0 | 63.8 | 0.596 | 6.95 |
| tt | 1 | 0 | 1.2 | 0.359 | 6.95 |
| slow | 0.34 | 0 | 91.8 | 0.606 | 6.97 |
| slow | 1 | 0 | 30.8 | 0.357 | 6.97 |
| fast | 0.34 | 0 | 41.3 | 0.587 | 6.94 |
| fast | 1 | 0 | 25.4 | 0.368 | 6.94 |
<!-- generated by scripts/modes.py: end -->

## Electrical characteristics

The tables and figures between the markers below are written by scripts/datasheet.py (`make datasheet`) and should not be edited by hand. Each table holds the rows of one netlist, because signoff simulates the macro in two ways. The decode, wake, active, power and startup benches run the drawn core from its reduced extraction. The noise and stability benches build the core from its schematic leaf cells with estimated wire loads. The core's own configuration (signoff/askrx_core.toml) runs its extraction alone from a baseband copy of the detector. Note that signoff's values.csv marks every row of signoff/askrx.toml as schematic, the extracted-core rows included, so the script sorts them by bench.

<!-- generated by scripts/datasheet.py from the CI run of commit 75cc841: begin -->
These tables and figures come from the CI run of commit 75cc841. Min and max are taken over every corner, mismatch sample and parameter set that the row runs. Typ is the median of the row's values at tt, and it is blank where the row does not run at tt.

### Macro on the extracted core

The core is its reduced extraction, and the bias, the detector and the top are schematics with estimated wire loads. The sequencer is its synthesised netlist, in Icarus through d_cosim for decode, wake and the active bench's carrier run, and as the kit's cell SPICE for seq_wake, power and the active bench's share of the sequencer (signoff/askrx.toml, benches decode, wake, active, seq_wake, power and startup).

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| 16-bit word decoded without error at 5% index, 0.5 V carrier, typical | tt | 0 | 0 | 0 |  | at most 0 | decode_tt |
| 16-bit word decoded without error at 5% index, 0.5 V carrier | tt, slow, fast | 0 | 0 | 0 |  | at most 0 | decode |
| pulse-width distortion with mismatch, untrimmed, skew included | tt, slow, fast, 4 mismatch samples each | 61.23 | 86.8 | 103.2 | ns | at most 150 | pwd |
| active supply current, sequencer included, the larger of the settle and data averages | tt | 4.831 | 4.831 | 4.831 | uA | at most 8 | active_current |
| power-down supply current, sequencer included | tt, slow, fast | 0.08876 | 1.482 | 62.18 | nA | at most 100 | powerdown_current |
| enable to first correct bit, from either rail on the self-biased nodes | tt, slow, fast, x_start=0, x_start=1 | 6.927 | 6.947 | 6.972 | us | at most 10 | wake |
| enable to detector standing current within 1% of final, from zero current | tt, slow, fast | 1.984 | 2.263 | 2.911 | us | at most 3 | startup |
| 16-bit word decoded without error at 3% index | tt, slow, fast, mod_index=0.03 | 0 | 0 | 0 |  | at most 0 (stretch) | decode_3pct |
| falls of data on CW from each rising edge of ready to the re-arm or the word: 3 us after a wake, 100 ns after a re-arm | tt, slow, fast | 0 | 0 | 0 |  | at most 0 | release_cw_falls |
| edges of data that differ from those sent, word 01 from 100 ns after the re-arm's ready | tt, slow, fast | 0 | 0 | 0 |  | at most 0 | release_word_edges |
| 16-bit word decoded without error while vdd steps 50 mV down on CW after ready and 50 mV up during the word, at 50 mV/us | tt, vdd_step=0.05 | 0 | 0 | 0 |  | at most 0 | decode_supply_step |
| largest distance of env or the stage 1 input outside the rails, from the en edge to the release of stage 1 | tt, slow, fast | 0 | 0 | 0.00181 | V | at most 0.1 | decode_wake_excursion |
| short word 0001 0111 decoded without error at code 1 and a 7% index, 0.5 V carrier | tt, index_code=1, mod_index=0.07, word_bits=8 | 0 | 0 | 0 |  | at most 0 | decode_code1 |
| pulse-width distortion of the short word at code 1 and a 7% index, skew included | tt, index_code=1, mod_index=0.07, word_bits=8 | 98.98 | 98.98 | 98.98 | ns | at most 150 | decode_code1_pwd |
| short word 0001 0111 decoded without error at code 2 and a 34% index, 0.5 V carrier | tt, index_code=2, mod_index=0.34, word_bits=8 | 0 | 0 | 0 |  | at most 0 | decode_code2 |
| pulse-width distortion of the short word at code 2 and a 34% index, skew included | tt, index_code=2, mod_index=0.34, word_bits=8 | 31.64 | 31.64 | 31.64 | ns | at most 150 | decode_code2_pwd |
| short word 0001 0111 decoded without error at code 3 and a 100% index, 0.5 V carrier | tt, index_code=3, mod_index=1.0, word_bits=8 | 0 | 0 | 0 |  | at most 0 | decode_code3 |
| pulse-width distortion of the short word at code 3 and a 100% index, skew included | tt, index_code=3, mod_index=1.0, word_bits=8 | 2.678 | 2.678 | 2.678 | ns | at most 150 | decode_code3_pwd |
| settle window in clock cycles with the sequencer as cell SPICE on its switched rail, code 7 | tt, slow, fast | 8 | 8 | 8 |  | exactly 8 | seq_window |
| stage 2 released one cycle before stage 1, and ready in the cycle of stage 1 and never earlier | tt, slow, fast | 1 | 1 | 1 |  | at least 1 | seq_order |
| stored threshold below the one level, as a share of the step, at 5% index | tt, slow, fast, nominal run and 4 mismatch samples each | 0.3063 | 0.3116 | 0.3443 |  | none | decode.threshold_frac |

### Schematic

The core is built from its schematic leaf cells with estimated wire loads (signoff/askrx.toml, benches noise and stability).

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| input-referred noise at the detector output, 1 kHz to 2 MHz | tt, slow, fast | 202.6 | 216.5 | 230 | uV | at most 300 | noise |
| phase margin of each self-bias loop, in operation and while settling | tt, slow, fast | 73.07 | 74.15 | 74.93 | deg | at least 60 | stability |

### Drawn core alone, extracted

The core's extraction driven from a baseband copy of the detector (signoff/askrx_core.toml, benches core and hold).

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| pulse-width distortion of the drawn core alone on the 16-bit word at 5% index, driven from a detector-like source, with mismatch, untrimmed, skew included | tt, slow, fast, 4 mismatch samples each | 33.77 | 46.9 | 61.36 | ns | at most 150 | core_pwd |
| 16-bit word at 5% index after a re-arm on CW, the CW level 20% below the one at the wake | tt, slow, fast | 0 | 0 | 0 |  | at most 0 | core_rearm |
| pulse-width distortion of the word after the re-arm, skew included | tt, slow, fast | 54.5 | 67.42 | 78.44 | ns | at most 150 | core_rearm_pwd |
| time from the release of rearm to ready, settle_cycles 7 and a 2 MHz clock | tt, slow, fast | 5.383 | 5.383 | 5.383 | us | at most 5.6 | core_rearm_to_ready |
| 16-bit word at 5% index while vdd rises 50 mV at 50 mV/us during the word | slow, supply_step=0.05 | 0 |  | 0 |  | at most 0 | core_supply_up |
| pulse-width distortion while vdd rises 50 mV at 50 mV/us during the word, skew included | slow, supply_step=0.05 | 46.88 |  | 46.88 | ns | at most 150 | core_supply_up_pwd |
| 16-bit word at 5% index while vdd falls 50 mV at 50 mV/us during the word | fast, supply_step=-0.05 | 0 |  | 0 |  | at most 0 | core_supply_down |
| pulse-width distortion while vdd falls 50 mV at 50 mV/us during the word, skew included | fast, supply_step=-0.05 | 58.81 |  | 58.81 | ns | at most 150 | core_supply_down_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting -3.67 uV/us against env_ref | tt, drift=-3.67, t_hold=0.0002 | 0 | 0 | 0 |  | at most 0 | core_hold_tt_down |
| pulse-width distortion of the word ending 236 us after ready, env drifting -3.67 uV/us against env_ref | tt, drift=-3.67, t_hold=0.0002 | 57.44 | 57.44 | 57.44 | ns | at most 150 | core_hold_tt_down_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting +3.67 uV/us against env_ref | tt, drift=3.67, t_hold=0.0002 | 0 | 0 | 0 |  | at most 0 | core_hold_tt_up |
| pulse-width distortion of the word ending 236 us after ready, env drifting +3.67 uV/us against env_ref | tt, drift=3.67, t_hold=0.0002 | 40.22 | 40.22 | 40.22 | ns | at most 150 | core_hold_tt_up_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting -3.08 uV/us against env_ref | slow, drift=-3.08, t_hold=0.0002 | 0 |  | 0 |  | at most 0 | core_hold_slow_down |
| pulse-width distortion of the word ending 236 us after ready, env drifting -3.08 uV/us against env_ref | slow, drift=-3.08, t_hold=0.0002 | 45.42 |  | 45.42 | ns | at most 150 | core_hold_slow_down_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting +3.08 uV/us against env_ref | slow, drift=3.08, t_hold=0.0002 | 0 |  | 0 |  | at most 0 | core_hold_slow_up |
| pulse-width distortion of the word ending 236 us after ready, env drifting +3.08 uV/us against env_ref | slow, drift=3.08, t_hold=0.0002 | 29.91 |  | 29.91 | ns | at most 150 | core_hold_slow_up_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting +7.62 uV/us against env_ref | fast, drift=7.62, t_hold=0.0002 | 0 |  | 0 |  | at most 0 | core_hold_fast_up |
| pulse-width distortion of the word ending 236 us after ready, env drifting +7.62 uV/us against env_ref | fast, drift=7.62, t_hold=0.0002 | 56.6 |  | 56.6 | ns | at most 150 | core_hold_fast_up_pwd |
| 16-bit word at 5% index ending 236 us after ready, env drifting -7.62 uV/us against env_ref | fast, drift=-7.62, t_hold=0.0002 | 0 |  | 0 |  | at most 0 | core_hold_fast_down |
| pulse-width distortion of the word ending 236 us after ready, env drifting -7.62 uV/us against env_ref | fast, drift=-7.62, t_hold=0.0002 | 88.48 |  | 88.48 | ns | at most 150 | core_hold_fast_down_pwd |
| stored threshold below the one level, as a share of the step, at 5% index | tt, slow, fast, 4 mismatch samples each | 0.3254 | 0.33 | 0.3383 |  | none | core.threshold_frac |

### Model

The Python model, with its transistor reference (bench model).

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| model pulse-width distortion against the transistors | tt, slow, fast | 3.651 | 16.11 | 30.34 | ns | at most 50 | model_pwd |
| model bit-error estimate at 2% index (an estimate from .noise) | tt, slow, fast | 1.017e-28 | 1.017e-28 | 2.655e-23 |  | at most 1e-06 (stretch) | model_ber_2pct |
| detector fall time constant, fitted by the model to the carrier run | tt, slow, fast | 57.74 | 58.92 | 60.75 | ns | at most 150 | model_detector_fall |

### Sequencer testbench

Icarus runs of the sequencer's RTL and synthesised netlist, on which no corner bears.

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| self-checking sequencer testbench against its reference model | tt | 0 | 0 | 0 |  | at most 0 | seq_bench |
| outputs that are unknown after reset | tt | 0 | 0 | 0 |  | at most 0 | seq_reset |

### Sequencer layout

The sequencer through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate (bench seq_flow).

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Row or figure |
|---|---|---|---|---|---|---|---|
| violations left after routing (DRC, antenna, open nets) | tt | 0 | 0 | 0 |  | at most 0 | seq_route |
| worst setup slack at the slow and fast corners, 5% derate | tt | 9.035 | 9.035 | 9.035 | ns | at least 0 | seq_setup |
| worst hold slack at the slow and fast corners, 5% derate | tt | 0.1464 | 0.1464 | 0.1464 | ns | at least 0 | seq_hold |

### Figures

![decode waveform at tt](datasheet_decode.png)

The decode waveform from the decode run at tt of the CI run of commit 75cc841, the macro on the extracted core. Every trace is the 50 ns mean, which takes out the carrier ripple. The red line marks the release of stage 1, and the stored threshold is read just before it (0.313 of the step).

![PWD and threshold over corners and samples](datasheet_pwd_threshold.png)

Pulse-width distortion and stored threshold from the CI run of commit 75cc841: the decode bench (the macro on the extracted core) in its nominal runs and mismatch samples, and the core bench (the extracted core alone) in its mismatch samples.

![noise](datasheet_noise.png)

Input-referred noise density at the detector output from the CI run of commit 75cc841, schematic.
<!-- generated by scripts/datasheet.py: end -->

## Drawn core

![Drawn core](askrx_core_layout.png)

The drawn core (the two stages, the threshold capacitors and the phase splitter) measures 104.80 x 102.50 um. The picture is drawn from the layout by `make layout` (layout/png.py) and was last redrawn from the layout of commit 5c7852f. doc/askrx_core_layout.md describes the floorplan.

## How the figures were made

The tables and figures come from the CI run of commit 75cc841, a clean-clone run of `.ci/run` in which both configurations ended SIGNOFF PASS, and whose build/signoff folder was kept. The datasheet was written with:

```
make datasheet SIGNOFF_RUN=<that run's build/signoff> RUN_NAME="the CI run of commit 75cc841"
```

After a later CI run, the same command on its build/signoff folder redraws everything from that one run.
