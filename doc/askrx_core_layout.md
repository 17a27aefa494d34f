# Drawn core

The core is drawn by layout/core.py with klayout.db and the kit's PCells (SG13_dev: nmos, pmos, cmim, ptap1, ntap1). So far it holds the phase splitter and the MIM array. The two amplifier stages are being resized and are not drawn yet. Every wire is drawn by the script itself, and every device and unit count comes from the netlists in spice/, so a change there shows up in the layout on the next `make layout`.

![Drawn core](askrx_core_layout.png)

`make layout` writes one GDS per cell under build/layout/ and redraws the picture above. `make layout-rules` runs our own rule check (below) on the three files. The script runs under `$PYTHON_EXE` with `KLAYOUT_PATH` set to the kit's libs.tech/klayout, and stops with a message if the kit, a PCell or a netlist line it needs is missing.

| Cell | Size (um) | Contents |
|---|---|---|
| askrx_splitter | 15.75 x 8.07 | the 18 transistors of spice/askrx_splitter.spice, rails and ties |
| askrx_mim | 53.20 x 45.20 | C_B, C_k and the stage 2 coupling units, ringed by dummies |
| askrx_core | 53.20 x 57.27 | the two cells above, placed but not yet wired |

The sizes are those printed by `make layout`.

## Phase splitter

The splitter is one row of PMOS over one row of NMOS, with a column for each gate net. Every device is a PCell of exactly the netlist's w, l and ng. The P and N gates of a column meet in Metal1 across the channel between the rows. Sources and drains run away from the channel, to the rail or to Metal2 tracks between the row and its rail. A net that has to cross from one row to the other, or reach a gate, does it on a single Metal3 line, which for a gate net sits over that gate's column.

The true path (pass gate, then the `data` inverter) is on the left and the inverted path (two inverters to `data_b`) is on the right. Their columns are mirror images about the middle of the cell, so both outputs see the same device geometry and the same distance from `b`. The pass gate column is the one exception to the shared gates, since its NMOS gate is tied to vdd and its PMOS gate to vss. Each of those contacts steps sideways by 0.5 um and goes to its rail on Metal3.

A 0.5 um substrate tie runs the length of the vss rail and a 1 um NWell tie (the width NBL.a asks of ntap1) the length of the vdd rail, so every NMOS lies within about 2 um of a tie.

| Port | Metal | Place |
|---|---|---|
| in, hold, ready | Metal1 | gate strap of their column, mid-channel |
| data, data_b | Metal3 | vertical line at the left and right edge |
| vdd, vss | Metal1 | top and bottom rail |

## MIM array

Every capacitor of the core uses the same 4 x 4 um cap_cmim unit on a 6 um pitch. `mim_units()` in core.py reads the counts from spice/askrx_core.spice (C_B is `cb_units` units, C_k one unit and the coupling capacitor two), and follows an `.include` to a `.param` file if the count moves there. The inner grid is the smallest odd by odd grid that holds them, 5 x 7 for 30 C_B units. C_k sits in the centre. The coupling units take the right end of the bottom row and their point images are dummies, so the C_B centroid lands exactly on C_k. A full ring of dummies surrounds the inner grid, with both plates on vss.

Top plates are joined on TopMetal1 and bottom plates on Metal5, each net only to its own neighbours. Every net leaves along the bottom edge on Metal4. The bottom plates get there through a Via4 in the plate margin, clear of the MIM. The two top-plate nets (`in1` and `in2`) cannot pass the dummy ring on TopMetal1, because a 1.64 um line does not fit between two dummy plates with 1.64 um space on each side. They cross it on TopMetal2 instead and come down through a via stack below the ring. From left to right the exits are `env`, `in1`, `ck_bot`, `out1` and `in2`, 6 um or more apart, so `out1` and `in2` never run beside `in1`.

| Port | Metal | Net in askrx_core |
|---|---|---|
| env | Metal4 | C_B bottom plates |
| in1 | Metal4 | C_B and C_k top plates, stage 1 input |
| ck_bot | Metal4 | C_k bottom plate |
| out1 | Metal4 | coupling bottom plates, stage 1 output |
| in2 | Metal4 | coupling top plates, stage 2 input |
| vss | Metal5 | dummy ring |

## Core floorplan

The MIM array sits on top with its exits along its bottom edge, and a 4 um channel under it leaves room for the Metal4 exits to turn. The stage row goes under the array: stage 1 below the `in1` and `ck_bot` exits, stage 2 below `out1` and `in2`, and the splitter at the right-hand end. Once their sizes are fixed, the stages will be placed side by side, with NMOS and PMOS fingers interdigitated in common-centroid rows and a guard ring round each stage input. The C_k select switches belong in the same row, next to stage 1.

## Our rule check

scripts/layout_rules.py measures two kit rules on a GDS and exits with 1 on any violation and with 2 if the GDS, its top cell or the kit's layer file cannot be read. It takes the layer numbers from the kit's sg13g2.lyp and follows the DRC deck's own derivations of N+ and of a substrate tie (ihp-sg13g2.drc, common derivations). An N+ area outside an NWell is Activ not under pSD or nSD.block, outside NWell and PWell.block. A substrate tie is Activ under pSD in the same region.

| Rule | Space | Beside a line wider than | Parallel run over |
|---|---|---|---|
| M1.e | 0.22 um | 0.3 um | 1 um |
| M2.e to M5.e | 0.24 um | 0.39 um | 1 um |
| M1.f to M5.f | 0.6 um | 10 um | 10 um |
| TM2.bR | 5 um | 5 um | 50 um |

For LU.b we report every part of an N+ area that lies more than 20 um from a tie, not only whole areas that are out of reach, which is what the kit's deck flags. The distance is a true one, measured with a 128-sided polygon inside the 20 um circle, so the check errs by at most 6 nm on the safe side. Each violation is printed with the cell that draws it and its place in the top cell's um, for example:

```
M1.e    top at (0.600, 1.000) um: space 0.200 um < 0.22 um beside a Metal1 line wider than 0.3 um, run 2.000 um
LU.b    sub at (2.500, 3.500) um: N+ area 1.000 x 1.000 um farther than 20 um from a substrate tie
```

tests/test_layout_rules.py builds small layouts with one violation of each rule and width class, clean ones at the limits, and files that cannot be read. `make layout-rules` finds no violation in the three drawn cells.

## What is not done yet

The kit's DRC deck and LVS are signoff's checks and run on these cells once signoff/askrx_core.toml lists them with their layout. The stages, the C_k select switches and the wiring of the core are not drawn, so the core row in signoff/pending stays open.
