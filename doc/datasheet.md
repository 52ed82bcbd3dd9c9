# alarmsense interference detector

SKY130 hard macro, I path of a 2.3 to 2.7 GHz direct-conversion receiver

## 1. Design and function

alarmsense sits at the I-path mixer output and compares the wanted carrier with the adjacent-channel
interferer by signal distinction. The carrier path is a third-order elliptic gm-C low-pass followed by
Amp_S, and the interference path is Amp_I alone. Each amplifier drives a full-wave peak detector, and a
preamplifier with a Schmitt trigger compares the two held levels (CMP). The logic debounces CMP on a
10 MHz clock and raises MODE_HI when C-I falls below -9 dB, which selects the mixer's high-linearity
mode. Hysteresis is applied through Amp_I's gain (HYS). A slow DC offset loop in each amplifier nulls
the resting differential across its load, with a high-pass corner near 31 kHz, far under the input
coupling's 190 kHz, so mismatch cannot push an output to the edge of its range.

MODE_HI is also forced high while either amplifier saturates (SAT_S, SAT_I), while no usable carrier
reaches Amp_S (the idle flag), while Q_HI is high, and during reset and the hold-off after it. With no
carrier MODE_HI is therefore high, the safe state. In test mode (TM high) both paths take TEST_INP and
TEST_INN, and TEST_OUT carries the gain state and the synchronised SAT_I, SAT_S and CMP.

A gain switch extends the range downwards. GAIN raises the gain of both amplifiers, and of their test
pairs, by the same step of 12 to 14 dB, so their ratio and the threshold in C-I are unchanged. The logic
keeps the gain state by the rules below, with a settle window after each change in which MODE_HI is
held high, DEC keeps its value and neither flag can change the gain.

| Event | Condition | Action |
|---|---|---|
| reset | RST_N low | low gain |
| up | low gain, after the hold-off, the idle flag set for 32 samples in a row | high gain, settle window |
| down | high gain, SAT_S sampled high | low gain, settle window |
| settle window | 64 samples (6.4 us) after each change | MODE_HI high, DEC held, no gain change |

In high gain SAT_I still forces MODE_HI, and the idle flag still holds it below the high-gain floor.
The whole-channel rows of the gain switch are not yet judged (section 12).

MODE_HI rises as soon as any cause is set and falls only after every cause has been clear for 64
samples (6.4 us). This release dwell bounds the rate of mode changes on signals with an envelope,
whose level swings by 10 dB or more within microseconds. The table below gives each cause's timing,
counted in clocks of rtl/as_logic.sv at 10 MHz. The times run from the edge of the input pin to
within one clock, include its two-flop synchroniser and add to the settling of the analog channel.

| Cause | Set after | Cleared after | MODE_HI rises after | MODE_HI falls after |
|---|---|---|---|---|
| CMP (DEC) | 4 samples high | 4 samples low | 0.6 us | 7.0 us |
| SAT_S, SAT_I | 1 of the last 16 samples high | 4 samples low | 0.3 us | 7.0 us |
| IDLE (idle flag) | 16 samples high in a row | 4 samples low | 1.8 us | 7.4 us |
| Q_HI | 1 sample | 1 sample | 0.2 us | 6.6 us |

While the idle flag is set, DEC and HYS are held high. When it clears, DEC must still follow CMP
through its debounce, so MODE_HI falls later than on the other causes. The times are for a steady
input.

MODE_HI is high while RST_N is low. After RST_N rises, the hold-off holds the decision low and
MODE_HI high for 132 clocks, and the release dwell counts from the end of the hold-off. MODE_HI
therefore first falls about 19.9 us after RST_N rises (21.9 us into a channel bench, whose RST_N rises at 2 us).

## 2. Pins

The macro has the pins below. Amplitudes are peak differential, of the source's open-circuit voltage.

