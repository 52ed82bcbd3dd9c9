# Common-mode sense pair headroom

Shrinking the common-mode sense pair to W=2 L=2 to lower its gain raised its Vsg to about
1 V at ss and -40 C. The regular-PMOS tail above it then had no Vsd left, the loop lost
control, and the nominal decision moved to +10.6 mV. The pair went back to W=10 L=2, and the
loop is compensated with a capacitor instead.
