# Drawn core

The whole of askrx_core is drawn by layout/core.py with klayout.db and the kit's PCells (SG13_dev: nmos, pmos, rppd, cmim). The script reads spice/askrx_core.spice and the leaf cells it includes, expands them into one flat list of devices, and draws every transistor as a PCell of exactly its netlist w, l and ng. The MIM unit counts of C_B, C_k, the code groups and the coupling capacitor, and the filter resistor length, come from the same files, so a change there shows up on the next `make layout`. Every wire is drawn by the script, and it stops with a message if the kit, a PCell or a netlist line that it needs is missing, or if its rows and the netlist disagree.

![Drawn core](askrx_core_layout.png)

`make layout` writes build/layout/askrx_core.gds and askrx_mim.gds and redraws the picture above. The core is 104.80 x 102.50 um (10,742 um2).

## Floorplan

The capacitors and resistors sit on top and the transistors below them, in five rows, each inside a ring of its own. The release capacitor sits over the bias rows.

| Block | Size (um) | Contents |
|---|---|---|
| MIM array, centre top | 53.20 x 45.20 | C_B, C_k, the three code groups and the stage 2 coupling units, ringed by dummies |
| Filter resistors, either side of the array | 24.1 x 33.2 each | the two 500 kohm rppd of askrx_hbias, 30 segments of 32 um each |
| headers (P) | 104.0 x 7.0 | both stage headers in common centroid |
| stage_p (P) | 29.2 x 8.5 | the stage PMOS, input pair in common centroid |
| stage_n (N) | 46.1 x 9.5 | the stage NMOS, input pair in common centroid, power-down levels |
| bias_n (N) | 49.8 x 9.4 | C_k select and plate switches, code group switches, header bias and splitter NMOS |
| bias_p (P) | 59.0 x 11.5 | C_k select, header bias, filter capacitors and splitter PMOS |

The row sizes are those of the ring, with the NWell round it for P rows. Tracks may run past a ring to reach a column.

## Transistor rows

Each row is a line of PCells with 0.6 um between active areas. Sources and drains go to the channel on one side of the row and gates to the channel on the other. The fingers of a device are joined by a poly strap with one contact in the middle. A P row sits in one NWell inside an N+ ring on vdd, and an N row inside a P+ ring on vss. The rings are the guard rings round the stage inputs and also the substrate and well ties, so every N+ area outside a well has a substrate tie a few um away.

The stage header and the stage inverter pair are split into two equal halves in spice/askrx_amp.spice (`_a` and `_b`), so that each matched row can be a common centroid. Reading from the left, a matched row is a dummy, stage 1 half A, stage 2 half A, stage 2 half B, stage 1 half B and a dummy. A dummy is one finger of the same length and finger width with every terminal on the ring's rail. LVS drops it as a shorted device. The rest of each stage sits beside its pair, stage 1 on the left and stage 2 mirrored on the right.

| Row | Gates | Devices, left to right |
|---|---|---|
| headers | up | dummy, head_a of stage 1 and 2, head_b of stage 2 and 1, dummy |
| stage_p | down | snh, pr2, pr1 of stage 1, the mp quad with its dummies, the same three of stage 2 mirrored |
| stage_n | up | level1, then foot, clamp, sn2, sn1 of stage 1, the mn quad with its dummies, the same four of stage 2 mirrored, then level2 |
| bias_n | down | C_k select and plate switches (d1n, rn, en), group switches (g1k, g1e, g2k, g2e, g3k, g3e), header bias (foot, nd, nm), splitter |
| bias_p | up | C_k select (d1p), header bias (copy, pd, c1, c2), splitter |

The power-down levels sit at the two ends of stage_n, each beside the output that it holds (`out1` on the left, `out2` on the right), and take `en_b` on a track along the row's gate channel. The C_k select inverter, the two plate switches and the six group switches take the left end of the two bias rows, under stage 1, so `ck_bot`, `env` and the group plates meet on short tracks. The group switches are static while the code holds, and their gates (`group1` to `group3_b`) run straight down to their ports. The splitter takes the right end of the bias rows, with its true path (pass gate and `data` inverter) on the left and the inverted path (two inverters to `data_b`) on the right, mirror images about its middle.

## Routing

Each channel holds horizontal Metal2 tracks, packed from the row outward. A terminal reaches its track on a Metal1 stub. Nets that leave a channel do it on vertical Metal3 columns at 0.6 um pitch, with a Via2 on each track they join, and the MIM exits come down to their columns through a Via3. Every port is a column that runs to the bottom edge, where its label sits on Metal3. The labels are written in the order of the .subckt line.

The stage 1 input `in1` is kept apart from anything that swings. Its track is always the outermost line of a channel, and the line inside it stays empty along its span. No other column comes within 2 um of the `in1` column. Stage 2's input pair takes its gate contacts on the source and drain side of its rows, so `in2` never shares a channel with `in1` across the quad. doc/failure_in1_coupling.md tells why.

