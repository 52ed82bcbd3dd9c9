# Mismatch samples of the channel

The figures below are from the schematic, made by `make mismatch SEED=7 SAMPLES=2` at commit 35e0ac1.
Each sample is one ngspice run of the whole channel with its own mismatch draw, and the
nominal run of each set is not counted.

## 1. Threshold

The threshold bench gave the figures below over its samples (dB of C-I). The limit of
-11 to -7 dB holds the rising threshold; the falling one is the release after MODE_HI.

| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |
|---|---|---|---|---|---|---|---|
| threshold at tt | rise_db | 2 of 2 | -8.62 | 0.13 | -9.02 | -8.23 | yes |
| threshold at tt | fall_db | 2 of 2 | -6.84 | 0.27 | -7.64 | -6.05 | no limit |

## 2. Decisions at low carrier levels

Each step-bench sample steps C-I through -3, -15 and -3 dB. The table counts the samples
whose decisions were right (lo_ok for MODE_LO at -3 dB, hi_ok for MODE_HI at -15 dB).

| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |
|---|---|---|---|---|---|
| step at tt, 5 mV carrier | 2 | 2 | 2 | 2 | 0 |
| step at ff_hot, 5 mV carrier | 2 | 2 | 2 | 2 | 0 |
| step at tt, 2.5 mV carrier | 2 | 2 | 2 | 2 | 0 |

## 3. Failures

No sample failed or decided wrongly.