| Pin | Direction | Function | Voltage range |
|---|---|---|---|
| INP, INN | input | I-path mixer output | 0.9 V common mode; the C-I decision holds for carriers of 4 to 28 mV (section 8) |
| TEST_INP, TEST_INN | input | tester input, taken by both paths while TM is high | as INP, INN |
| CLK | input | 10 MHz clock | 0 to VDDD |
| RST_N | input | reset, active low, asserted at once and released through a two-flop synchroniser | 0 to VDDD |
| TM | input | test mode | 0 to VDDD |
| Q_HI | input | Q-path decision, ORed into MODE_HI | 0 to VDDD |
| MODE_HI | output | high selects the mixer's high-linearity mode | 0 to VDDD |
| TEST_OUT[3:0] | output | the gain state, SAT_I, SAT_S and CMP while TM is high, else 0 | 0 to VDDD |
| VDDA, VDDD | supply | analog and logic supplies | 1.62 to 1.98 V |
| VSS | supply | ground and substrate | 0 V |

## 3. Operating conditions

Every figure in this datasheet holds under the conditions below.

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 10 | | MHz |
| Source impedance, differential | | 1 | | kOhm |
| Source common mode | | 0.9 | | V |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

## 4. Electrical characteristics

The table below gives the least, typical and greatest figure over the three corners from the clean-clone .ci/run of 318ab5e (signoff run of signoff/alarmsense.toml and signoff/core.toml, 2026-12-23).
The offset row is the 3-sigma range of 30 mismatch samples at tt, and ratio_mismatch the sigma of 30
samples at tt, so both have no corner spread. The amp_offset rows are the 3-sigma ranges of 30 samples
at tt and at ss_cold.

| Parameter | Row | Minimum | Typical (tt) | Maximum | Limit | Unit |
|---|---|---|---|---|---|---|
| MODE_HI threshold, C-I with a 20 mV peak carrier, bisection to 0.25 dB, on the extracted core | threshold | -9.281 | -8.906 | -8.531 | at least -11, at most -7 | dB |
| Decision offset referred to the peak-detector outputs, mean and 3 sigma of mismatch, extracted core | offset | -3.85 |  | 3.726 | at least -8, at most 8 | mV |
| Carrier path (filter and Amp_S): gain at 5 MHz over gain at 20 MHz, schematic | rejection | 40.7 | 44.28 | 44.64 | at least 30 | dB |
| MODE_HI settles, debounce included, after C-I steps -3 to -15 dB and back, 20 mV carrier | settling | 8.751 | 9.151 | 9.551 | at most 20 | us |
| Supply power of the whole macro, analog and logic, with signals applied | power | 1.708 | 1.708 | 1.708 | at most 2.5 | mW |
| Verilog-A model against transistors on the threshold, |model - transistors| | model_agreement | 0.2188 | 0.2188 | 0.2188 | at most 0.5 | dB |
| The threshold row read from the model fitted to this corner's block runs | threshold_model | -8.766 | -8.766 | -8.766 | at least -11, at most -7 | dB |
| Least phase margin over every feedback loop of the macro (each common-mode feedback loop) | stability | 54.57 | 54.57 | 56.16 | at least 45 | deg |
| Self-biased current reference reaches 90% of its final current after the supply ramps, worst of fast and slow ramps | startup | 0 | 0 | 0.05796 | at most 10 | us |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | flow_slack | 0.2121 | 0.2121 | 0.2121 | at least 0 | ns |
| Smallest carrier at which MODE_LO at -3 dB and MODE_HI at -15 dB are both correct | sensitivity | 0.631 | 0.7499 | 0.9306 | at most 2.5 | mV |
| C-I between MODE_HI rising and falling, 20 mV carrier | hysteresis | 1.688 | 1.688 | 1.875 | at least 0.5, at most 3 | dB |
| VSAT read as a PD-input amplitude, over the 250 mV level of the 20 mV carrier | vsat_margin | 3.69 | 3.895 | 4.083 | at least 3 | dB |
| Hysteresis of each saturation comparator | sat_hysteresis | 20.3 | 23.08 | 27.24 | at least 10 | mV |
| Amp_I gain at 20 MHz through the TEST pair with TSEL high, less the signal pair's | test_path | 0.00984 | 0.01053 | 0.01182 | at least -0.5, at most 0.5 | dB |
| Amp_I gain step while HYS is high | hys_step | 1.341 | 1.389 | 1.415 | at least 1.2, at most 1.5 | dB |
| Amp_S gain at 5 MHz with GAIN high, less its gain with GAIN low | gain_step_s | 12.1 | 13 | 13.78 | at least 12, at most 14 | dB |
| Amp_I gain at 20 MHz with GAIN high, less its gain with GAIN low | gain_step_i | 12.09 | 12.98 | 13.75 | at least 12, at most 14 | dB |
| Amp_I gain step while HYS is high, with GAIN high | hys_step_high | 1.336 | 1.39 | 1.419 | at least 1.2, at most 1.5 | dB |
| 3 sigma of the gain ratio at most 1 dB: filter and Amp_S at 5 MHz over Amp_I at 20 MHz, sigma of 30 mismatch samples | ratio_mismatch | 0.2114 | 0.2114 | 0.2114 | at most 0.333 | dB |
| Amp_S resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | amp_offset_s | -34.76 |  | 21.5 | at least -100, at most 100 | mV |
| Amp_I resting differential across its load string (XOP less XON), mean and 3 sigma of 30 mismatch samples | amp_offset_i | -24.17 |  | 14.51 | at least -100, at most 100 | mV |
| Schmitt window referred to the peak-detector outputs, extracted core | window | 0.5341 | 0.5374 | 0.5775 | at most 1 | mV |

