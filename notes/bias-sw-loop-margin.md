# Phase margin of the Vgs/R loop

With 0.2 pF on the high-impedance drain of the sensing device, the Vgs/R loop crossed unity
at 10.6 MHz with 21 degrees of margin at tt, because the LVT diode and the VBN_SW node with
its consumers' gate load add poles near 10 MHz. The capacitor was raised to 2 pF, which puts
the crossover near 3.2 MHz with 64 to 69 degrees at every corner (stab_core.sp). Start-up
remains below 1 us after the supply ramp.
