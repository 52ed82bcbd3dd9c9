# Common-mode loop oscillation

With one mismatch seed, CMP toggled about 2000 times during the offset ramp, and the nominal
run rang at start-up. The common-mode loop of the output stage crossed unity at 32 MHz with
13 degrees of margin, because the gate of the sense pair behind 300 kOhm added a pole inside
the loop. The output capacitors now return to the sense node, and 2 pF from the sense node
to ground sets a dominant pole on the common mode alone. The margin is 76 to 78 degrees at
every corner, and every offset run shows exactly two CMP edges.