## 5. Results at every corner

The rows below come from the clean-clone .ci/run of 318ab5e (signoff run of signoff/alarmsense.toml and signoff/core.toml, 2026-12-23). The From column
names the netlist. A row marked schematic, extracted core was simulated with the drawn core as
extracted from its layout (capacitance only) and the other blocks as schematics with junction areas
and estimated wire loads. signoff calls such a row met on the schematic.

| Row | Limit | tt | ss_cold | ff_hot | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| threshold | at least -11, at most -7 | -8.906 | -8.531 | -9.281 | dB | schematic, extracted core | met on the schematic |
| decide_5mv_lo | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| decide_5mv_hi | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| offset | at least -8, at most 8 | -3.85 to 3.726 |  |  | mV | schematic, extracted core | met on the schematic |
| rejection | at least 30 | 44.28 | 40.7 | 44.64 | dB | schematic, extracted core | met on the schematic |
| settling | at most 20 | 9.151 | 9.551 | 8.751 | us | schematic, extracted core | met on the schematic |
| power | at most 2.5 | 1.708 |  |  | mW | schematic, extracted core | met on the schematic |
| model_agreement | at most 0.5 | 0.2188 |  |  | dB | schematic | met on the schematic |
| threshold_model | at least -11, at most -7 | -8.766 |  |  | dB | schematic | met on the schematic |
| function_typ | at least 1 | 1 |  |  |  | schematic, extracted core | met on the schematic |
| function | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| stability | at least 45 | 54.57 | 56.16 | 55.16 | deg | schematic | met on the schematic |
| startup | at most 10 | 0 | 0.05796 | 0 | us | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  | schematic | met |
| logic_reset | at most 0 | 0 |  |  |  | schematic | met |
| flow_routed | at most 0 | 0 |  |  |  | schematic | met |
| flow_slack | at least 0 | 0.2121 |  |  | ns | schematic | met |
| sensitivity | at most 2.5 | 0.7499 | 0.631 | 0.9306 | mV | schematic, extracted core | met on the schematic (stretch) |
| hysteresis | at least 0.5, at most 3 | 1.688 | 1.875 | 1.688 | dB | schematic, extracted core | met on the schematic (stretch) |
| saturation_flags | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| saturation_quiet | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| idle | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| vsat_margin | at least 3 | 3.895 | 4.083 | 3.69 | dB | schematic | met on the schematic |
| sat_hysteresis | at least 10 | 23.08 | 20.3 | 27.24 | mV | schematic | met on the schematic |
| test_path | at least -0.5, at most 0.5 | 0.01053 | 0.00984 | 0.01182 | dB | schematic | met on the schematic |
| hys_step | at least 1.2, at most 1.5 | 1.389 | 1.415 | 1.341 | dB | schematic | met on the schematic |
| gain_step_s | at least 12, at most 14 | 13 | 13.78 | 12.1 | dB | schematic | met on the schematic |
| gain_step_i | at least 12, at most 14 | 12.98 | 13.75 | 12.09 | dB | schematic | met on the schematic |
| hys_step_high | at least 1.2, at most 1.5 | 1.39 | 1.419 | 1.336 | dB | schematic | met on the schematic |
| ratio_mismatch | at most 0.333 | 0.2114 |  |  | dB | schematic | met on the schematic |
| amp_offset_s | at least -100, at most 100 | -30.25 to 16.46 | -34.76 to 21.5 |  | mV | schematic | met on the schematic |
| amp_offset_i | at least -100, at most 100 | -22.03 to 13.32 | -24.17 to 14.51 |  | mV | schematic | met on the schematic |

