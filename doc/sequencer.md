# Sequencer

The sequencer holds the analog stages in reset while the bias settles after `en` rises, then releases them in order and raises `ready`. A re-arm repeats that window with the bias on, and the sequencer also holds the threshold code that selects the C_k groups. It is written in logic/askrx_seq.sv and mapped by Yosys to sg13g2_stdcell, with 48 cells, of which 12 are flops (sg13g2_dfrbpq_1).

`clk` first passes an sg13g2_and2_1 with `en` on its other input (the pin gate), so in power-down every cell behind it sees a still clock. An sg13g2_lgcp_1 behind the pin gate (the run gate) stops the clock of the window state once `ready` is high. The latch-based gate is only placed after the pin gate, because its clock inverters toggle even when it is closed. `en` drives the asynchronous reset of every flop directly, and in the macro it arrives through the RC described in doc/seq_pulse.md.

## Ports

| Pin | Direction | Function |
|---|---|---|
| clk | in | tag clock, 2 MHz nominal |
| en | in | high to operate, low resets every flop at once |
| rearm | in | high resets the window with the bias on, its release starts a new window |
| settle_cycles[3:0] | in | reset window of value + 1 cycles |
| index_range[1:0] | in | threshold code, taken at the end of the enable synchroniser and at each re-arm |
| settle | out | high until `ready` |
| rst2 | out | stage 2 reset, high until the end of the window |
| rst1 | out | stage 1 reset, high until `ready` |
| ready | out | high once both stages are released |
| ck_group[3:1] | out | C_k groups as a thermometer of the code: group 1 for code 1 and up, group 2 for 2 and up, group 3 for 3 |

With `en` low the outputs are settle = rst2 = rst1 = 1, ready = 0 and ck_group = 000.

## Registers

| Register | Flops | Clock | Function |
|---|---|---|---|
| sync | 2 | run gate | enable synchroniser, high from the second run edge after `en` rises |
| rearm_sync | 2 | pin gate | re-arm synchroniser |
| count | 4 | run gate | settle counter |
| released2 | 1 | run gate | stage 2 released |
| done | 1 | run gate | stage 1 released and `ready` |
| code | 2 | run gate | threshold code |

The window is armed while `sync` is high and the re-arm synchroniser is low. While it is not armed, count, released2 and done are cleared on every run edge.

## Wake timing

Counting the rising `clk` edges seen with `en` high, the synchroniser output rises at edge 2, rst2 falls at edge settle_cycles + 3, and rst1, settle and ready all change at edge settle_cycles + 4. After that the run clock is stopped, and the state holds until `en` falls or a re-arm. For the default code of 7 and a 2 MHz clock, `ready` follows `en` by 5.0 to 5.5 us depending on the phase of `en` against `clk`.

Note that when `en` rises while `clk` is high, the pin gate passes a rising edge at the moment the flops leave reset. The first synchroniser flops may or may not take it, which moves the whole sequence by one cycle. Both outcomes are legal and the testbench accepts either. In the cosimulation and in the transistor netlist at tt the edge was taken.

## Re-arm

`rearm` passes a two-flop synchroniser of its own. It is clocked by the pin gate, ahead of the run gate, so it keeps sampling after the run clock has stopped. Its output opens the run gate and clears the window state on the run edges, so nothing in the window sees `rearm` before the synchroniser. If edge r is the first to sample `rearm` high, `ready` falls and settle, rst2 and rst1 rise at edge r + 2, which is two to three cycles after `rearm` rises. If edge f is the first to sample it low again, the window is armed from edge f + 1, rst2 falls at edge f + settle_cycles + 2, and rst1, settle and ready change one edge later. That is the same window of settle_cycles + 1 cycles and the same release order as at a wake. For code 7 at 2 MHz, `ready` comes 4.5 to 5.0 us after `rearm` falls.

