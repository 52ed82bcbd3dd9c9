# Centring the threshold

The threshold is centred by nu_s, the count of 0.5 um load units a side of Amp_S (Amp_I
keeps nu_i = 102). One unit is about 0.2 % of Amp_S's load. The filter loses 2.5 dB at
5 MHz, more than the plan assumed, and the detectors hold the 20 MHz composite lower
than a sine, so the ratio was found by bisection runs of the whole channel (the threshold
bench, schematic):

| nu_s | tt | ss_cold | ff_hot |
|---|---|---|---|
| 480 | -8.72 dB | not run | not run |
| 494 | -8.72 dB | -8.53 dB | -8.91 dB |
| 520 | -9.09 dB | not run | not run |

Each figure is the midpoint of a 0.19 dB bracket. The 480 run came before the common-mode
lead capacitors of as_amp, which lower Amp_S's gain at 5 MHz slightly. Amp_S's gain grows
more slowly than nu_s, since its bandwidth (21 MHz at nu_s = 520) falls as the load
grows. nu_s = 520 puts tt at -9.09 dB; the corners moved by about 0.2 dB either way
at nu_s = 494.
