# Sequencer leakage at the fast corner

The synthesised sequencer (36 cells, 8 flops) draws 5.8 nA from its supply at tt when powered down with `clk` running, but 303 nA at the fast corner (ff, 1.3 V, 85 C). The budget is 30 nA and the whole macro's limit is 100 nA. A run with `clk` held still gave 302 nA, so nearly all of it is static leakage and the pin gate does its job. Splitting the supply per instance showed about 19.5 nA for every sg13g2_dfrbpq_1, 17 nA for the sg13g2_lgcp_1, and 1 to 10 nA for each gate. A single kit flop therefore leaks more than half of the budget on its own, and the plan of ten flops within 30 nA cannot hold with sg13_lv standard cells.

The sequencer is now power-gated in the top (spice/askrx_top.spice). A PMOS header cuts its supply while `en` is low, the outputs pass isolation gates on the always-on rail (settle, rst2 and rst1 are ORed with en_b, ready is ANDed with en_a), and the flops' reset is held while the switched rail comes up. failure_powerdown_top_leakage.md gives the figures of the whole macro.
