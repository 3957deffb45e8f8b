# ============================================================================
# constraint.sdc               3.2 MHz logic clock of the calibration
# ============================================================================

current_design rs_cal

set period 312.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# The comparator and reset arrive from the analog side a fifth of a period
# after the clock edge, and the switches take the outputs as late.
set_input_delay  [expr 0.2 * $period] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
