# Follower gain lost to body effect

The first cut gave 14.5 dB for Amp_I against 17 dB by hand. The follower sources followed their gates
with a gain of only 0.81 (amp_ac diagnostic at 5 MHz), because the input devices sit in the common
p-substrate and the held current fixes Vgs including the body term. Amp_S and Amp_I share the same
input stage, so their gain ratio is unaffected. The load string was lengthened to restore the
absolute gain. A deep n-well under the input devices with the body tied to the source would remove
the term if the absolute gain must hold tighter over corners.
