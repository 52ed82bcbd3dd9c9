# alarmsense corners and crossings

Written by tools/corners.py (make corners) on 2026-12-22 from commit 42f5c66, read again from its logs.
Each bench ran once at every corner of signoff/crossings.toml with `signoff sim --samples 0`,
so the rows judged over mismatch show their nominal figure here. The figures are from the
netlists that signoff sim names in its last line for each bench (below each table).

## 1. Corners

The corners are below.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | res typical, cap typical |
| ss_cold | ss | 1.62 V | -40 C | res high, cap high |
| ff_hot | ff | 1.98 V | 85 C | res low, cap low |
| ss_cold_rclow | ss | 1.62 V | -40 C | res low, cap low |
| ff_hot_lowv | ff | 1.62 V | 85 C | res high, cap high |
| tt_rchigh | tt | 1.8 V | 27 C | res high, cap high |
| tt_rclow | tt | 1.8 V | 27 C | res low, cap low |
| tt_cold_rclow | tt | 1.8 V | -40 C | res low, cap low |

## 2. Figures

The benches below were not run here.

- sensitivity: a stretch row, and its figure is the carrier floor of the idle flag
- power: the power row holds at the typical corner alone, where CI runs it

The figures of step at carrier=0.005 are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lo_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hi_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| settle_us | 2.051 | 2.1509 | 1.751 | 1.5511 | 2.8511 | 2.4511 | 1.6513 | 1.5509 |
| sat_s_seen | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sat_i_seen | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The figures of step at carrier=0.02 are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| correct | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lo_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| hi_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| settle_us | 2.7513 | 3.1513 | 2.351 | 2.051 | 3.5512 | 3.3513 | 2.2509 | 2.1513 |
| sat_s_seen | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sat_i_seen | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp, as_satdet, sky130_fd_sc_hd__buf_2, as_gm_in and 1 more; runs in build/corners/step/spec

The figures of threshold are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| rise_db | -9.0938 | -8.7188 | -9.2812 | -9.2812 | -8.3438 | -8.7188 | -9.2812 | -8.7188 |
| fall_db | -7.2188 | -6.8438 | -7.5938 | -7.5938 | -6.4688 | -6.8438 | -7.5938 | -6.8438 |
| hysteresis_db | 1.875 | 1.875 | 1.6875 | 1.6875 | 1.875 | 1.875 | 1.6875 | 1.875 |

Netlists: Not a sign-off. Schematic of as_bias, as_gm, as_gm_in, as_amp, as_satdet and 1 more; runs in build/corners/threshold/spec

The figures of saturation are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| quiet_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| flags_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_low_at_40mv | 0 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp, as_satdet, sky130_fd_sc_hd__buf_2, as_gm_in and 1 more; runs in build/corners/saturation/spec

The figures of idle are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| edges_1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| high_1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| edges_2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| high_2 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| edges_3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| high_3 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| edges_4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| high_4 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| idle_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp, as_satdet, sky130_fd_sc_hd__buf_2, as_gm_in and 1 more; runs in build/corners/idle/spec

The figures of rejection are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| rejection_db | 43.674 | 40.139 | 43.966 | 41.403 | 39.203 | 40.166 | 42.513 | 34.761 |
| loss_5m_db | 2.4895 | 2.5295 | 2.4596 | 2.1496 | 3.193 | 2.7467 | 2.2623 | 2.6274 |
| path_gain_5m_db | 26.784 | 26.77 | 26.725 | 27.079 | 25.902 | 26.515 | 26.93 | 26.621 |

Netlists: Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, as_bias, as_amp, as_satdet, as_gm_in and 1 more; runs in build/corners/rejection/spec

