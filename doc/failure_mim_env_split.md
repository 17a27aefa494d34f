# C_B plates in two pieces after the code groups were placed

The first layout with the code groups round C_k failed LVS. signoff's match (`signoff extract signoff/askrx_core.toml askrx_core` on the working tree of commit cfcaeca) found seven MIM capacitors in the layout against six in the schematic, counting parallel ones as one, and a bottom-plate net of C_B units with nothing else on it.

## Cause

The MIM array joins bottom plates on Metal5 bridges between side neighbours of the same net. The 3 x 3 block of C_k and the groups fills the middle of the 5 x 7 inner grid, and the dummies above the coupling units and their point images take the bottom right and top left corners of it. The C_B units then form two pieces that touch no side of each other: row 1 with column 2 at the lower left, and row 5 with column 6 at the upper right. Only the lower piece had the `env` exit, so the upper one floated.

## Fix

The two pieces meet diagonally at two corners, point images of each other about C_k. layout/core.py now finds the pieces of C_B and joins them at such corners with a Metal4 square under the gap, from a Via4 in the margin of one plate to a Via4 in the margin of the other. It stops with a message if some piece is still apart. LVS then matched, and the coupling into `in1` from stage 2 and the splitter stayed at about 0.27 fF.
