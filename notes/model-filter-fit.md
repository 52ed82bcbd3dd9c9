# Model filter fitted off the carrier's gain

The first fit of the filter's poles and zeros was Levy's linearised least squares on the .ac
response inside the channel, reweighted by the last denominator. It put the gain at 5 MHz at
-2.19 dB against -2.49 dB and the gain at 20 MHz at -38.5 dB against -43.4 dB, with errors up to
18 dB near the 17.6 MHz notch. The linear form weights each point by its own magnitude, so the
stopband counted for little, and 0.3 dB at the carrier is 0.4 dB of C-I. The fit is now refined
by least squares on the logarithm of the response (magnitude and phase) from 1.4 to 40 MHz, and
its gain is then scaled to pass exactly through the 5 MHz point. At tt both 5 and 20 MHz now
match the circuit within 0.01 dB. The worst remaining error is 0.57 dB at 1.4 MHz, where the input
coupling's high-pass acts and the model has none.