The figures of offset are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| t_up | 9.6544e-05 | 9.7051e-05 | 9.6742e-05 | 9.6565e-05 | 9.7708e-05 | 9.6745e-05 | 9.643e-05 | 9.6145e-05 |
| t_dn | 0.00024674 | 0.00024674 | 0.00024654 | 0.00024634 | 0.00024734 | 0.00024694 | 0.00024654 | 0.00024629 |
| g_up | 0.00030889 | 0.00041025 | 0.00034849 | 0.00031307 | 0.00054166 | 0.00034895 | 0.00028598 | 0.00022895 |
| g_dn | -0.00034778 | -0.00034836 | -0.00030748 | -0.0002683 | -0.00046784 | -0.00038798 | -0.00030794 | -0.00025852 |
| h_lo | 0.31535 | 0.30733 | 0.32237 | 0.31537 | 0.30231 | 0.31187 | 0.32002 | 0.31785 |
| h_hi | 0.3399 | 0.33201 | 0.34679 | 0.3401 | 0.32662 | 0.33638 | 0.3446 | 0.3426 |
| r_lo | -0.015 | -0.015 | -0.015 | -0.015 | -0.015 | -0.015 | -0.015 | -0.015 |
| r_hi | 0.015 | 0.015 | 0.015 | 0.015 | 0.015 | 0.015 | 0.015 | 0.015 |
| d_up | 0.00020755 | 0.0002953 | 0.00023687 | 0.00023236 | 0.00035845 | 0.00022809 | 0.00019966 | 0.00016416 |
| d_dn | -0.00023936 | -0.00024426 | -0.00020361 | -0.0001954 | -0.00029852 | -0.00025996 | -0.00021768 | -0.00018843 |
| decision_mv | -0.015912 | 0.025462 | 0.016695 | 0.01846 | 0.029912 | -0.015949 | -0.0089988 | -0.012199 |
| window_mv | 0.53732 | 0.62424 | 0.53408 | 0.4794 | 0.81805 | 0.60222 | 0.48666 | 0.40214 |
| follower_gain | 0.81825 | 0.82288 | 0.81419 | 0.82461 | 0.81035 | 0.81721 | 0.81941 | 0.82497 |
| hold_diff_mv | -0.015906 | 0.025518 | 0.016629 | 0.018482 | 0.029966 | -0.015938 | -0.0090129 | -0.012136 |
| cmp_edges | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |

Netlists: Not a sign-off. Schematic of as_bias, sky130_fd_sc_hd__buf_2; runs in build/corners/offset/spec

The figures of stability are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| pm_lpf_deg | 63.903 | 72.391 | 58.503 | 66.147 | 64.946 | 66.374 | 61.413 | 61.265 |
| pm_amp_deg | 53.49 | 54.699 | 54.108 | 56.424 | 57.948 | 54.299 | 52.72 | 51.782 |
| pm_core_deg | 65.728 | 69.198 | 64.151 | 68.734 | 68.108 | 67.468 | 63.922 | 62.842 |
| pm_min_deg | 53.49 | 54.699 | 54.108 | 56.424 | 57.948 | 54.299 | 52.72 | 51.782 |

Netlists: Not a sign-off. Schematic of as_bias, as_gm, as_gm_in, as_amp; runs in build/corners/stability/spec

The figures of startup are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| time_us | 0 | 0.19765 | 0 | 0.0056669 | 0 | 0 | 0 | 0 |
| fast_us | -0.12814 | 0.19765 | -0.15688 | 0.0056669 | -0.14332 | -0.11195 | -0.12877 | -0.040764 |
| slow_us | -117.04 | -44.726 | -138.65 | -42.534 | -145.11 | -115.59 | -118.95 | -99.309 |
| i_gm_ua | 5.0179 | 3.0857 | 7.3927 | 4.2908 | 4.6452 | 4.3405 | 6.0301 | 5.0014 |
| i_sw_ua | 5.0015 | 4.483 | 5.5464 | 6.0928 | 3.8789 | 4.3446 | 5.9552 | 6.1474 |
| vbin_v | 1.0249 | 1.0147 | 1.0484 | 1.0444 | 0.9689 | 1.0093 | 1.0462 | 1.0463 |
| vpdb_v | 0.87842 | 0.94785 | 0.81853 | 0.96733 | 0.77985 | 0.86869 | 0.89099 | 0.95416 |

Netlists: Not a sign-off. Schematic of as_bias; runs in build/corners/startup/spec