`rearm` should stay high for at least two cycles. A shorter pulse that falls between two rising edges is not seen at all. A pulse that is sampled once, or that leaves the first flop metastable and resolves high, still gives the synchroniser output a whole cycle high, and that one run edge clears the whole window state at once, so a full re-arm follows. No pulse can leave the sequencer part reset. `en` low clears both synchronisers with everything else, so it overrides `rearm`. If `rearm` is still high when `en` rises, the enable synchroniser finishes but the window waits for the release of `rearm`.

## Threshold code

The code register follows `index_range` on the run edge that ends the enable synchroniser and on every run edge while the re-arm synchroniser is high, so it holds the value of the edge on which each window starts. It reads 0 after reset and during the first synchroniser cycle. A change of the pins while the window runs or while `ready` is high does nothing until the next re-arm. For example, with `index_range` at 2 on the edge that ends the synchroniser, ck_group reads 011 until the next re-arm, whatever the pins do meanwhile. The index_range pins are quasi-static, like settle_cycles, and must not change within a setup time of the capturing edge.

## Build and verification

| Target | Output in build/seq | Contents |
|---|---|---|
| seq-synth | askrx_seq_syn.v, askrx_seq_syn.json, askrx_seq_stat.txt | Yosys netlist on the typical Liberty |
| seq-cosim | askrx_seq.vvp | netlist with the kit's Verilog cell models, compiled for d_cosim |
| seq-spice | askrx_seq.spice | `.subckt askrx_seq clk en rearm sc0 sc1 sc2 sc3 ir0 ir1 settle rst2 rst1 ready group1 group2 group3 vdd vss` from the kit cell subcircuits, with 2 fF of cparasitic on every internal net |
| seq-bench | seq_tb_rtl.log, seq_tb_netlist.log | benches/seq_tb.sv on the RTL and on the netlist |

scripts/seq_spice.py takes every pin order from the `.subckt` lines of the kit's cell SPICE and stops on a constant left on a pin, an unknown cell or an unconnected pin. The single constant (the synchroniser input) is an sg13g2_tiehi, and the shared output net of settle and rst1 gets its own sg13g2_buf_1.

benches/seq_tb.sv checks the sequencer against a reference model on every half cycle, one nanosecond after every change of `en`, `rearm` and `index_range`, and on the number of run clock edges in between. The model keeps every state that the sequencer may legally be in. A sample that races its input (`rearm` changing on a clock edge, or `en` rising while `clk` is high) splits a state in two, and each check keeps only the states that match the outputs. A check that matches no state is a failure, so a short pulse may be taken or missed, but a half-taken one fails. The testbench runs these cases:

| Phase | Cases |
|---|---|
| reset | unknown flop states with `en` high, then `en` low; from here on any unknown output counts |
| codes | every settle_cycles code, with `index_range` changed during the enable synchroniser (taken) and during the window (ignored) |
| drop | `en` falling at every edge of the window |
| toggle | short `en` low pulses after `ready` |
| race | `en` rising while `clk` is high |
| hold | `index_range` moved through every value while `ready` is high, then a re-arm that takes it, for every code, so ck_group shows each thermometer value |
| rearm_window | eleven re-arm pulses at every point of the window from the enable synchroniser to `ready`, at codes 0, 5, 10 and 15 |
| rearm_ready | the same pulses after `ready`, 22 re-arms in a row at each of six codes |
| rearm_en | `en` falling while a re-arm is in the synchroniser, `en` rising with `rearm` high, `en` falling during the window after a re-arm, `rearm` moving while `en` is low, and a short `en` low while `rearm` is high |
| powerdown | `rearm` pulsed while `en` is low |

