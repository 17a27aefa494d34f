# Drawn core

The whole of askrx_core is drawn by layout/core.py with klayout.db and the kit's PCells (SG13_dev: nmos, pmos, rppd, cmim). The script reads spice/askrx_core.spice and the leaf cells it includes, expands them into one flat list of devices, and draws every transistor as a PCell of exactly its netlist w, l and ng. The MIM unit counts and the filter resistor length come from the same files, so a change there shows up on the next `make layout`. Every wire is drawn by the script, and it stops with a message if the kit, a PCell or a netlist line that it needs is missing, or if its rows and the netlist disagree.

![Drawn core](askrx_core_layout.png)

`make layout` writes build/layout/askrx_core.gds and askrx_mim.gds and redraws the picture above. The core is 104.80 x 103.44 um (10,841 um2).

## Floorplan

The capacitors and resistors sit on top and the transistors below them, in five rows, each inside a ring of its own.

| Block | Size (um) | Contents |
|---|---|---|
| MIM array, centre top | 53.20 x 45.20 | C_B, C_k and the stage 2 coupling units, ringed by dummies |
| Filter resistors, either side of the array | 24.1 x 33.2 each | the two 500 kohm rppd of askrx_hbias, 30 segments of 32 um each |
| headers (P) | 104.0 x 7.0 | both stage headers in common centroid |
| stage_p (P) | 34.9 x 9.6 | the stage PMOS, input pair in common centroid |
| stage_n (N) | 46.0 x 9.5 | the stage NMOS, input pair in common centroid |
| bias_n (N) | 43.2 x 7.5 | C_k select, header bias and splitter NMOS |
| bias_p (P) | 63.6 x 13.2 | C_k select, header bias, filter capacitors and splitter PMOS |

The row sizes are those of the ring, with the NWell round it for P rows. Tracks may run past a ring to reach a column.

## Transistor rows

Each row is a line of PCells with 0.6 um between active areas. Sources and drains go to the channel on one side of the row and gates to the channel on the other. The fingers of a device are joined by a poly strap with one contact in the middle. A P row sits in one NWell inside an N+ ring on vdd, and an N row inside a P+ ring on vss. The rings are the guard rings round the stage inputs and also the substrate and well ties, so every N+ area outside a well has a substrate tie a few um away.

The stage header and the stage inverter pair are split into two equal halves in spice/askrx_amp.spice (`_a` and `_b`), so that each matched row can be a common centroid. Reading from the left, a matched row is a dummy, stage 1 half A, stage 2 half A, stage 2 half B, stage 1 half B and a dummy. A dummy is one finger of the same length and finger width with every terminal on the ring's rail. LVS drops it as a shorted device. The rest of each stage sits beside its pair, stage 1 on the left and stage 2 mirrored on the right.

| Row | Gates | Devices, left to right |
|---|---|---|
| headers | up | dummy, head_a of stage 1 and 2, head_b of stage 2 and 1, dummy |
| stage_p | down | snh, pr2, pr1 of stage 1, the mp quad with its dummies, the same three of stage 2 mirrored |
| stage_n | up | foot, clamp, sn2, sn1 of stage 1, the mn quad with its dummies, the same four of stage 2 mirrored |
| bias_n | down | C_k select (d1n, d2n, rn, en), header bias (foot, nd, nm), splitter |
| bias_p | up | C_k select (d1p, d2p, rp, ep), header bias (copy, pd, c1, c2), splitter |

The C_k select inverters and switches take the left end of the two bias rows, under stage 1. The splitter takes the right end, with its true path (pass gate and `data` inverter) on the left and the inverted path (two inverters to `data_b`) on the right, mirror images about its middle.

## Routing

Each channel holds horizontal Metal2 tracks, packed from the row outward. A terminal reaches its track on a Metal1 stub. Nets that leave a channel do it on vertical Metal3 columns at 0.6 um pitch, with a Via2 on each track they join, and the MIM exits come down to their columns through a Via3. Every port is a column that runs to the bottom edge, where its label sits on Metal3. The labels are written in the order of the .subckt line. `ready_b` and `en_b` have no device in the core and get a stub of their own.

The stage 1 input `in1` is kept apart from anything that swings. Its track is always the outermost line of a channel, and the line inside it stays empty along its span. No other column comes within 2 um of the `in1` column. Stage 2's input pair takes its gate contacts on the source and drain side of its rows, so `in2` never shares a channel with `in1` across the quad. doc/failure_in1_coupling.md tells why.

## MIM array

Every capacitor uses the same 4 x 4 um cap_cmim unit on a 6 um pitch. The inner grid is the smallest odd by odd grid that holds C_B, C_k and the dummies that keep C_B centred on C_k, 5 x 7 for 24 C_B units. C_k takes the centre. The three coupling units sit in the bottom right corner of the dummy ring, and the inner units above them are dummies, as are their point images, so every neighbour of an `in2` plate is on vss. Spare inner units are dummies too, in point-symmetric pairs taken from the rows between the bottom inner row and its image, because the exits of `env` and `in1` leave through the bottom inner row. A full ring of dummies surrounds the inner grid, with both plates on vss.

Top plates are joined on TopMetal1 and bottom plates on Metal5, each net only to its own neighbours. Every net leaves along the bottom edge on Metal4, from left to right `vss`, `env`, `in1`, `ck_bot`, `out1` and `in2`. The top-plate nets cross the dummy ring on TopMetal2, because a 1.64 um TopMetal1 line does not fit between two dummy plates at their 1.64 um space.

