current_design bagwin_seq

set period 100.0
set io_budget [expr {0.2 * $period}]
set async_budget 10.0

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
# post_cts.tcl sets the flag and sources this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYNCHRONOUS PORTS
set_input_delay -max $io_budget -clock clk [get_ports {hot[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {hot[*]}]
set_output_delay -max $io_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS PORTS
# rst_n and pu keep no phase to clk, so their zero input delay only names a launch
# clock and a path bound sets their budget. Their hold and removal checks go, because
# each register they release is a synchroniser stage or loads a zero on the next edges.
set_input_delay 0.0 -clock clk [get_ports {rst_n pu}]
set_max_delay $async_budget -ignore_clock_latency -from [get_ports {rst_n pu}]
set_false_path -hold -from [get_ports {rst_n pu}]

# pu gates ana_* directly, and the output delay counts against a path delay, so the
# bound adds it back to leave the same budget inside.
set_max_delay [expr {$async_budget + $io_budget}] -ignore_clock_latency \
    -from [get_ports pu] -to [get_ports {ana_pu ana_boost ana_sample ana_compete}]
