# Amp_I compression against a tail-steering limit

A plain degenerated pair that limits by steering its tail cannot hold 0.1 dB at the threshold while
limiting near 1.6 times the threshold level. The threshold output is then 65 % of full steering, and
the pair's own term (at least 2nUt, about 55 mV at -40 C) is half of the 114 mV input that reaches
the limit, which gives 0.8 dB of compression by hand analysis. Each input device is therefore a super
source follower: a local loop holds its current, so the degeneration current follows the input until
the feedback device runs dry and the output limits hard. Measured compression at 75 mV is 0.07 dB at
tt and -0.11 dB at ss_cold (amp_tran).
