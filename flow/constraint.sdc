# ============================================================================
# constraint.sdc  as_logic timing at 10 MHz
# ============================================================================
current_design as_logic

# ---- clock -------------------------------------------------------------------
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# ---- inputs and outputs ------------------------------------------------------
# Every data input is asynchronous to the clock and enters a two-flop synchroniser.
# A fifth of the period on each side still times those first stages, and RST_N's
# recovery at the reset synchroniser.
set io_delay [expr {$clock_period * 0.2}]
set_input_delay  $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]
