# Mismatch samples of the channel

The figures below are from the schematic, made by `make mismatch SEED=7` at commit 6505532 (working tree then differing from it only in notes/gain-ratio-matching.md and doc/design_review.rst).
Each sample is one ngspice run of the whole channel with its own mismatch draw, and the
nominal run of each set is not counted.

## 1. Threshold

The threshold bench gave the figures below over its samples (dB of C-I). The limit of
-11 to -7 dB holds the rising threshold; the falling one is the release after MODE_HI.

| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |
|---|---|---|---|---|---|---|---|
| threshold at tt | rise_db | 10 of 10 | -9.08 | 0.21 | -9.69 | -8.46 | yes |
| threshold at tt | fall_db | 10 of 10 | -7.20 | 0.21 | -7.82 | -6.58 | no limit |

## 2. Decisions at low carrier levels

Each step-bench sample steps C-I through -3, -15 and -3 dB. The table counts the samples
whose decisions were right (lo_ok for MODE_LO at -3 dB, hi_ok for MODE_HI at -15 dB).

| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |
|---|---|---|---|---|---|
| step at tt, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at ff_hot, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at tt, 2.5 mV carrier | 10 | 2 | 10 | 2 | 0 |

## 3. Failures

The samples below failed or decided wrongly.

| Set | Sample | Failure |
|---|---|---|
| step_2p5mv_tt | tt_carrier_0.0025_sample_70001 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70003 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70004 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70005 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70006 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70008 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70009 | wrong decision: lo_ok |
| step_2p5mv_tt | tt_carrier_0.0025_sample_70010 | wrong decision: lo_ok |
