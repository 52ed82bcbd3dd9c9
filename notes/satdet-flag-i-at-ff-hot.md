# SAT_I stays low at 40 mV and -10 dB at ff_hot

Attempt 1. In the saturation bench at ff_hot, a 40 mV carrier at C-I = -10 dB set SAT_S
(and through it MODE_HI) 0.4 us after the step, but SAT_I never set, while CMP stayed low
because Amp_I limits. At tt and ss_cold both flags set. VSAT is 0.78 of the steered swing
of a replica biased like Amp_I, while Amp_I's real limited level rides on its output
common-mode ripple (notes/amp-limit-common-mode.md), so the two track differently over
corners and at ff_hot the held level of the limited Amp_I is under VSAT.

Not fixed yet. MODE_HI is still forced by SAT_S in this case. The saturation_flags row is
pending at ff_hot. The next attempt is to take VSAT's fraction from a replica that limits
the way Amp_I does, rather than lowering the fraction, since the VSAT margin over the
20 mV carrier's level must stay above 3 dB at every corner.
