# Carrier compression at ss_cold

With 30 uA a side in the input cell, the 20 MHz interferer of 112 mV compressed the 5 MHz carrier
by 0.199 dB at ss_cold, on the limit of 0.2 dB. The signal current of 13 uA peak swung each input
device by 43 % of its bias. The tails were raised to 40 uA a side and the degeneration to 6.1 kOhm,
which keeps Gm near 100 uS. lpf_tran now gives 0.064 dB at tt and 0.091 dB at ss_cold.
