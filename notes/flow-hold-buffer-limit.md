# Flow: hold repair stopped at its buffer limit

**Seen.** With the gain state added to as_logic, the stock flow stopped in CTS with
RSZ-0060 (max buffer count reached) after 101 hold buffers, where the logic before it took 93.
Every direct flop-to-flop path of the synchronisers and output registers needs several buffers
at the fast corner to clear the 0.5 ns clock uncertainty plus the flow's hold margin. A margin
of 0.1 ns still hit the limit, at a worst hold slack of 0.083 ns. A margin of 0.05 ns got past
CTS with 94 buffers, but detailed placement then failed in the 60 by 60 um core.

**Fix.** HOLD_SLACK_MARGIN in flow/config.mk falls from 0.2 to 0.05 ns, the extra slack that
repair aims for beyond zero, and the core grows to 80 by 80 um in a 100 by 100 um die. The
flow then routes with no violation and a worst slack of 0.050 ns, at 66 % utilisation
(`signoff sim signoff/alarmsense.toml flow --corner tt`). The clock uncertainty, the 5 % derate
of tools/flow.py and the flow_slack row's bound of zero are unchanged, so the hold margin left
is thinner than before (0.19 ns).