The core's own row, on its extracted netlist alone, is below.

| Row | Limit | tt | ss_cold | ff_hot | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| window | at most 1 | 0.5374 | 0.5775 | 0.5341 | mV | extracted core | met |

![Carrier path response](filter_response.png)

The filter's response and that of the whole carrier path are plotted above from doc/data/filter_response.csv.

## 6. Mismatch and crossings

The mismatch sets below were run on the schematic with the extracted core (make mismatch, tools/mismatch.py), each sample with its own mismatch draw.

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

The threshold over its samples is below.

| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |
|---|---|---|---|---|---|---|---|
| threshold at tt | rise_db | 10 of 10 | -9.00 | 0.18 | -9.55 | -8.45 | yes |
| threshold at tt | fall_db | 10 of 10 | -7.20 | 0.19 | -7.76 | -6.64 | no limit |

The decisions at low carrier levels over mismatch samples are below.

| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |
|---|---|---|---|---|---|
| step at tt, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at ff_hot, 5 mV carrier | 20 | 20 | 20 | 20 | 0 |
| step at tt, 2.5 mV carrier | 10 | 2 | 10 | 2 | 0 |

The idle flag over mismatch samples is below. Still moving counts samples with a MODE_HI edge in the
last 10 us of a stretch, and settled late those that miss the idle row only by an earlier edge.

| Set | Samples | Met | Still moving | Settled late | Last edge (us) | Runs failed |
|---|---|---|---|---|---|---|
| idle flag at tt | 10 | 10 | 0 | 0 | 0.05 | 0 |
| idle flag at ss_cold | 10 | 10 | 0 | 0 | 0.05 | 0 |

Every other row at tt over its samples is below. Met counts the samples that meet the row's limit.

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

The crossings widen the corners as below. Written by tools/corners.py (make corners) on 2026-12-22 from commit 42f5c66, read again from its logs.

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

The threshold and the rejection at each corner and crossing are below.

| Figure | tt | ss_cold | ff_hot | ss_cold_rclow | ff_hot_lowv | tt_rchigh | tt_rclow | tt_cold_rclow |
|---|---|---|---|---|---|---|---|---|
| rise_db | -9.0938 | -8.7188 | -9.2812 | -9.2812 | -8.3438 | -8.7188 | -9.2812 | -8.7188 |
| rejection_db | 43.674 | 40.139 | 43.966 | 41.403 | 39.203 | 40.166 | 42.513 | 34.761 |

![Threshold over corners and mismatch](threshold.png)

## 7. Test sequence

The production test runs with TM high on the whole channel. Written by tools/tester.py on 2026-12-23 from commit 53fb445, read again from the logs of its last run.

Each step starts from a supply ramp and reset, with INP and INN idle at 0.9 V and TEST_INP
and TEST_INN driven from a 1 kOhm source at 0.9 V common mode. The sequence below is applied.

| Time | Action |
|---|---|
| 0 | supplies ramp up in 1 us, RST_N low |
| 2 us | RST_N released; MODE_HI is held high through the hold-off (132 clocks) and the release dwell after it (64 clocks) |
| 16 us | TM raised |
| 16 us + 14 us | TM-edge wait over; the step's first tone is applied |

The single-tone steps hold their tone for 18 us and judge the outputs from 15 us to 18 us after
it starts. Each sweep level is a 20 MHz tone of 20 mV for 7 us, judged over its last 2 us, then
the 5 MHz tone at the level for 17 us, judged over its last 3 us. MODE_HI falls only after
every cause has been clear for 64 samples, so each tone is held for the detectors to settle and
for that release dwell to end before its judged window. In a judged window MODE_HI and the three
TEST_OUT bits must not move, and each TEST_OUT bit must equal its flag (CMP, SAT_S, SAT_I) two
clocks earlier wherever that flag is steady. TEST_OUT must stay 0 before TM rises.

A tone is applied only after a wait of 14 us from the TM rise, because each TM edge moves CMP and MODE_HI
for up to the times below. MODE_HI's release dwell is part of each time.

