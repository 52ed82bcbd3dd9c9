# ============================================================================
# hold_buffers.tcl  hold repair past the resizer's buffer cap
# ============================================================================
# The resizer stops hold repair after 20 % of the instance count or 100 buffers,
# whichever is more. The clock uncertainty of constraint.sdc applies to hold as
# well, so nearly every register of as_logic needs about two delay cells, which
# passes 100 with the gain state. The cap is raised for the CTS and global route
# repairs. Every margin and constraint stays as it was.
rename repair_timing_helper stock_repair_timing_helper

proc repair_timing_helper { args } {
    stock_repair_timing_helper -max_buffer_percent 60 {*}$args
}
