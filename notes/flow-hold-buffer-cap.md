# The flow stopped at CTS on the resizer's hold-buffer cap

With the gain state, `signoff sim signoff/alarmsense.toml flow --corner tt` stopped in CTS with
RSZ-0060 "Max buffer count reached", after 101 hold buffers at a 60 x 60 um core and 103 at
70 x 70 um. The resizer caps one hold repair at 20 % of the instance count or 100 buffers,
whichever is more, and as_logic has about 320 instances with its tap cells. The 0.5 ns clock
uncertainty of flow/constraint.sdc applies to hold too, so with the 0.2 ns hold margin each
register-to-register path needs about two delay cells. The logic before the gain state
already took 93 of them for 51 flops, and 65 flops need about 120. A larger core does not
help, because the cap follows the instance count.

Fix: flow/hold_buffers.tcl, run by the flow's PRE_CTS_TCL and PRE_GLOBAL_ROUTE_TCL hooks,
passes -max_buffer_percent 60 to both repairs. The hold margin, the uncertainty and the
derate are unchanged. The core was enlarged to 70 x 70 um in a 90 x 90 um die. The run of
b36d7d3 with this configuration inserted 121 hold buffers and routed with no violation, and
the worst slack with the 5 % derate was 0.212 ns (hold, fast corner).