| Corner | TSEL after TM (ns) | CMP rise (us) | MODE_HI rise (us) | CMP fall (us) | MODE_HI fall (us) | Wait (us) | Sequence wait (us) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 251 | 5.38 | 12.45 | 5.38 | 12.45 | 12.45 | 14 | PASS |
| ss_cold | 252 | 5.81 | 12.85 | 5.81 | 12.85 | 12.85 | 14 | PASS |
| ff_hot | 252 | 4.91 | 11.95 | 4.90 | 11.95 | 11.95 | 14 | PASS |

The single-tone steps gave the results below.

| Step | Corner | MODE_HI | TEST_OUT (SAT_I SAT_S CMP) | Bits compared | Result |
|---|---|---|---|---|---|
| lo (5 MHz) | tt | 0 | 0 0 0 | 78, 0 wrong | PASS |
| lo (5 MHz) | ss_cold | 0 | 0 0 0 | 78, 0 wrong | PASS |
| lo (5 MHz) | ff_hot | 0 | 0 0 0 | 78, 0 wrong | PASS |
| hi (20 MHz) | tt | 1 | 0 0 1 | 78, 0 wrong | PASS |
| hi (20 MHz) | ss_cold | 1 | 0 0 1 | 78, 0 wrong | PASS |
| hi (20 MHz) | ff_hot | 1 | 0 0 1 | 78, 0 wrong | PASS |

The carrier sweep, each level released from MODE_HI set by a 20 MHz tone, gave the results below.

