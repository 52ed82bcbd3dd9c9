# Comparator hysteresis too wide

With a W=4 L=1 low-threshold input pair at 5 uA the pair ran near 0.3 V overdrive, its gm was low,
and the 2.5 uA taken from the mirror diode moved the trip point by about 50 mV. The pair is now W=16
with four fingers, near weak inversion, and the switched current about 1.2 uA (W=1 L=2), which gives
18 to 28 mV over the corners in satdet.sp. A short glitch of the flag at the rising trip point was
seen in the slow-sine test, so the hysteresis row reads the last crossing of each direction.
