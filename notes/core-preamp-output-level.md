# Preamplifier output level

The first output stage returned its load resistors to the Schmitt replica node, with unit
sinks taking the tail current. The sinks and the tail did not match over the corners, and
the difference flowed through the 300 kOhm loads, so the outputs sat 30 mV (tt) to 76 mV
(ss_cold) below the replica and the decision moved by up to 1.9 mV. The resistors now meet
at a sense node, and a small common-mode loop steers the sinks until that node equals the
replica midpoint. The residual shift at the Schmitt input is below 0.05 mV input-referred.
