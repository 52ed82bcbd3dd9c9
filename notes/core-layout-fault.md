# Layout fault of the core moved the offset out of the bench's range

The layout fault has to move the offset row of the extracted core past 8 mV while every
sample still flips CMP inside the offset bench's ramp (+/-15 mV at the follower gates, about
+/-12.3 mV at the hold nodes). A run that never flips gives no value, which is no catch.
Each candidate below was patched into layout/core.tcl of commit 3304f18 (hold capacitors
in one row) and run once with `signoff sim signoff/alarmsense.toml offset --corner tt`
(30 samples, extracted core).

| Slip in the layout | Offset row at tt | Result |
|---|---|---|
| metal1 strap along one of the four segments of a stage-1 load | no value in 30 of 30 runs | out of the ramp |
| the same with the stage-1 loads split into eight segments (trial, not kept) | no value in 30 of 30 runs | out of the ramp |
| stage-1 dummy wired as a fifth unit of XP1P | no value in 20 of 30 runs | out of the ramp |
| metal1 jumper across one bleed device of PD_I | 0.40 to 8.51 mV | caught by 0.5 mV only |
| metal1 strap along one of the four segments of a stage-2 load | -1.29 to 6.57 mV | not caught |
| metal1 link between the tops of segments 2 and 3 of a stage-2 load | 2.40 to 10.40 mV | caught |

Each resistor-loaded stage gains about 7 (note Preamplifier gain), so a slip in stage 1
that can be drawn with one strap is too large for the ramp, and one in stage 2 has to take
out half a load. The last slip halves the stage-2 load XRMP and shifts the mean by about
6.4 mV, and every sample still flips (decision_mv 3.8 to 9.3 mV). It is the planted fault
tests/faults/core_load_link.patch. On the two-row hold array (commit da3a2a2) the same run
gave 2.36 to 10.32 mV, and the LVS of signoff/core.toml fails on it as well (XRMP drawn
with L = 94.5 against 189).
