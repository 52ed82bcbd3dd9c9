# ============================================================================
# sta.tcl  slow and fast timing of the final database
# ============================================================================

# ---- design and corners ------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)

# RCX extracts one process corner, so both timing corners read the same parasitics.
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# ---- derate ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- reports -----------------------------------------------------------------
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -violators

foreach corner {slow fast} {
    puts "slack setup $corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts "slack hold $corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}