The eleven pulses are 0.3 cycle between two edges (missed), 0.3 cycle across an edge, 5 ns across an edge, 0.3 cycle starting on an edge, one cycle at a random phase and from edge to edge, 1.5 cycles, two cycles at a random phase and from edge to edge, three cycles and six cycles. A pulse that starts or ends on an edge is set before or after the clock's own event at random, so the simulator resolves the race both ways, and both a taken and a missed re-arm occur for each of those pulses that is shorter than two cycles. The testbench also counts rising edges of the pin gate in power-down and the clock edges from a rising `rearm` after `ready` to the fall of `ready`, and fails on any edge in power-down and on more than three edges. It prints `failures` and `unknown_outputs`, summed over both views.

benches/askrx_seq_cosim.spice wraps the .vvp in adc and dac bridges (threshold at half supply, 100 ps output edges). In a deck run by signoff the model is named `$ROOT/build/seq/askrx_seq.vvp` (see failure_cosim_vvp_path.md). The timing figures below come from two block decks of the first cut (seqcheck with the cosimulation, seqnetlist with the transistor netlist), which are not kept in the repository. They share one stimulus: `en` low for 3 us with `clk` running, then `en` rising 10 ns after a rising `clk` edge, code 7 from kit tie cells, and each output into an sg13g2_buf_1.

A planted fault checks that the testbench sees a slip in the window. tests/faults/settle_short.patch compares the settle counter one count short, which releases both stages a cycle early at every code but 0, at a wake and at a re-arm alike. On a copy of the working tree at commit cfcaeca with the re-arm changes, with the patch applied, `make seq-clean seq-synth seq-bench` gave 11,664 failures (5,832 on each view) against 0 on the clean tree.

## Layout flow

`make seq-flow` runs logic/askrx_seq.sv through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis to the filled layout, and then the kit's minimal KLayout DRC deck. Everything is written under build/seq_flow, and make is started there with `-f $FLOW_HOME/Makefile`, so the flow folder is only read. The setup is in flow/:

| File | Contents |
|---|---|
| config.mk | design, slang front end, corners, floorplan, clock tree and routing settings, NUM_CORES = 2 |
| constraint.sdc | clock, drivers and loads, port delays, the bounds on `en` and `rearm`, 5% derates |
| pdn.tcl | Metal1 rails and Metal4 stripes, without core rings (failure_seq_pdn.md) |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' 0.48 x 0.42 um grid, layer adjustment 0.3 |

The flow repairs and reports timing with CORNERS = slow fast, taking both Liberty files from the kit under PDK_ROOT. The clock is 2 MHz on `clk`. It passes the pin gate and the run gate, and both stay in the clock network, so the tree is built behind the sg13g2_lgcp_1 and the gate's enable gets a clock-gating check. The code inputs (settle_cycles and index_range) arrive 100 ns (20% of the period) after the clock at the latest and 0.2 ns at the earliest, the outputs must be valid 100 ns before the next edge, every input is driven by an sg13g2_buf_4 and every output carries 10 fF. `en` and `rearm` are asynchronous to `clk`, so they have no clocked check. Instead their paths are bounded to 10 ns with `set_max_delay -ignore_clock_latency`, and they have no hold check. For `en` these are the paths to the flops' resets and to the pin gate, and for `rearm` the path to the first flop of its synchroniser, which may sample it at any phase. The path from the re-arm synchroniser, clocked ahead of the run gate, into the window state is an ordinary clocked path and is timed for setup and hold. The derate is 5% early and late at both corners, and it sits in the SDC so that the flow and our timing script see the same value.

scripts/seq_flow.py reads the results after the flow. The violations are the sum of four counts, and a missing or unreadable report stops the script with an error:

| Count | Source |
|---|---|
| router DRC | the last violation count in the detailed route log, checked against 5_route_drc.rpt |
| antenna | the last check_antennas result in the detailed route log |
| kit DRC deck | markers in 6_drc.lyrdb, without the density and coverage rules |
| open nets | signal nets of 6_final.odb with two or more pins and no wire (scripts/seq_flow_layout.tcl) |