The figures of amp_ac are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| gs5 | 29.353 | 29.383 | 29.261 | 29.298 | 29.186 | 29.349 | 29.266 | 29.32 |
| gs20 | 26.835 | 26.13 | 27.414 | 27.579 | 25.706 | 26.023 | 27.501 | 27.632 |
| gi5 | 17.002 | 17.155 | 16.807 | 16.895 | 16.963 | 17.1 | 16.845 | 16.883 |
| gi20 | 16.832 | 16.981 | 16.63 | 16.796 | 16.669 | 16.891 | 16.712 | 16.797 |
| gs2 | 29.493 | 29.623 | 29.312 | 29.318 | 29.454 | 29.599 | 29.299 | 29.343 |
| gi2 | 16.959 | 17.128 | 16.736 | 16.797 | 16.952 | 17.079 | 16.761 | 16.791 |
| fs | 2.1626e+07 | 1.8024e+07 | 2.6362e+07 | 2.7792e+07 | 1.7195e+07 | 1.774e+07 | 2.7227e+07 | 2.8098e+07 |
| fi | 8.7411e+07 | 8.6712e+07 | 8.6646e+07 | 1.0928e+08 | 6.7356e+07 | 7.9282e+07 | 9.7512e+07 | 1.1619e+08 |
| fls | 2.5546e+05 | 2.1308e+05 | 3.1483e+05 | 3.5533e+05 | 1.8799e+05 | 2.0071e+05 | 3.3538e+05 | 3.4491e+05 |
| fli | 2.6313e+05 | 2.2052e+05 | 3.2333e+05 | 3.6526e+05 | 1.9452e+05 | 2.077e+05 | 3.4465e+05 | 3.5376e+05 |
| gih20 | 18.224 | 18.397 | 17.978 | 18.176 | 18.018 | 18.297 | 18.083 | 18.219 |
| git20 | 16.843 | 16.992 | 16.643 | 16.81 | 16.678 | 16.901 | 16.726 | 16.811 |
| amp_s_gain_db | 29.353 | 29.383 | 29.261 | 29.298 | 29.186 | 29.349 | 29.266 | 29.32 |
| amp_i_gain_db | 16.832 | 16.981 | 16.63 | 16.796 | 16.669 | 16.891 | 16.712 | 16.797 |
| amp_s_gain_20m_db | 26.835 | 26.13 | 27.414 | 27.579 | 25.706 | 26.023 | 27.501 | 27.632 |
| amp_i_gain_5m_db | 17.002 | 17.155 | 16.807 | 16.895 | 16.963 | 17.1 | 16.845 | 16.883 |
| amp_i_hys_step_db | 1.3917 | 1.4155 | 1.3476 | 1.3799 | 1.349 | 1.4058 | 1.3711 | 1.4221 |
| amp_i_test_gain_db | 16.843 | 16.992 | 16.643 | 16.81 | 16.678 | 16.901 | 16.726 | 16.811 |
| test_path_error_db | 0.0114 | 0.01065 | 0.01255 | 0.01427 | 0.0093 | 0.00991 | 0.01345 | 0.0139 |
| amp_s_bw_mhz | 21.626 | 18.024 | 26.362 | 27.792 | 17.195 | 17.74 | 27.227 | 28.098 |
| amp_i_bw_mhz | 87.411 | 86.712 | 86.646 | 109.28 | 67.356 | 79.281 | 97.512 | 116.19 |
| amp_s_hp_khz | 255.46 | 213.08 | 314.83 | 355.33 | 187.99 | 200.71 | 335.38 | 344.91 |
| amp_i_hp_khz | 263.13 | 220.52 | 323.33 | 365.25 | 194.52 | 207.7 | 344.65 | 353.76 |
| r_hys_ohm | 41.194 | 46.284 | 41.91 | 46.653 | 54.993 | 41.046 | 41.396 | 30.366 |
| r_tsel_ohm | 158.02 | 157.75 | 159.43 | 157.85 | 189.85 | 157.99 | 158.07 | 124.22 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp; runs in build/corners/amp_ac/spec

