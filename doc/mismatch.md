# Mismatch samples of the channel

The figures below are from the schematic with the extracted core. Each sample is one
ngspice run with its own mismatch draw, and the nominal run of each set is not counted.

## 1. Sets

The sets were made by the commands below.

| Set | Samples | Command | Commit |
|---|---|---|---|
| threshold at tt | 10 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |
| step at tt, 5 mV carrier | 20 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |
| step at ff_hot, 5 mV carrier | 20 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |
| step at tt, 2.5 mV carrier | 10 | `make mismatch SEED=7` | 6505532 (working tree then differing from it only in notes/gain-ratio-matching.md and doc/design_review.rst) |
| idle flag at tt | 10 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |
| idle flag at ss_cold | 10 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |
| step at tt, 20 mV carrier | 6 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| saturation at tt | 6 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| idle at tt | 6 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| power at tt | 4 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| rejection at tt | 10 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| stability at tt | 10 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| startup at tt | 10 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| amp_ac at tt | 10 | `make mismatch SEED=7 SETS='rows_rejection_tt rows_stability_tt rows_startup_tt rows_amp_ac_tt rows_satdet_tt rows_step_tt rows_saturation_tt rows_idle_tt rows_power_tt'` | 9849344 |
| satdet at tt | 10 | `make mismatch SEED=7 SETS='threshold_tt step_5mv_tt step_5mv_ff_hot idle_tt idle_ss_cold rows_satdet_tt'` | 20de81d |

## 2. Threshold

The threshold bench gave the figures below over its samples (dB of C-I). The limit of
-11 to -7 dB holds the rising threshold; the falling one is the release after MODE_HI.

| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |
|---|---|---|---|---|---|---|---|
| threshold at tt | rise_db | 10 of 10 | -9.00 | 0.18 | -9.55 | -8.45 | yes |
| threshold at tt | fall_db | 10 of 10 | -7.20 | 0.19 | -7.76 | -6.64 | no limit |

## 3. Decisions at low carrier levels

Each step-bench sample steps C-I through -3, -15 and -3 dB. The table counts the samples
whose decisions were right (lo_ok for MODE_LO at -3 dB, hi_ok for MODE_HI at -15 dB).

| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |
|---|---|---|---|---|---|
| step at tt, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at ff_hot, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at tt, 2.5 mV carrier | 10 | 2 | 10 | 2 | 0 |

## 4. Idle flag

Each idle-bench sample runs no signal, a 0.1 mV carrier, a lone 30 mV interferer and a
100 mV carrier, and must hold MODE_HI high with no edge after the first 10 us of each.
Still moving counts the samples with a MODE_HI edge in the last 10 us of a stretch, and
settled late those that miss the row only by an edge before that. The last edge is the
latest over every sample and stretch, in us after the stretch starts (0 with none). The first
stretch starts with the supply ramp, so MODE_HI's rise with the supply is an edge in it.

| Set | Samples | Met | Still moving | Settled late | Last edge (us) | Runs failed |
|---|---|---|---|---|---|---|
| idle flag at tt | 10 | 10 | 0 | 0 | 0.05 | 0 |
| idle flag at ss_cold | 10 | 10 | 0 | 0 | 0.05 | 0 |

## 5. Every other row at tt

The benches of the other rows gave the figures below over their samples. Met counts the
samples whose figure meets the row's limit.

| Row | Figure | Limit | Samples | Mean | Sigma | Least | Greatest | Met |
|---|---|---|---|---|---|---|---|---|
| settling | step.settle_us | at most 20 | 6 of 6 | 2.701 | 0.0837 | 2.651 | 2.851 | 6 of 6 |
| function_typ | step.correct | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| function | step.correct | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| saturation_flags | saturation.flags_ok | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| saturation_quiet | saturation.quiet_ok | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| idle | idle.idle_ok | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| power | power.total_mw | at most 2.5 | 4 of 4 | 1.678 | 0.0548 | 1.605 | 1.737 | 4 of 4 |
| rejection | rejection.rejection_db | at least 30 | 10 of 10 | 43.81 | 0.761 | 42.88 | 45.45 | 10 of 10 |
| stability | stability.pm_min_deg | at least 45 | 10 of 10 | 53.41 | 1.84 | 51.37 | 56.8 | 10 of 10 |
| startup | startup.time_us | at most 10 | 10 of 10 | 0 | 0 | 0 | 0 | 10 of 10 |
| test_path | amp_ac.test_path_error_db | at least -0.5, at most 0.5 | 10 of 10 | 0.01561 | 0.103 | -0.1483 | 0.1284 | 10 of 10 |
| hys_step | amp_ac.amp_i_hys_step_db | at least 1.2, at most 1.5 | 10 of 10 | 1.401 | 0.0158 | 1.384 | 1.432 | 10 of 10 |
| vsat_margin | satdet.vsat_margin_db | at least 3 | 10 of 10 | 3.902 | 0.102 | 3.717 | 4.069 | 10 of 10 |
| sat_hysteresis | satdet.sat_hys_mv | at least 10 | 10 of 10 | 23.24 | 0.985 | 21.88 | 24.64 | 10 of 10 |

## 6. Failures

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