| Corner | 2.5 mV | 3 mV | 3.5 mV | 4 mV | 4.5 mV | 5 mV | 7 mV | 10 mV | Sets | Sensitivity (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | held | held | held | held | released | released | released | released | 8 of 8 | 4.5 | PASS |
| ss_cold | held | held | held | released | released | released | released | released | 8 of 8 | 4.0 | PASS |
| ff_hot | held | held | held | held | released | released | released | released | 8 of 8 | 4.5 | PASS |

## 8. Decision map

The decision map is the Verilog-A model's MODE_HI over carrier level and C-I (decision map of model/alarmsense.va, written by tools/decision_map.py; fit from `signoff sim signoff/alarmsense.toml model --corner tt` in the clean-clone CI run of dd6e31c, with each amplifier's gain step from `signoff sim signoff/alarmsense.toml amp_ac --corner tt` (13.00 and 12.98 dB) on the commit that adds the gain_step rows; map run at commit fbe523c, schematic with the extracted core; mode_hi is the model's MODE_HI after 16 us of both tones from rest with HYS low and GAIN held at gain;; kept is 1 where the logic keeps that gain (low: idle flag clear; high: SAT_S clear)). Each point is run in both gains, and the table keeps the carrier levels at which the logic holds
that gain (low gain: the idle flag clear; high gain: SAT_S clear). For each it gives the highest C-I
with MODE_HI and the lowest with MODE_LO.

| GAIN | Carrier (mV) | Highest C-I with MODE_HI (dB) | Lowest C-I with MODE_LO (dB) | One boundary |
|---|---|---|---|---|
| low | 4 | -9 | -8 | yes |
| low | 5 | -9 | -8 | yes |
| low | 7 | -9 | -8 | yes |
| low | 10 | -9 | -8 | yes |
| low | 14 | -9 | -8 | yes |
| low | 20 | -9 | -8 | yes |
| low | 28 | -9 | -8 | yes |
| low | 40 | 0 |  | yes |
| high | 0.5 | 0 |  | yes |
| high | 0.7 | 0 |  | yes |
| high | 1 | -9 | -8 | yes |
| high | 1.25 | -9 | -8 | yes |
| high | 1.5 | -9 | -8 | yes |
| high | 2 | -9 | -8 | yes |
| high | 2.5 | -9 | -8 | yes |
| high | 3 | -9 | -8 | yes |
| high | 4 | -9 | -8 | yes |
| high | 5 | -9 | -8 | yes |
| high | 7 | -9 | -8 | yes |

![Decision map](decision_map.png)

## 9. Signals with an envelope

The range for signals with an envelope is stated in RMS terms, because the detectors follow the envelope
and a multi-tone signal peaks higher than a single tone of the same RMS. A level below is the peak of a
single tone of equal RMS, whose RMS is that peak over the square root of 2. Carriers of 5 to 10 mV (3.5
to 7.1 mV RMS) with an interferer at C-I = -3 dB and -15 dB are decided at the right level with no
MODE_HI edge after the first 20 us. The envelope_hold row judges this outside CI, at the three corners by
`make envelope` (signoff/envelope.toml) and at the crossings by `make corners`. Its last runs, signoff sim
of bench/envelope.sp at tt, ss_cold and ff_hot at commit 943b680 (schematic with the extracted core, before
the gain switch), met it. At C-I = -6 dB, 3 dB from the threshold, MODE_HI follows the ratio of
the two envelopes, with the edge rate bounded by the release dwell. A 20 mV carrier (14.1 mV RMS) peaks
near 38 mV with these tones, past the top of the tone range, so its case is recorded and not judged.

<!-- multi-tone results: written from doc/envelope.md by tools/datasheet.py -->
**Runs**

The table was written by tools/envelope_near.py (`make envelope`)
on 2026-12-23 from the decks of commit 943b680, read again from its folders at commit 511bf02.
Each case is one run of bench/envelope_near.sp at tt through `signoff sim`, on the schematic
with the extracted core. The carrier and the interferer are the 16-tone sums of bench/envelope_tones.sp, and a
carrier level is the peak of a single tone of equal RMS. MODE_HI is counted from the end of
a 20 us lead-in or from its first fall after reset, whichever is later, to the end of the
120 us run, so the window lasts 98 to 100 us.

**Figures**

The figures of each case are below. The flags are read at the rising clock edges, as the
logic reads them, and a run is the number of high samples in a row. A failed run is
listed as failed.

| Carrier (mV) | C-I (dB) | Window (us) | MODE_HI edges | MODE_HI high (us) | CMP edges | Longest IDLE run | SAT_S events | Longest SAT_S run | SAT_I events | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | -6 | 98.1 | 4 | 71.6 | 36 | 8 | 0 | 0 | 0 | run |
| 5 | -12 | 100.0 | 0 | 100.0 | 0 | 8 | 0 | 0 | 0 | run |
| 10 | -6 | 98.1 | 4 | 71.6 | 44 | 0 | 0 | 0 | 0 | run |
| 10 | -12 | 100.0 | 0 | 100.0 | 0 | 0 | 0 | 0 | 0 | run |
| 8 | -3 | 98.1 | 0 | 0.0 | 0 | 0 | 0 | 0 | 0 | run |
| 8 | -6 | 98.1 | 4 | 71.6 | 44 | 0 | 0 | 0 | 0 | run |
| 20 | -3 | 98.1 | 0 | 0.0 | 0 | 0 | 0 | 0 | 0 | recorded |

A 20 mV carrier of equal RMS peaks near 38 mV, past the top of the specified tone range, so
its case is recorded and not judged.
<!-- end of multi-tone results -->

## 10. Step response

The held levels HOLD_S and HOLD_I and MODE_HI through C-I steps of -3, -15 and -3 dB with a 20 mV carrier
at tt are plotted below from doc/data/step_levels.csv.

![Held levels through C-I steps](step_levels.png)

## 11. Layout

The drawn core holds the hold-capacitor array with dummy columns, the follower quad, the two bleed stacks
and the preamplifier's pairs in ABBA groups with dummies.

![as_core layout](core_layout.png)

## 12. Known limits

The limits below are known and are not met or not built.

- Sensitivity reads 0.63 to 0.93 mV over the corners with the gain switch, but the sensitivity bench's trials do not yet leave room for an up switch, its settle window and the release dwell, so the figure is not yet read as the high-gain floor.
- The tester sweep's levels are 0.5 mV apart and each starts from MODE_HI with the idle flag set. Its sensitivity reads 3.37 to 3.75 mV above the sensitivity row at the same corner (sections 5 and 7).
- After each TM edge MODE_HI pulses high for up to 12.85 us, and the tester must wait before judging (section 7).
- Power is given at tt alone.
- The gain switch is built in the amplifiers and the logic, and its amplifier rows are judged, but its
whole-channel rows (the gain sequence, the threshold at 2 mV, the sensitivity in high gain), the
stability of the offset loop in high gain, the noise estimate at the floor and the tester's high-gain
step are not yet run. The range down to 1 mV is so far a result of the model alone (section 8).
