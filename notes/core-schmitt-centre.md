# Schmitt trigger centre and replica current

With regular PMOS in the six-transistor Schmitt trigger, the centre of its window sat 60 to
75 mV above the midpoint of its input-stage replica, and the replica drew only 18 nA at ss and
-40 C, because the two thresholds add up to more than 1.62 V. The PMOS were changed to
pfet_01v8_lvt, the stack was resized (NMOS W=1 L=1, PMOS W=0.5 L=2) and the feedback devices
were made long. The centre now lies within 7 mV of the replica and the replica draws 0.26 uA
at ss_cold.
