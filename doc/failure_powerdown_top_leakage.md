# Power-down current of the top at the fast corner

The first top put the sequencer behind an NMOS footer (W = 2 um, L = 0.5 um) and kept two sg13g2_dlygate4sd3_1 cells, OR and AND isolation gates and an output buffer on the always-on rail. The power bench gave 121 nA at the fast corner (ff, 1.3 V, 85 C) against the 100 nA limit. An operating point of each kit cell alone at that corner showed about 14 nA for each delay cell, 6 nA for sg13g2_buf_1 and sg13g2_and2_1, 2.5 nA for sg13g2_or2_1, 1.4 to 4.6 nA for sg13g2_inv_1, and 28 nA through the footered sequencer. The long footer leaks more than a short one, because a long sg13_lv device has a lower threshold.

The sequencer now sits behind a PMOS header of minimum length (W = 2 um, L = 0.13 um), and a header lets the cut-off domain float low. The flops' reset is `en` through a 200 kohm and 100 fF RC, so it is still low while the switched rail comes up after `en` rises, and the delay cells are gone. The isolation gates are NOR2 and NAND2 cells followed by inverters, which also give the complements, and `en_a` and `en_b` come from two inverters. The power bench then gave 61.2 nA at the fast corner, on the schematic, in `signoff sim` and again in the CI run of commit 98054c6.
