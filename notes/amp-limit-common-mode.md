# Limited level raised by common-mode ripple

In limiting the output common mode swung by up to 0.3 V at twice the interferer frequency, so one
output reached 560 mV above its mean although the steered swing is 415 mV (amp_tran, 300 mV input).
When one side limits, its follower drain collapses to the source node and recharges on the next half
cycle; that charge passes through the follower into the other side and is copied four times into
the output mirrors. The common-mode loop was made faster (small mirror devices, no degeneration), the
mirror gates were shortened to L=0.25 and the local bias gates decoupled, which brought the level to
511 mV at tt and 527 mV at ss_cold. The remaining excess is open; a faster common-mode path at the outputs is the next step.

The mirrors were later lengthened to L=1 (W=2.5 and 10) because their ratio set most of each
amplifier's gain spread over mismatch. The limited level rose to 558 mV at tt, 563 mV at ss_cold and
549 mV at ff_hot (amp_tran, schematic); vsat_margin stayed at 3.43 dB at ss_cold (satdet).
