# MODE_HI rose a clock after a gain change

In the first cut of the gain state, a down switch lowered GAIN on the edge that took the SAT_S
sample, but MODE_HI rose only on the next edge, through the settle window's flop. With MODE_LO
before the switch, the channel spent one clock in the new gain with MODE_HI low. With
SAT_COUNT 1 the SAT_S flag raised MODE_HI on that same later edge, so it did not help. The
testbench's reference model, which holds MODE_HI high from the change on, found the gap at
each down switch taken with MODE_HI low: 5 failures at each SAT_COUNT
(`python3 tools/logic_bench.py` on a copy with rtl/as_logic.sv of fbc84fb).

Fix: the change itself is a cause of MODE_HI on its own edge, so MODE_HI rises together
with GAIN and falls a settle window and a release dwell later (129 clocks with no other
cause). The up count was also shown to need neither the gain nor the settle window in its
end condition, because it runs only in low gain, after the hold-off and outside a window.
Those terms were dropped, since no mutant of them could fail the testbench.