| Net | Plate | Exit |
|---|---|---|
| env | C_B bottom | Metal4 from an inner unit |
| in1 | C_B and C_k top | TopMetal2, then a via stack to Metal4 |
| ck_bot | C_k bottom | Metal4 from the centre unit |
| out1 | coupling bottom | Metal4 |
| in2 | coupling top | TopMetal2, then a via stack to Metal4 |
| vss | dummy ring | Metal4 from the corner unit |

## Filter resistors

Each 960 um rppd of askrx_hbias is a string of equal unbent segments, joined head to head in Metal1, with both ends at the bottom. LVS merges the segments back into one resistor of the netlist length. The segment count is the smallest even one whose length fits beside the MIM array and lies on the 5 nm grid (30 of 32 um). The stage 1 filter (`hb1`) is on the left and the stage 2 filter (`hb2`) on the right, each with its shared end (`plocal`) next to the array. One SalBlock, EXTBlock and pSD shape covers each string.

## Ports

| Port | Metal | Place |
|---|---|---|
| every port of the .subckt line | Metal3 | foot of its column at the bottom edge |
| vss | Metal3 | the column from the MIM ring exit, also tied to every N row ring |
| vdd | Metal3 | its column, tied to every P row ring |

## Results

Every figure below comes from the extracted core. `signoff run signoff/askrx_core.toml` ran in full (DRC, LVS, extraction, the core rows and the planted fault) and ended with SIGNOFF PASS. `make layout-rules` and `make coupling` ran on the same GDS.

| Check | Result |
|---|---|
| DRC, kit KLayout decks (main and maximal, no density) | no violation |
| LVS | 71 devices and 15 ports match |
| Extraction, capacitance only | 752 fF of wiring (`askrx_core.wiring_fF`) |
| Our rule check, LU.b and wide-metal space | 0 violations in askrx_core and askrx_mim |
| Wiring capacitance on `in1` (`make coupling`) | 41.1 fF in all, 0.29 fF from stage 2 and the splitter (bound 0.5 fF) |
| Planted fault ck_in_cb | caught by LVS |

| Row | Limit | Worst on the extraction | Where |
|---|---|---|---|
| core_pwd, 4 mismatch samples a corner | 150 ns | 63.5 ns | fast, sample 4 (12 values from 44.9 to 63.5 ns) |
| core_supply_up and its PWD | 0 errors, 150 ns | 0, 58.1 ns | slow |
| core_supply_down and its PWD | 0 errors, 150 ns | 0, 58.5 ns | fast |
| core_hold and its PWD | 0 errors, 150 ns | 0, 87.5 ns | fast, word ending 200 us after the wait |

Most of the wiring capacitance on `in1` lies between the MIM plates (20.5 fF to `env` and 14 fF to vss). It adds to C_B and to the stage input capacitance alike, so it moves the stored threshold by a few percent of its value and not by a fixed voltage.

## Planted fault

tests/faults/ck_in_cb.patch makes the bottom-plate bridges of the MIM array compare top-plate nets. The C_k unit then gets Metal5 bridges to its four C_B neighbours, and its bottom plate joins `env`, a slip that DRC and our own rule check both pass. signoff's LVS finds one MIM capacitor too few and the nets `in1` and `ck_bot` unmatched. The fault is the [[fault]] entry of signoff/askrx_core.toml, rebuilt with `make layout`.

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

tests/test_layout_rules.py builds small layouts with one violation of each rule and width class, clean ones at the limits, and files that cannot be read. `make test` builds the layout and runs `make layout-rules` and `make coupling` on it, so a GDS that cannot be built fails there.

## The macro on the extracted core

signoff/askrx.toml lists askrx_core with its layout, so every bench that holds the core runs its extraction, while the stage, header bias and splitter cells stay schematics for the benches that build a chain from them. Two of those benches were run here, and each run's cells.spice holds the core as extracted by Magic.

| Run | Figure | Value | Limit |
|---|---|---|---|
| `signoff sim signoff/askrx.toml power --corner fast` | i_pd_na | 65.0 nA | 100 nA |
| `signoff sim signoff/askrx.toml active --corner tt` | i_active_ua | 4.73 uA | 8 uA |
| the same | window_cycles, order_ok | 8, 1 | 8, 1 |

Decode, wake, the other corners of power and active, and the whole of signoff/askrx.toml were not run on the extracted core.

## Netlist for the carrier benches

The macro's benches (decode, wake, active, power, startup and drift) simulate the core from this extraction, reduced as LVS reduces it before comparing: shorted dummies dropped, parallel fingers joined into one device, and each filter resistor string joined into one rppd. `make reduced-core` builds it under build/reduced, and signoff checks that it matches the schematic. On the core bench at tt it gives the same bit errors as Magic's full netlist, PWD within 1.0 ns and the threshold fraction within 0.0012 (doc/reduced_core.md, `make reduced-check`). The full netlist's 94 MOS, 60 resistor segments and 63 MIM units made a carrier run about twice as long. The reduced one has 60 MOS, 2 resistors and 33 MIM units, and one decode run at tt on it took 540 s of CPU time in `signoff sim` beside four other simulations.