The figures of satdet are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| hs_min | 1.8 | 1.62 | 1.98 | 1.62 | 1.62 | 1.8 | 1.8 | 1.8 |
| hi_min | 1.8 | 1.62 | 1.98 | 1.62 | 1.62 | 1.8 | 1.8 | 1.8 |
| hs_hold | 0.72326 | 0.72647 | 0.71673 | 0.704 | 0.70119 | 0.74078 | 0.71352 | 0.73137 |
| hi_hold | 0.61529 | 0.6216 | 0.59872 | 0.60577 | 0.59117 | 0.63206 | 0.61183 | 0.62127 |
| vsat_avg | 0.57662 | 0.57226 | 0.56592 | 0.57511 | 0.53471 | 0.57805 | 0.58158 | 0.59252 |
| ha | 0.46343 | 0.467 | 0.46166 | 0.46609 | 0.45512 | 0.46793 | 0.46477 | 0.46951 |
| hb | 0.54295 | 0.54826 | 0.53952 | 0.547 | 0.53325 | 0.54763 | 0.54413 | 0.55046 |
| hc | 0.65844 | 0.66565 | 0.65317 | 0.66406 | 0.64713 | 0.66329 | 0.65946 | 0.66757 |
| ivpdb | 1.5683e-07 | 1.84e-07 | 1.425e-07 | 2.524e-07 | 1.118e-07 | 1.3793e-07 | 1.8559e-07 | 2.2443e-07 |
| vmin_avg | 0.32776 | 0.32215 | 0.33368 | 0.32304 | 0.32542 | 0.33149 | 0.32993 | 0.32671 |
| rest_avg | 0.32211 | 0.31653 | 0.32831 | 0.31735 | 0.3205 | 0.32588 | 0.3242 | 0.32073 |
| idle_max | 3.4978e-07 | 7.2196e-09 | 7.4392e-05 | 6.8147e-09 | 4.3247e-05 | 3.4967e-07 | 3.4966e-07 | 6.8479e-09 |
| ls_max | 3.4763e-07 | 3.7188e-09 | 7.4391e-05 | 2.5833e-09 | 1.6245 | 3.4913e-07 | 3.4713e-07 | 3.3921e-09 |
| li_max | 3.4719e-07 | 2.9303e-09 | 7.4391e-05 | 2.4457e-09 | 4.3804e-05 | 3.4768e-07 | 3.4694e-07 | 3.3005e-09 |
| ls_hold | 0.50025 | 0.50616 | 0.49542 | 0.50331 | 0.48878 | 0.50533 | 0.49988 | 0.50794 |
| li_hold | 0.44509 | 0.45464 | 0.43807 | 0.44978 | 0.43431 | 0.4515 | 0.44451 | 0.45316 |
| t_up | 4.4466e-06 | 4.3365e-06 | 4.5001e-06 | 4.5084e-06 | 4.1501e-06 | 4.2487e-06 | 4.5131e-06 | 4.5136e-06 |
| t_down | 1.0187e-05 | 1.0193e-05 | 1.0251e-05 | 1.0017e-05 | 1.0672e-05 | 1.04e-05 | 1.0127e-05 | 1.0015e-05 |
| v_up | 0.5746 | 0.5661 | 0.56592 | 0.57542 | 0.52162 | 0.56862 | 0.58207 | 0.59303 |
| v_down | 0.55151 | 0.54696 | 0.53863 | 0.55594 | 0.49442 | 0.5459 | 0.55855 | 0.57344 |
| mi_hold | 0.58828 | 0.60429 | 0.57049 | 0.58693 | 0.57584 | 0.60641 | 0.58263 | 0.59581 |
| mi_min | 1.8 | 1.62 | 1.98 | 1.62 | 1.62 | 1.8 | 1.8 | 1.8 |
| vsat_mv | 576.62 | 572.26 | 565.92 | 575.11 | 534.71 | 578.05 | 581.58 | 592.52 |
| vsat_amp_mv | 391.49 | 379.89 | 383.56 | 384.6 | 355.56 | 387.65 | 396 | 400.74 |
| vsat_margin_db | 3.8956 | 3.6344 | 3.7178 | 3.7414 | 3.0595 | 3.81 | 3.9951 | 4.0984 |
| vsat_below_m15_mv | 11.668 | 32.036 | 4.5724 | 11.818 | 41.13 | 28.365 | 1.053 | 3.2957 |
| sat_i_at_m15 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_case_high | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_i_case_high | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_case_low | 1 | 1 | 1 | 1 | 0 | 1 | 1 | 1 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp, as_satdet; runs in build/corners/satdet/spec

