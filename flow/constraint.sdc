# Sequencer constraints, read by the flow and by scripts/seq_flow_sta.tcl
current_design askrx_seq

set clk_period 500.0
set io_max [expr {0.2 * $clk_period}]

# Tag clock
# The clock passes the pin gate (sg13g2_and2_1 with en) and the run gate (sg13g2_lgcp_1)
# before the flops, and both cells stay in the clock network.
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Drivers and loads in the macro
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Code inputs and stage controls
set code_inputs [get_ports {settle_cycles[*] index_range[*]}]
set controls [get_ports {settle rst2 rst1 ready ck_group[*]}]
set_input_delay -clock clk -max $io_max $code_inputs
set_input_delay -clock clk -min 0.2 $code_inputs
set_output_delay -clock clk -max $io_max $controls
set_output_delay -clock clk -min 0.0 $controls

# en is asynchronous to clk and is synchronised inside. Its reset release and its pin gate
# get a delay bound instead of a clocked check, and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# rearm reaches only the first flop of its own synchroniser, which may sample it at any
# phase, so a clocked check would mean nothing. It gets the same bound as en instead of a
# false path, which keeps the pin's path timed and short, and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rearm]
set_false_path -hold -from [get_ports rearm]

# Derates, early and late, on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