The release lines also keep their columns 2 um from those of `env` and the plate nets (`ck_bot` and the group plates), because whatever their edge couples into `env` at the release pulls it down until the diode tops it up again (doc/failure_release_dip.md).

The middle node of the stage 1 reset switch (`amp1.sn`, `xamp1_sn` in the extraction) is kept clear of the release lines `rst1` and `sel_b`. Its column also keeps 2 um from every other column, and its tracks take the line next to the row, so that its stubs beside the `in1` stub of sn1 are short. `sn` only uses source and drain channels, while `rst1` reaches the switch on gate channels and `sel_b` never leaves the bias rows. The one crossing left is the `sn` column over the `rst1` gate track of sn2 and sn1. The extraction gives 0.26 fF between `rst1` and `xamp1_sn`, against 1.2 fF from each of `rst1` and `rst1_b` in the first drawn core, and nothing from `sel` or `sel_b`. doc/threshold_coupling.md gives the effect on the stored threshold, and doc/failure_switch_node_routing.md the layout that came before.

## MIM array

Every capacitor uses the same 4 x 4 um cap_cmim unit on a 6 um pitch. The inner grid is the smallest odd by odd grid that holds C_B, C_k, the groups and the dummies that keep C_B centred on C_k, 5 x 7 for the 25 units on `in1`. C_k takes the centre, and the code groups take point-symmetric pairs round it, nearest first: group 1 above and below C_k, group 2 left and right of it, and group 3 on the four diagonals. Each group's centroid is then on C_k, and at code 3 C_k is the whole 3 x 3 block. C_B takes the rest. The map below has row 0, the bottom of the ring, at the bottom (K is C_k, 1 to 3 the groups, B is C_B, c the coupling units and a dot a dummy).

```
. . . . . . . . .
. . . B B B B B .
. . B 3 1 3 B . .
. . B 2 K 2 B . .
. . B 3 1 3 B . .
. B B B B B . . .
. . . . . . c c c
```

Every unit of the inner grid has a unit on each side, dummies included, so the switched units sit in the same surroundings as the C_B units round them. Every unit of C_k and of the groups has in fact a stage 1 unit on all four sides. The three coupling units sit in the bottom right corner of the dummy ring, and the inner units above them are dummies, as are their point images, so every neighbour of an `in2` plate is on vss. Spare inner units are dummies too, in point-symmetric pairs taken from the rows between the bottom inner row and its image and never beside a switched unit, because the exits of `env` and `in1` leave through the bottom inner row. Here they are the ends of the three middle rows. A full ring of dummies surrounds the inner grid, with both plates on vss.

Top plates are joined on TopMetal1 and bottom plates on Metal5, each net only to its own neighbours. The switched block and the dummies of the coupling corner cut the C_B bottom plates in two pieces, lower left and upper right. The pieces meet diagonally at two point-symmetric corners, next to group 3 at the lower right and at the upper left, where a Metal4 square under the gap joins a Via4 in the margin of each plate.

The bottom plates of C_k and the groups leave on Metal4 under the array. Each net has one line in each column that holds its units, dropped from a Via4 in the bottom margin of each plate, so two nets share a column at 1.2 um apart. Groups 2 and 3 span two columns, and a Metal3 bar below the array, above the top-plate stacks, joins each pair. Every net leaves along the bottom edge on Metal4, from left to right `vss`, `env`, `in1`, `ck1_bot`, `ck_bot`, `ck2_bot`, `ck3_bot`, `out1` and `in2`. The script checks that no exit lies within 2 um of the `in1` exit or within 1 um of another. The top-plate nets cross the dummy ring on TopMetal2, because a 1.64 um TopMetal1 line does not fit between two dummy plates at their 1.64 um space.

| Net | Plate | Exit |
|---|---|---|
| env | C_B bottom | Metal4 from an inner unit |
| in1 | C_B, C_k and group top | TopMetal2, then a via stack to Metal4 |
| ck_bot | C_k bottom | Metal4 from the centre unit |
| ck1_bot | group 1 bottom | one Metal4 line down the centre column |
| ck2_bot, ck3_bot | group 2 and 3 bottom | Metal4 lines joined by a Metal3 bar, out of the column right of centre |
| out1 | coupling bottom | Metal4 |
| in2 | coupling top | TopMetal2, then a via stack to Metal4 |
| vss | dummy ring | Metal4 from the corner unit |

## Filter resistors

Each 960 um rppd of askrx_hbias is a string of equal unbent segments, joined head to head in Metal1, with both ends at the bottom. LVS merges the segments back into one resistor of the netlist length. The segment count is the smallest even one whose length fits beside the MIM array and lies on the 5 nm grid (30 of 32 um). The stage 1 filter (`hb1`) is on the left and the stage 2 filter (`hb2`) on the right, each with its shared end (`plocal`) next to the array. One SalBlock, EXTBlock and pSD shape covers each string.

## Release capacitor

