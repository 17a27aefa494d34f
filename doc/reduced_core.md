# Reduced extraction of the core

The macro's carrier benches simulate the drawn core from Magic's extraction, reduced by
`scripts/reduce_extraction.py` in the ways that LVS reduces a netlist before it compares. Shorted
dummies are dropped, MOS fingers in parallel become one device with `ng` fingers, and the
30 segments of each header-bias filter resistor become one rppd of their summed length. The
contact heads at the joints are left out, which is under 1% of the string by the kit's rppd
model. Nets that
Magic leaves floating on capacitors alone are folded into their neighbours, and the capacitance on
the joints of a resistor string is shared between its ends by position. Every MIM unit stays an
instance of its own, because in a trial run merging the 30 C_B units into one with `m=30` moved
the stored threshold by 0.01 of the step on this bench. The two are the same circuit, so that is
numerical error on the floating stage 1 input, and we keep the netlist as Magic wrote it there.

`make reduced-check` runs the core bench at tt on both netlists (commit 5c7852f). The
reduction is `build/reduced/askrx_core.spice`, built by `make reduced-core`.

The reduction moves PWD by at most 0.8 ns and the threshold fraction by at most 0.0007, and the bit errors are the same.

| Netlist | Supply step (V) | bit_errors | pwd_ns | threshold_frac | rise_ns | fall_ns |
|---|---|---|---|---|---|---|
| Magic | -0.05 | 0 | 46.124 | 0.31371 | 102.23 | 109.78 |
| Magic | 0.05 | 0 | 55.878 | 0.34751 | 102.23 | 109.78 |
| reduced | -0.05 | 0 | 46.617 | 0.3144 | 101.39 | 108.15 |
| reduced | 0.05 | 0 | 55.056 | 0.34778 | 101.39 | 108.15 |
