# VSAT replica did not match the detectors

as_satdet's replica follower was a W=8 L=1.5 device with its own bleed and hold
capacitor, copied from an early as_pd. as_pd had since moved to W=12 L=2 followers and
an eight-device bleed, so VSAT no longer tracked the detector levels it is compared with.

Fix: the replica is an as_pd instance, with one follower driven and the other held
off at VPDB. VSAT rose by about 0.7 dB, to 4.3 dB over the 250 mV level with HOLD_I at
C-I = -15 dB 9 mV under it, so the fraction of the steered swing was cut from 0.84 to
0.78 (bench/satdet.sp at tt).
