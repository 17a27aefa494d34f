# Amplifier stages, phase splitter and core

The core takes the detector output `env` and the replica level `env_ref`, and gives `data` and `data_b`. Stage 1 sees `env` through C_B and C_k, stage 2 sees stage 1 through a 49 fF coupling capacitor, and the splitter turns the stage 2 output into two gated logic outputs.

## Amplifier stage (askrx_amp)

Each stage is an inverter at its trip point (PMOS 0.4/1.2 um, NMOS 0.15/0.5 um) with a header and footer that `en` opens in power-down. The reset switch shorts input to output while `rst` is high and auto-zeroes the trip point. The pseudo-resistor is two series PMOS of 0.15/2 um with their gates at vdd, so their channels stay off for any swing. After reset the stage input is held by its charge alone, and the pseudo-resistor carries little more than its own junction leakage. We chose this over a gate at V_SG = 0 because a channel at the edge of conduction leaks hundreds of picoamps at ff 85 C. Note that the self-bias loop through the pseudo-resistor therefore never reaches unity gain (its peak loop gain is about -12 dB at every corner).

| Port | Function |
|---|---|
| in | stage input, high impedance |
| out | stage output |
| rst, rst_b | reset switch closed while rst is high |
| en, en_b | stage powered while en is high |
| vdd, vss | supply |

## Phase splitter (askrx_splitter)

The input stage is a NOR of `in` and `hold`. While `hold` is high its PMOS stack is open and its output is held low, so an input at its trip point draws no crowbar current. In the core `hold` is `rst1`, which is high in power-down, while stage 2 is in reset and in the clock cycle between the two releases (stage 2 then sits at its trip point). A NAND with `ready` holds `data` at 0 and `data_b` at 1 until `ready` rises. The true path then has a pass gate and one inverter, and the inverted path two inverters, so the two edges are within 0.03 ns of each other.

| Port | Function |
|---|---|
| in | stage 2 output |
| hold | high to quiet the input stage (rst1 in the core) |
| ready | low to hold data = 0 and data_b = 1 |
| data, data_b | outputs |
| vdd, vss | supply |

## Threshold capacitors

C_B and C_k are built from one 4 x 4 um cap_cmim unit (24.6 fF). C_k is one unit and C_B is `cb_units` units, a parameter of askrx_core (30 since the detector joined, and 46 in the block runs below). The C_k bottom plate is switched from `env_ref` to `env` by a select that lags `rst1` by two slow inverters, so the stage 1 reset switch is open before the bottom plate moves. With a 250 mV CW rise the stage 1 input steps up by 5.0 mV, and the threshold lies 26% of a 20 mV step below the one level. The threshold scales as 1/(cb_units + 1 + about 1), so for a detector with a CW rise of V_CW the count is about 250 mV x 47/V_CW minus 2 for the same threshold.

## Results

These come from a block deck of the core alone (an RC stand-in for the detector, 46 C_B units, not kept in the repository) and from benches/stability.sp, on the schematic with estimated wire loads, without mismatch.

| Figure | tt | slow | fast |
|---|---|---|---|
| Bit errors, 16-bit word | 0 | 0 | 0 |
| Threshold at stage 1 input (mV) | 5.04 | 5.27 | 5.04 |
| Threshold, fraction of the step | 0.26 | 0.27 | 0.26 |
| Stage 1 gain, 5 mV step | 33 | 47 | 22 |
| Stage gain from the reset loop | 37.5 | 55.3 | 25.4 |
| PWD on the RC stand-in (ns) | 166 | 166 | 160 |
| PWD of the stages and splitter alone (ns) | 1.3 | 9.8 | 4.9 |
| Splitter skew (ns) | 0.02 | 0.03 | 0.02 |
| Stage 1 current over the data (uA) | 2.07 | 0.65 | 3.96 |
| Stage 2 current over the data (uA) | 0.33 | 0.01 | 1.98 |
| Core current over the data (uA) | 2.41 | 0.67 | 5.99 |
| Core current in the settle window (uA) | 4.19 | 1.37 | 7.95 |
| Core power-down current (nA) | 0.18 | 0.04 | 15.5 |
| Stage 1 input drift over the word (mV) | 0.06 | -0.06 | 0.56 |
| Phase margin, stage 1 reset loop (deg) | 90 | 76 | 93 |
| Phase margin, stage 2 reset loop (deg) | 101 | 88 | 97 |

The pulse-width distortion on the RC stand-in is dominated by the stand-in itself. Its 750 kohm and about 250 fF have the same time constant for both edges, and a threshold 26% below the one level is crossed 0.33 tau into a fall but 1.3 tau into a rise. The real detector rises through its diode much faster than it falls, which the near-one threshold is meant to offset. The row "PWD of the stages and splitter alone" takes each output edge from the stage 1 input crossing its trip point.

The stage bandwidth was taken from a separate AC run of one stage into an ideal 20 fF load (about the stage 1 load). It is 5.1 MHz at tt and 2.0 MHz at slow. The stage draws 2.1 uA at its trip point at tt, above the 1.5 uA planned, because the NMOS is already at its minimum width and a longer channel would cost the slow-corner bandwidth.

## Supply movement while ready is high

The stored threshold is charge on the stage 1 input, while the trip point moves with vdd by about 0.375 V/V at tt (from the operating point at 1.19 V and 1.21 V). A rise of vdd by about 13 mV moves the trip point past the 5 mV margin of the one level, and a fall of about 39 mV moves it past the 14.6 mV margin of the zero level. This estimate ignores the small capacitive coupling from vdd into the stage 1 input and has not been checked in a transient.
