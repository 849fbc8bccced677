# CLOCK
# clk is p1 of the clock generator at 32 MHz.
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [get_ports {up dn code[*] cal cal_done}]
# Bit 4 of each trim code gates 32 unit varactors (about 80 fF) in the quantizer, so every trim bit is given that load with its wire.
set_load 0.1 [get_ports {trimh[*] triml[*]}]
set_max_fanout 10 [current_design]
set_max_transition 1.5 [current_design]

# COMPARATOR INPUTS
# The delays count from p1 at the clock generator, which is the clk port itself, so they are not moved to
# the tree's mean arrival. The SR latches hold decision v[n] by 22.6 ns after the p1 edge of cycle n, and
# the next decision moves them no earlier than 17 ns after an edge.
set_input_delay -clock clk -max 22.6 [get_ports {qh ql}]
set_input_delay -clock clk -min 17.0 [get_ports {qh ql}]

# DAC CODE AND BITSTREAM
# The DAC's code latch is transparent in phase 1 only, so up and dn must settle within 12 ns of the p1 edge.
# code is the same two registers and is given the same budget. They change only after the edge, when the
# latch closed in the cycle before.
set_output_delay -clock clk -max [expr {31.25 - 12.0}] [get_ports {up dn code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {up dn code[*]}]

# TRIM AND CALIBRATION
# The trim switches and the adder take these within one phase of the p1 edge.
set_output_delay -clock clk -max [expr {31.25 - 14.0}] [get_ports {trimh[*] triml[*] cal cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {trimh[*] triml[*] cal cal_done}]

# RESET
# rst_n is released with no synchronizer and at any point of the cycle. In the first clock after release
# only slot moves (from 0 to 1), so a release that meets a p1 edge shifts the calibration by one clock and
# does no harm. The input delay only ties the port to clk. The bound keeps the reset net short, and removal
# is not checked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
