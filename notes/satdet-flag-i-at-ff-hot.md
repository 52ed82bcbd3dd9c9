# SAT_I stays low at 40 mV and -10 dB at ff_hot

Attempt 1. In the saturation bench at ff_hot, a 40 mV carrier at C-I = -10 dB set SAT_S
(and through it MODE_HI) 0.4 us after the step, but SAT_I never set, while CMP stayed low
because Amp_I limits. At tt and ss_cold both flags set. VSAT is 0.78 of the steered swing
of a replica biased like Amp_I, while Amp_I's real limited level rides on its output
common-mode ripple (notes/amp-limit-common-mode.md), so the two track differently over
corners and at ff_hot the held level of the limited Amp_I is under VSAT.

Not fixed by this attempt. MODE_HI was still forced by SAT_S in this case. Lowering VSAT's
fraction was ruled out, since the VSAT margin over the 20 mV carrier's level must stay above
3 dB at every corner and was 3.43 dB at ss_cold. Attempt 2 (notes/satdet-flag-i-limit-replica.md)
copied Amp_I's steering path and failed. Attempt 3 (notes/satdet-flag-i-limit-tracking.md)
changed the shift current.
