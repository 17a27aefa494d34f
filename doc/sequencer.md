# Sequencer

The sequencer holds the analog stages in reset while the bias settles after `en` rises, then releases them in order and raises `ready`. It is written in logic/askrx_seq.sv and mapped by Yosys to sg13g2_stdcell. The first cut has 36 cells, of which 8 are flops (sg13g2_dfrbpq_1).

`clk` first passes an sg13g2_and2_1 with `en` on its other input, so in power-down every cell behind it sees a still clock. An sg13g2_lgcp_1 behind the AND gate stops the clock once `ready` is high. The latch-based gate is only placed after the pin gate, because its clock inverters toggle even when it is closed. `en` drives the asynchronous reset of every flop directly.

## Ports

| Pin | Direction | Function |
|---|---|---|
| clk | in | tag clock, 2 MHz nominal |
| en | in | high to operate, low resets every flop at once |
| settle_cycles[3:0] | in | reset window of value + 1 cycles |
| settle | out | high until `ready` |
| rst2 | out | stage 2 reset, high until the end of the window |
| rst1 | out | stage 1 reset, high until `ready` |
| ready | out | high once both stages are released |

With `en` low the outputs are settle = rst2 = rst1 = 1 and ready = 0.

## Timing

Counting the rising `clk` edges seen with `en` high, the synchroniser output rises at edge 2, rst2 falls at edge settle_cycles + 3, and rst1, settle and ready all change at edge settle_cycles + 4. After that the clock is stopped, and the state holds until `en` falls. For the default code of 7 and a 2 MHz clock, `ready` follows `en` by 5.0 to 5.5 us depending on the phase of `en` against `clk`.

Note that when `en` rises while `clk` is high, the pin gate passes a rising edge at the moment the flops leave reset. The first synchroniser flop may or may not take it, which moves the whole sequence by one cycle. Both outcomes are legal and the testbench accepts either. In the cosimulation and in the transistor netlist at tt the edge was taken.

## Build and verification

| Target | Output in build/seq | Contents |
|---|---|---|
| seq-synth | askrx_seq_syn.v, askrx_seq_syn.json, askrx_seq_stat.txt | Yosys netlist on the typical Liberty |
| seq-cosim | askrx_seq.vvp | netlist with the kit's Verilog cell models, compiled for d_cosim |
| seq-spice | askrx_seq.spice | `.subckt askrx_seq clk en sc0 sc1 sc2 sc3 settle rst2 rst1 ready vdd vss` from the kit cell subcircuits, with 2 fF of cparasitic on every internal net |
| seq-bench | seq_tb_rtl.log, seq_tb_netlist.log | benches/seq_tb.sv on the RTL and on the netlist |

scripts/seq_spice.py takes every pin order from the `.subckt` lines of the kit's cell SPICE and stops on a constant left on a pin, an unknown cell or an unconnected pin. The single constant (the synchroniser input) is an sg13g2_tiehi, and the shared output net of settle and rst1 gets its own sg13g2_buf_1.

The testbench starts with unknown flop states and `en` high, then checks every settle_cycles code, `en` dropping at every edge of the window, short `en` pulses after `ready`, `en` rising while `clk` is high, and the absence of gated clock edges in power-down and after `ready`. It prints `failures` and `unknown_outputs`, summed over both views.

benches/askrx_seq_cosim.spice wraps the .vvp in adc and dac bridges (threshold at half supply, 100 ps output edges). In a deck run by signoff the model is named `$ROOT/build/seq/askrx_seq.vvp` (see failure_cosim_vvp_path.md). The timing figures below come from two block decks of the first cut (seqcheck with the cosimulation, seqnetlist with the transistor netlist), which are not kept in the repository. They share one stimulus: `en` low for 3 us with `clk` running, then `en` rising 10 ns after a rising `clk` edge, code 7 from kit tie cells, and each output into an sg13g2_buf_1.

A planted fault checks that the testbench sees a slip in the window. tests/faults/settle_short.patch compares the settle counter one count short, which releases both stages a cycle early at every code but 0. On a copy with the patch, `make seq-bench` gave 836 failures (418 on each view) against 0 on the clean copy.

## Layout flow

`make seq-flow` runs logic/askrx_seq.sv through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis to the filled layout, and then the kit's minimal KLayout DRC deck. Everything is written under build/seq_flow, and make is started there with `-f $FLOW_HOME/Makefile`, so the flow folder is only read. The setup is in flow/:

| File | Contents |
|---|---|
| config.mk | design, slang front end, corners, floorplan, clock tree and routing settings, NUM_CORES = 2 |
| constraint.sdc | clock, drivers and loads, port delays, the bound on `en`, 5% derates |
| pdn.tcl | Metal1 rails and Metal4 stripes, without core rings (failure_seq_pdn.md) |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' 0.48 x 0.42 um grid, layer adjustment 0.3 |

The flow repairs and reports timing with CORNERS = slow fast, taking both Liberty files from the kit under PDK_ROOT. The clock is 2 MHz on `clk`. It passes the pin gate and the run gate, and both stay in the clock network, so the tree is built behind the sg13g2_lgcp_1 and the gate's enable gets a clock-gating check. The code inputs arrive 100 ns (20% of the period) after the clock at the latest and 0.2 ns at the earliest, the outputs must be valid 100 ns before the next edge, every input is driven by an sg13g2_buf_4 and every output carries 10 fF. `en` is asynchronous to `clk`, so it has no clocked check. Instead its paths to the flops' resets and to the pin gate are bounded to 10 ns with `set_max_delay -ignore_clock_latency`, and they have no hold check. The derate is 5% early and late at both corners, and it sits in the SDC so that the flow and our timing script see the same value.

scripts/seq_flow.py reads the results after the flow. The violations are the sum of four counts, and a missing or unreadable report stops the script with an error:

| Count | Source |
|---|---|
| router DRC | the last violation count in the detailed route log, checked against 5_route_drc.rpt |
| antenna | the last check_antennas result in the detailed route log |
| kit DRC deck | markers in 6_drc.lyrdb, without the density and coverage rules |
| open nets | signal nets of 6_final.odb with two or more pins and no wire (scripts/seq_flow_layout.tcl) |

The kit deck's density and coverage rules apply to whole chips after metal fill. On a 50 um macro without fill all 14 of them report the die outline, so they are listed in the log and judged at the top instead. The slacks come from scripts/seq_flow_sta.tcl, one OpenROAD session for each corner, with the kit's Liberty for that corner, the routed 6_final.odb, the flow's OpenRCX parasitics (6_final.spef) and flow/constraint.sdc. The script stops if a driver has no parasitics or no path is constrained.

The bench `seq_flow` runs `make -s seq-flow` and prints `violations`, `setup_slack_ns` and `hold_slack_ns`, the worst over both corners. Three runs gave identical figures.

## Results

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| failures, unknown_outputs | seq_bench | 0, 0 | | |
| violations (router, antenna, kit deck, open nets) | seq_flow (routed layout) | 0 (0, 0, 0, 0) | | |
| setup slack, worst of slow and fast | seq_flow (routed layout) | 9.231 ns | 9.231 ns | 9.681 ns |
| hold slack, worst of slow and fast | seq_flow (routed layout) | 0.134 ns | 0.390 ns | 0.134 ns |
| t_rst2_us | seqcheck (cosim) | 4.491 | 4.491 | 4.491 |
| t_ready_us (= t_rst1_us) | seqcheck (cosim) | 4.991 | 4.991 | 4.991 |
| t_rst2_us | seqnetlist (transistors) | 4.491 | not run | 4.491 |
| t_ready_us | seqnetlist (transistors) | 4.991 | not run | 4.990 |
| i_pd_na, power-down with clk running | seqnetlist | 5.8 | not run | 303 |
| i_run_ua, during the window | seqnetlist | 0.65 | not run | 1.12 |
| i_done_na, after ready | seqnetlist | 70 | not run | 412 |

The seq_flow rows come from `signoff sim signoff/askrx.toml seq_flow` at commit 1d5a15d, which took 71 s, and are from the extracted layout. The slow and fast columns give each corner's own slack, and the tt column holds the figure that signoff judges. The die is 50.27 x 50.27 um (2,527 um2) with 45 cells and 784 um2 of them, fill left out. Synthesis gives 30 cells, and the flow adds nine sg13g2_buf_1 at the ports and in placement, three sg13g2_buf_2 in the clock tree and three sg13g2_dlygate4sd3_1 for hold on the code inputs. The worst setup slack belongs to the 10 ns bound on `en`, and the register and port paths have about 398 ns to spare. The worst hold slack is the counter's own bit 3 loop at the fast corner.

The power-down current at the fast corner was ten times its budget, so the sequencer is now power-gated in the top (failure_seq_leakage.md). The window current (0.65 uA at tt) is also well above the 0.1 uA planned for the sequencer, although it lasts only the settle window.