The 1.15 x 1.15 um MIM from `sel_b` to `env` is no array unit. It sits over the bias rows, centred between the `sel_b` and `env` columns at the middle of the `sel_b` column. `env` reaches a Via4 in the margin of its Metal5 bottom plate on a Metal4 strap from its column. `sel_b` comes up its column on Metal4 to a Metal5 island beside the plate, goes up a TopVia1, and crosses to the top plate on TopMetal1 at its 1.64 um minimum width, which covers the PCell's own top-plate metal so that no narrower piece is left.

## Ports

| Port | Metal | Place |
|---|---|---|
| every port of the .subckt line | Metal3 | foot of its column at the bottom edge |
| vss | Metal3 | the column from the MIM ring exit, also tied to every N row ring |
| vdd | Metal3 | its column, tied to every P row ring |

A port that no device used would get a column stub of its own. Every port of the present core has a device.

## Results

Every figure below comes from the extracted core at commit 5c7852f, with the operating-point help of benches/rearm.sp that the commit after it adds. `signoff run -j 2 signoff/askrx_core.toml` ran in full (DRC, LVS, extraction, every row of the core configuration and the planted fault) and ended with SIGNOFF PASS. `make layout-rules`, `make coupling`, `make reduced-check` and `make threshold-coupling` ran on the same GDS.

| Check | Result |
|---|---|
| DRC, kit KLayout decks (main and maximal, no density) | no violation |
| LVS | 73 devices and 18 ports match |
| Extraction, capacitance only | 780 fF of wiring (`askrx_core.wiring_fF`) |
| Our rule check, LU.b and wide-metal space | 0 violations in askrx_core and askrx_mim |
| Wiring capacitance on `in1` (`make coupling`) | 35.0 fF in all, 0.28 fF from stage 2 and the splitter (bound 0.5 fF) |
| Release lines into `xamp1_sn` | 0.06 fF from `rst1`, none from `sel_b` |
| Release lines into `env` | 0.64 fF from `rst1`, 0.36 fF from `sel_b` beside the release capacitor |
| Planted fault ck_in_cb | caught by LVS |

| Row | Limit | Worst on the extraction | Where |
|---|---|---|---|
| core_pwd, 4 mismatch samples a corner | 150 ns | 61.4 ns | fast, sample 2 (12 values from 33.8 to 61.4 ns) |
| core_supply_up and its PWD | 0 errors, 150 ns | 0, 46.9 ns | slow |
| core_supply_down and its PWD | 0 errors, 150 ns | 0, 58.8 ns | fast |
| core_hold at tt, drift down and up, and their PWD | 0 errors, 150 ns | 0, 57.4 ns | drift -3.67 uV/us |
| core_hold at slow, drift down and up, and their PWD | 0 errors, 150 ns | 0, 45.4 ns | drift -3.08 uV/us |
| core_hold at fast, drift up and down, and their PWD | 0 errors, 150 ns | 0, 88.5 ns | drift -7.62 uV/us |
| core_rearm and its PWD | 0 errors, 150 ns | 0, 78.4 ns | fast |
| core_rearm_to_ready | 5.6 us | 5.38 us | every corner |

Most of the wiring capacitance on `in1` lies between the MIM plates (13.8 fF to vss, 9.5 fF to `env` and 7.1 fF to the C_k and group plates). It adds to C_B, C_k and the stage input capacitance alike, so it moves the stored threshold by a few percent of its value and not by a fixed voltage. The 0.29 fF between `in1` and `xamp1_sn` moves the stored threshold by 0.016 of the step at code 0 and by less at the higher codes, because that node rises to vdd once the switch is open (doc/threshold_coupling.md).

## Planted fault

tests/faults/ck_in_cb.patch makes the bottom-plate bridges of the MIM array compare top-plate nets. The C_k unit and the units of the three groups then get Metal5 bridges to their stage 1 neighbours, and their bottom plates join `env`, a slip that DRC and our own rule check both pass. signoff's LVS finds two MIM capacitors of the six and the nets `in1`, `ck_bot` and the group plates unmatched. The fault is the [[fault]] entry of signoff/askrx_core.toml, rebuilt with `make layout`.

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

## Netlist for the carrier benches

signoff/askrx.toml lists askrx_core with its layout, so every bench of the macro that holds the core simulates its extraction, while the stage, header bias and splitter cells stay schematics for the benches that build a chain from them. The macro's benches (decode, wake, active, power, startup and drift) take the extraction reduced as LVS reduces it before comparing: shorted dummies dropped, parallel fingers joined into one device, and each filter resistor string joined into one rppd. `make reduced-core` builds it under build/reduced, and signoff checks that it matches the schematic. Magic's netlist has 94 MOS, 60 resistor segments and 63 MIM units, and the reduced one has 60 MOS, 2 resistors and 28 MIM units. On the core bench at tt the reduction gives the same bit errors as Magic's netlist, PWD within 1.0 ns and the threshold fraction within 0.0007 (doc/reduced_core.md, `make reduced-check`). The macro's own benches were not run on this layout here.