The figures of ratio are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| lpf5 | -2.461 | -2.4985 | -2.4268 | -2.1124 | -3.1581 | -2.7175 | -2.2273 | -2.591 |
| s5 | 29.376 | 29.405 | 29.287 | 29.328 | 29.205 | 29.369 | 29.293 | 29.348 |
| i20 | 16.855 | 17.003 | 16.656 | 16.825 | 16.687 | 16.911 | 16.739 | 16.825 |
| ratio_db | 10.06 | 9.9038 | 10.205 | 10.39 | 9.3601 | 9.7408 | 10.327 | 9.9321 |
| lpf_gain_db | -2.461 | -2.4985 | -2.4268 | -2.1124 | -3.1581 | -2.7175 | -2.2273 | -2.591 |
| amp_s_gain_db | 29.376 | 29.405 | 29.287 | 29.328 | 29.205 | 29.369 | 29.293 | 29.348 |
| amp_i_gain_db | 16.855 | 17.003 | 16.656 | 16.825 | 16.687 | 16.911 | 16.739 | 16.825 |

Netlists: Not a sign-off. Schematic of as_bias, as_amp, as_gm_in, as_gm; runs in build/corners/ratio/spec

## 3. Rows

The row lines that signoff sim printed are below, worst corner first.

- row decide_5mv_lo, met on the schematic: 1 (at least 1) at tt carrier=0.005; 8 values from 1 to 1
- row decide_5mv_hi, met on the schematic: 1 (at least 1) at tt carrier=0.005; 8 values from 1 to 1
- row settling, met on the schematic: 3.55121 us (at most 20) at ff_hot_lowv carrier=0.02; 8 values from 2.051 to 3.5512
- row function_typ, met on the schematic: 1 (at least 1) at tt carrier=0.02; 8 values from 1 to 1
- row function, met on the schematic: 1 (at least 1) at tt carrier=0.02; 8 values from 1 to 1
- row threshold, met on the schematic: -8.3438 dB (at least -11, at most -7) at ff_hot_lowv; 8 values from -9.2812 to -8.3438
- row hysteresis, met on the schematic: 1.875 dB (at least 0.5, at most 3) at tt; 8 values from 1.6875 to 1.875
- row saturation_flags, met on the schematic: 1 (at least 1) at tt; 8 values from 1 to 1
- row saturation_quiet, met on the schematic: 1 (at least 1) at tt; 8 values from 1 to 1
- row idle, met on the schematic: 1 (at least 1) at tt; 8 values from 1 to 1
- row rejection, met on the schematic: 34.7608 dB (at least 30) at tt_cold_rclow; 8 values from 34.761 to 43.966
- row stability, met on the schematic: 51.782 deg (at least 45) at tt_cold_rclow; 8 values from 51.782 to 57.948
- row startup, met on the schematic: 0.1976452 us (at most 10) at ss_cold; 8 values from 0 to 0.19765
- row test_path, met on the schematic: 0.01427 dB (at least -0.5, at most 0.5) at ss_cold_rclow; 8 values from 0.0093 to 0.01427
- row hys_step, met on the schematic: 1.4221 dB (at least 1.2, at most 1.5) at tt_cold_rclow; 8 values from 1.3476 to 1.4221
- row vsat_margin, met on the schematic: 3.059507 dB (at least 3) at ff_hot_lowv; 8 values from 3.0595 to 4.0984
- row sat_hysteresis, met on the schematic: 19.1479 mV (at least 10) at ss_cold; 8 values from 19.148 to 27.293
