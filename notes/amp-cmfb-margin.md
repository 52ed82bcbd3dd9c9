# Amp_S common-mode loop had 38 degrees

The first stability bench of as_amp inferred the margin from the ring after a
common-mode current step and reported 59 degrees. With the loop opened between the
load midpoint and the CMFB sense gate (as_amp_core) and Tian's probe, Amp_S had
38 degrees at tt and Amp_I 53 degrees. The long load string of Amp_S puts a pole at
its midpoint from the string's own capacitance.

Fix: a MIM capacitor across each half of the string, 0.1 pF at nu = 480 and scaled
with nu, bypasses that pole. Both loops now have at least 52.8 degrees at tt, ss_cold
and ff_hot (bench/stab_amp.sp). Amp_S's bandwidth fell from 44 to 23 MHz at nu = 494,
which only adds rejection at 20 MHz.
