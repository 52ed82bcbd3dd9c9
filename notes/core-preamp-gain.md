# Preamplifier gain

Two stages gave 39.5 dB at tt and 36 dB at ff_hot. A resistor-loaded stage has a gain of
gm/I times its output level, and the LVT pairs run in moderate inversion (gm/I near 15 /V)
with the level held near 0.45 V for the next pair, so each such stage is limited to about 7.
A second identical resistor-loaded stage was inserted ahead of the output stage. The gain is
now 62, 65 and 56 dB at tt, ss_cold and ff_hot, with 0.36 to 0.60 MHz of bandwidth.
