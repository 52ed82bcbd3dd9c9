# Passband ripple and stopband after losses

The ladder built from the lossless prototype values gave 0.62 dB of ripple up to 6.5 MHz and only
33.8 dB at 15.3 MHz. A lossy ladder model fitted to the .ac curve showed 2.4 % extra shunt
conductance on the end nodes and 1.5 % series loss in the simulated inductor, from the cells' own
output conductance. The element values were solved again with those losses in place (end nodes
x1.14, inductor node x0.89, bridge x1.17) and all capacitors were then scaled by 0.975 to put fp
at 6.59 MHz. At tt the ripple is 0.39 dB and the attenuation from 15.3 MHz is 34.9 dB.
