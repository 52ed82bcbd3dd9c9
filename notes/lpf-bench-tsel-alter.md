# Test-path figure taken with TSEL low

The first lpf_ac read {vdd} inside .control to drive TSEL high, which the control language cannot
see. The alter failed with an error in the log, and the deck still printed a test gain of -68 dB,
which was the isolation of the test input with the test pair off. The deck now reads v(vdda) after
the operating point (it has to be in the save list) and alters TSEL to that value.
