# Current into the held nodes

After `ready` nothing drives the nodes that hold the slicing threshold. Each one keeps its
level as charge, and whatever current reaches it moves that level over a long CW wait. The
table gives the held nodes.

| Node | Block | What it holds |
|---|---|---|
| `in1` | askrx_core | the stage 1 input, with C_B and C_k, and so the stored threshold |
| `in2` | askrx_core | the stage 2 input, behind the coupling capacitor |
| `mid` (`xamp1_mid`, `xamp2_mid`) | askrx_amp | the middle of each stage's pseudo-resistor |
| `rep_hold` | askrx_gbias | the follower's held input, a copy of the replica level on C_f |
| `middle`, `well1`, `well2` | askrx_gbias | the middle and the two wells of the follower's pseudo-resistor |

Bench `held` (benches/held.sp) brings the circuit into its held state without any help. The
core sits on the baseband copy of the detector from the core bench, holds CW through the
release of stage 2, then stage 1 and `ready`, and stays on CW for 20.5 us after `ready`. The
bias and the detector run without a carrier as in bench `drift`, with a second core as their
load, and the follower input is held for 20 us after the settle switch opens. The deck sets no
shunt and forces no held node. At the end of the run the deck writes every node voltage and
the PSP operating-point currents of every transistor, and benches/held.py takes from the
netlist that the run simulated every device with a terminal on a held node. A positive current
charges the node up.

The PSP outputs are not the terminal currents as they stand. A PMOS is reported with the signs
of the equivalent NMOS, a device whose channel runs from its netlist source to its drain is
reported with drain and source swapped, and the kit's build adds a fixed 1e-15 S from drain to
source that the outputs leave out. held.py corrects all three, and tests/test_held.py checks
the result against the source currents of seven biased devices. The kit's MIM and wiring
capacitors are ideal capacitors (cap_cmim has 55 mohm in series), so they carry no current at
a steady voltage, and no rppd resistor touches a held node.

Made by `make held-current` (scripts/held_current.py) at commit d75a1a9 (+ marks
uncommitted changes) on 2026-12-25, which ran `signoff sim signoff/askrx.toml held --corner C --samples 0 --out build/held/C` for C in tt, slow and fast. The core
is its reduced extraction (build/reduced/askrx_core.spice), the bias and the detector are
schematics, and the control inverters are the kit's cell SPICE. No mismatch sample was run.

## tt (1.2 V, 27 C)

| Node | Held voltage (mV) | Total current (fA) | Slope in the run (uV/us) |
|---|---|---|---|
| `in1` | 280.5 | 135.8 | 0.1 |
| `in2` | 217.2 | 770.8 | 5.0 |
| `xamp1_mid` | 909.4 | 15.0 | 11.6 |
| `xamp2_mid` | 765.7 | 24.8 | 6.4 |
| `rep_hold` | 333.0 | -1201.7 | -5.6 |
| `middle` | 67.0 | 310.8 | 451.1 |
| `well1` | 275.9 | 1060.8 | 972.2 |
| `well2` | 275.0 | 1039.8 | 952.2 |

The 3 largest currents into each node, from build/held/tt/spec/held/tt/held_devices.csv, which lists every device:

| Node | Device | Type | Terminals | Current (fA) |
|---|---|---|---|---|
| `in1` | xcore.xm45 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 435.3 |
| `in1` | xcore.xm4 | sg13_lv_nmos w=2u l=1u ng=2 | g | -341.9 |
| `in1` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 42.7 |
| `in2` | xcore.xm145 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 747.4 |
| `in2` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 48.8 |
| `in2` | xcore.xm165 | sg13_lv_nmos w=2u l=1u ng=2 | g | -27.7 |
| `xamp1_mid` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 7.6 |
| `xamp1_mid` | xcore.xm42 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 7.4 |
| `xamp2_mid` | xcore.xm47 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 12.6 |
| `xamp2_mid` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 12.2 |
| `rep_hold` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | d | -1195.2 |
| `rep_hold` | xdet.xgbias.xswitch | sg13_lv_nmos w=0.3u l=0.13u ng=1 | s | -6.1 |
| `rep_hold` | xdet.xgbias.xinb | sg13_lv_nmos w=2u l=2u ng=1 | g | -0.5 |
| `middle` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 155.4 |
| `middle` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 155.4 |
| `well1` | xdet.xgbias.xpra | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 1216.2 |
| `well1` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -155.4 |
| `well2` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 1195.2 |
| `well2` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -155.4 |

## slow (1.1 V, -25 C, res wcs, cap wcs, hbt wcs)

| Node | Held voltage (mV) | Total current (fA) | Slope in the run (uV/us) |
|---|---|---|---|
| `in1` | 360.0 | -16.1 | 0.0 |
| `in2` | 255.4 | 258.0 | 1.6 |
| `xamp1_mid` | 867.0 | 0.8 | -0.3 |
| `xamp2_mid` | 735.4 | 2.7 | 0.2 |
| `rep_hold` | 379.7 | -1246.4 | -5.3 |
| `middle` | 41.6 | 3.1 | 206.4 |
| `well1` | 198.8 | 1223.4 | 997.7 |
| `well2` | 198.0 | 1207.4 | 983.4 |

