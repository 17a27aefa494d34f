# Power-down leakage through long lv NMOS

## What failed

The first bias cell pulled `pbias` to vdd and `nbias` to vss in power-down and left the rest of the core as it was. At ff and 85 C the startup bench read 40.5 nA from the bias and detector with `en` low, which is the whole analog leakage budget. Long sg13_lv NMOS have a lower threshold than short ones, so with their gate at 0 V they leak a few nA per micron of width at that corner. The 8 um mirror device in the beta multiplier, with 1.3 V across it, leaked about 33 nA on its own. The follower's 4 um tail device did the same in the detector.

| Device at ff, 85 C, Vds = 1.3 V, Vgs = 0 | Leakage |
|---|---|
| lv NMOS w=0.5u l=0.13u | 0.85 nA |
| lv NMOS w=0.5u l=0.5u | 7.3 nA |
| lv NMOS w=8u l=4u | 42 nA |
| lv PMOS w=2u l=0.5u | 0.57 nA |
| lv PMOS hold capacitor w=3u l=3u, gate current at 1.3 V | 3.5 nA |

## Fix

Every path that holds a voltage in power-down now ends in a minimum-length device. The bias core is opened at its foot by a short NMOS under the rppd resistor, the start-up injector is short, the follower tail has a short footer, and `gbias` is tied to vss so that it does not float. The startup bench now reads 0.55 nA at tt, 0.09 nA at slow and 5.6 nA at fast. Most of what is left at fast is gate current in the PMOS hold capacitor.
