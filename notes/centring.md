# Centring the threshold

The threshold is centred by nu_s, the count of 0.5 um load units a side of Amp_S (Amp_I
keeps nu_i = 102). One unit is about 0.2 % of Amp_S's load. The filter loses 2.5 dB at
5 MHz, more than the plan assumed, and the detectors hold the 20 MHz composite lower
than a sine, so the ratio was found by bisection runs of the whole channel (the threshold
bench, schematic).

The first cut gave the figures below.

| nu_s | tt | ss_cold | ff_hot |
|---|---|---|---|
| 480 | -8.72 dB | not run | not run |
| 494 | -8.72 dB | -8.53 dB | -8.91 dB |
| 520 | -9.09 dB | not run | not run |

Each figure is the midpoint of a 0.19 dB bracket. The 480 run came before the common-mode
lead capacitors of as_amp, which lower Amp_S's gain at 5 MHz slightly. Amp_S's gain grows
more slowly than nu_s, since its bandwidth (21 MHz at nu_s = 520) falls as the load
grows.

## Matching sizes

The amplifier mirrors at L=1 and the ladder tails at L=2 (notes on the gain ratio over
mismatch) lower Amp_I's gain at 20 MHz by 0.24 dB and move the filter's gain at the
corners, so the threshold was run again. The table below gives the rising threshold from
`signoff sim signoff/alarmsense.toml threshold --corner CORNER` on the schematic.

| nu_s | Commit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 520 | 9ee9831 | -9.28 dB | -8.91 dB | -9.66 dB |
| 500 | 4aeaf4e | -9.09 dB | -8.53 dB | -9.47 dB |

nu_s = 500 puts the middle of the corners near -9 dB. Over mismatch the ratio's sigma
is 0.30 dB, which is 1.2 dB of C-I at 3 sigma, so the corners' ends keep about 0.5 dB
from the -11 and -7 dB limits.

## Offset loop

The DC offset loop of as_amp (notes/amp-offset-loop.md) loads each output node with its sense
pair's gates, so Amp_S loses 0.03 dB at 5 MHz and Amp_I 0.02 dB at 20 MHz (amp_ac, tt). The
threshold row then read -8.91 dB at tt against -9.09 dB before, one 0.19 dB bracket of the
bisection. The rising threshold was bisected again to 1/16 dB on both designs, with the
controller narrowed to -10 to -8 dB (search_top built with LOW_END=192, HIGH_END=256,
WIDTH=2, rising trials only), on the schematic at tt.

| Design | Threshold row | Bisection to 1/16 dB |
|---|---|---|
| before the loop | -9.09 dB | -9.03 dB |
| with the loop | -8.91 dB | -8.97 dB |

The threshold moved by about 0.06 dB across the edge of a coarse bracket, so nu_s stays 500.