The 3 largest currents into each node, from build/held/slow/spec/held/slow/held_devices.csv, which lists every device:

| Node | Device | Type | Terminals | Current (fA) |
|---|---|---|---|---|
| `in1` | xcore.xm4 | sg13_lv_nmos w=2u l=1u ng=2 | g | -150.8 |
| `in1` | xcore.xm45 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 129.2 |
| `in1` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 5.1 |
| `in2` | xcore.xm145 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 247.2 |
| `in2` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 6.4 |
| `in2` | xcore.xm165 | sg13_lv_nmos w=2u l=1u ng=2 | g | 3.6 |
| `xamp1_mid` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 0.5 |
| `xamp1_mid` | xcore.xm42 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 0.3 |
| `xamp2_mid` | xcore.xm47 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 1.6 |
| `xamp2_mid` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 1.1 |
| `rep_hold` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | d | -1208.9 |
| `rep_hold` | xdet.xgbias.xinb | sg13_lv_nmos w=2u l=2u ng=1 | g | -36.4 |
| `rep_hold` | xdet.xgbias.xswitch | sg13_lv_nmos w=0.3u l=0.13u ng=1 | s | -1.0 |
| `middle` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 1.6 |
| `middle` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 1.6 |
| `well1` | xdet.xgbias.xpra | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 1224.9 |
| `well1` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -1.6 |
| `well2` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 1208.9 |
| `well2` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -1.6 |

## fast (1.3 V, 85 C, res bcs, cap bcs, hbt bcs)

| Node | Held voltage (mV) | Total current (fA) | Slope in the run (uV/us) |
|---|---|---|---|
| `in1` | 196.8 | 3675.6 | 5.9 |
| `in2` | 165.9 | 7731.9 | 28.5 |
| `xamp1_mid` | 973.8 | 585.4 | 489.2 |
| `xamp2_mid` | 829.3 | 838.1 | 222.8 |
| `rep_hold` | 290.3 | 2530.1 | 13.1 |
| `middle` | 291.1 | 6.6 | 8.3 |
| `well1` | 291.5 | 4.1 | 4.5 |
| `well2` | 290.7 | 10.0 | 11.1 |

The 3 largest currents into each node, from build/held/fast/spec/held/fast/held_devices.csv, which lists every device:

| Node | Device | Type | Terminals | Current (fA) |
|---|---|---|---|---|
| `in1` | xcore.xm56 | sg13_lv_nmos w=0.15u l=0.13u ng=1 | d | 1996.1 |
| `in1` | xcore.xm45 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 1603.2 |
| `in1` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 1107.2 |
| `in2` | xcore.xm138 | sg13_lv_nmos w=0.15u l=0.13u ng=1 | d | 4790.9 |
| `in2` | xcore.xm145 | sg13_lv_pmos w=1u l=0.5u ng=2 | g | 2228.4 |
| `in2` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 1154.9 |
| `xamp1_mid` | xcore.xm170 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 292.8 |
| `xamp1_mid` | xcore.xm42 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 292.7 |
| `xamp2_mid` | xcore.xm47 | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 419.2 |
| `xamp2_mid` | xcore.xm137 | sg13_lv_pmos w=0.15u l=2u ng=1 | s | 418.9 |
| `rep_hold` | xdet.xgbias.xinb | sg13_lv_nmos w=2u l=2u ng=1 | g | 2256.6 |
| `rep_hold` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 313.2 |
| `rep_hold` | xdet.xgbias.xswitch | sg13_lv_nmos w=0.3u l=0.13u ng=1 | s | -39.7 |
| `middle` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | d | 329.7 |
| `middle` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | d | -323.1 |
| `well1` | xdet.xgbias.xpra | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 333.8 |
| `well1` | xdet.xgbias.xprb | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -329.7 |
| `well2` | xdet.xgbias.xprc | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | 323.1 |
| `well2` | xdet.xgbias.xprd | sg13_lv_pmos w=0.15u l=2u ng=1 | g s b | -313.2 |

## Reading the slope

The slope column is the run's own movement of the node over its last 5 us. On a node with a few
hundred femtofarads it follows the total current, and it is a check on the run rather than a
figure of its own. On `in1` at tt, 136 fA on about 0.79 pF (the 31 MIM units and the extraction's wiring) would move the input by +0.2 uV/us, while the run moves it by +0.1 uV/us. The deck sets gmin to 1e-15 S. The operating point at time zero
fails, and after ngspice's fallback to its transient operating point the default gmin of 1e-12
S stays in the devices for the whole run. In a scratch copy of the tt run (commit b50d2db with
uncommitted changes, while the reset switch still had its PMOS half and the follower filter its
dummy, not kept) that leak moved `in1` by -10.6 uV/us, against +0.4 uV/us with gmin at 1e-15 S
or with the operating point skipped, while the total current from the devices stayed at 408 to
411 fA. That is about 8.7 pA drawn from `in1`, twenty times its leakage, which no device in the
table shows. A transient at the default gmin that starts from the fallback therefore moves a
held level for numerical reasons. A second scratch copy, of the slow run with gmin at 1e-18 S,
changed no total by more than 0.3 fA. The inner nodes of the pseudo-resistors hold a few
femtofarads and are still settling 20 us after `ready`, so their currents, and those of the
nodes beside them, belong to that moment and not to a final state.
