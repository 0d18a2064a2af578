# wake_ctrl constraints: 32 MHz system clock, slow and fast corners with a 5% derate
current_design wake_ctrl

set period 31.25
create_clock -name clk -period $period [get_ports clk]
# Jitter moves the capture edge against the launch edge for setup. A hold check compares one edge
# with itself, so it keeps only a small margin, and the skew comes from the propagated clock.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en, rst_n and supply_good are asynchronous and each passes two flops, so no path starts at them.
# The trim pins come from a register on the same clock.
set_false_path -from [get_ports {en rst_n supply_good}]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {trim[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en rst_n supply_good trim[*]}]

# outputs to the filter's drivers and to the chip
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.03 [all_outputs]
