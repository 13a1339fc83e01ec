# CLOCK
# clk is clks from the clock driver, 200 MHz.
create_clock -name clk -period 5.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# clks leaves the clock driver through a 4/8 um inverter. Each q carries a
# tap latch input and about 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {din rst_n}]
set_load 0.014 [all_outputs]

# INPUTS
# din changes on the falling edge of the clk pin, and rst_n is released
# while clk is low. clks trails the pin by 0.2 ns (fast) to 0.37 ns (slow),
# so relative to clks both change 2.1 to 2.3 ns after the rising edge. A
# 0.1 ns source edge and rounding give 2.0 ns earliest and 2.5 ns latest.
set_input_delay -clock clk -max 2.5 [get_ports {din rst_n}]
set_input_delay -clock clk -min 2.0 [get_ports {din rst_n}]

# OUTPUTS
# The tap latches open on the falling edge of the clk pin, 2.5 ns after its
# rising edge and so at least 2.1 ns after clks rises at slow. q must be
# settled by then: 5.0 - 2.9 = 2.1 ns.
set_output_delay -clock clk -max 2.9 [all_outputs]

# The latches close on clkl_b, which falls 0.15 ns or more before clks
# rises. That lead is taken as zero, and only the 40 ps latch hold budget
# is kept, so q must not change until 40 ps after clks rises.
set_output_delay -clock clk -min -0.04 [all_outputs]
