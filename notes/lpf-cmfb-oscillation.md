# Ladder CMFB oscillation

The first ladder swung its node common modes between 0.5 and 1.5 V at about 1 MHz in transient,
although its operating point and .ac response looked normal. Every ladder capacitor was floating,
so a node's common mode saw only device parasitics, and the CMFB loops of the two or three cells
on one node add. stab_lpf showed crossovers of 140 to 290 MHz, above the 70 MHz pole of the load
mirror. The sense devices were cut to W=0.42 L=1, the loads to W = units, and each node got 1 pF
from either side to ground. The crossovers are now 8 to 31 MHz with at least 60 deg of margin.
