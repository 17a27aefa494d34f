# Stock power grid on the sequencer layout

The first run of the sequencer through the stock ORFS flow stopped at the power grid with PDN-0185. The platform's grid is made for a chip. It draws core rings on TopMetal1 and TopMetal2 and straps on both top metals at a 75.6 um pitch, with a 17.5 um core margin to fit the rings. The sequencer is 30 cells (642 um2) after synthesis, so its core was about 46 um wide, too narrow for the straps.

The macro now has a grid of its own (flow/pdn.tcl). Metal1 follows the rows, and Metal4 stripes 1 um wide at a 15 um pitch run to the die edge and carry the VDD and VSS pins. The core margin is 2 um. The top's grid is expected to reach the macro through those stripes, and nothing of the macro sits on the top metals.