The kit deck's density and coverage rules apply to whole chips after metal fill. On a 60 um macro without fill all 14 of them report the die outline, so they are listed in the log and judged at the top instead. The slacks come from scripts/seq_flow_sta.tcl, one OpenROAD session for each corner, with the kit's Liberty for that corner, the routed 6_final.odb, the flow's OpenRCX parasitics (6_final.spef) and flow/constraint.sdc. The script stops if a driver has no parasitics or no path is constrained.

The bench `seq_flow` runs `make -s seq-flow` and prints `violations`, `setup_slack_ns` and `hold_slack_ns`, the worst over both corners.

## Results

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| failures, unknown_outputs (RTL, netlist) | seq_bench | 0, 0 (0, 0 and 0, 0) | | |
| violations (router, antenna, kit deck, open nets) | seq_flow (routed layout) | 0 (0, 0, 0, 0) | | |
| setup slack, worst of slow and fast | seq_flow (routed layout) | 9.035 ns | 9.035 ns | 9.594 ns |
| hold slack, worst of slow and fast | seq_flow (routed layout) | 0.146 ns | 0.184 ns | 0.146 ns |
| t_rst2_us | seqcheck (cosim, first cut) | 4.491 | 4.491 | 4.491 |
| t_ready_us (= t_rst1_us) | seqcheck (cosim, first cut) | 4.991 | 4.991 | 4.991 |
| t_rst2_us | seqnetlist (transistors, first cut) | 4.491 | not run | 4.491 |
| t_ready_us | seqnetlist (transistors, first cut) | 4.991 | not run | 4.990 |
| i_pd_na, power-down with clk running | seqnetlist (first cut) | 5.8 | not run | 303 |
| i_run_ua, during the window | seqnetlist (first cut) | 0.65 | not run | 1.12 |
| i_done_na, after ready | seqnetlist (first cut) | 70 | not run | 412 |

The seq_bench row comes from `signoff sim signoff/askrx.toml seq_bench` on the working tree at commit cfcaeca with the re-arm and code register not yet committed, with 47,129 checks on each view. The seq_flow rows come from `signoff sim signoff/askrx.toml seq_flow` on the same tree, which took 71 s, and are from the extracted layout. The slow and fast columns give each corner's own slack, and the tt column holds the figure that signoff judges. The die is 60.19 x 60.19 um with 78 cells and 1,272 um2 of them, fill left out. The flow's own synthesis gives 45 cells, and the rest are port buffers, the clock tree and delay cells that the hold repair adds. The worst setup slack belongs to the 10 ns bounds on `en` and `rearm`, and the register and port paths have about 399 ns to spare. The worst hold slack is from the enable synchroniser into the settle counter at the fast corner, and the path from the re-arm synchroniser into the window state has 0.149 ns there.

The rows marked first cut are from the 36-cell sequencer without re-arm or code register and were not run again. The power-down current at the fast corner was ten times its budget, so the sequencer is now power-gated in the top (failure_seq_leakage.md). The window current (0.65 uA at tt) is also well above the 0.1 uA planned for the sequencer, although it lasts only the settle window. With the re-arm synchroniser on the pin gate, two flops and the pin gate's fanout now toggle for as long as `en` is high, which was not measured.

The behaviour of the whole macro under short `en` low pulses, with the sequencer as cell SPICE on its switched rail, is in doc/seq_pulse.md. With the 0.3 um reset device on the schematic core, every pulse from 3 ns to 1 us at the slow corner and from 2 ns to 1 us at the fast corner was a power-down with a window of 8 cycles, while 1 and 2 ns at slow and 1 ns at fast stopped the bias but left the flops set. With the device at 3 um on the drawn core, 2 ns at slow and 1 ns at fast were power-downs, and 1 ns at slow still fails (failure_seq_short_en_pulse.md). In the macro the sequencer's settle and rst1 outputs are left open, because the top takes stage 1's reset and the settle window from `ready` (doc/design.md, Top).
