# alarmsense behavioural model

## 1. Design

model/alarmsense.va is a Verilog-A model of the channel, compiled by OpenVAF and loaded into
ngspice as OSDI. It uses continuous-time constructs only: every state is a node with `ddt`, and
the hysteresis of the comparator is a state of its own, so no event function is needed. Its
input is the open-circuit voltage of the 1 kOhm source, so each gain includes the loading of the
channel's pins.

The carrier path is the filter followed by Amp_S. The filter is one real pole and a pole pair
with a zero pair, fitted to the response of as_lpf3 inside the channel:

    H(s) = K / (1 + s/wp) * (s^2 + s wz/Qz + wz^2) / wz^2 * w0^2 / (s^2 + s w0/Q + w0^2)

Each amplifier is a degenerated tanh stage followed by one pole. The stage's output y solves

    y = L tanh((x - b y) / Vk),   Vk = L / (G (1 + D)),   b = D / (G (1 + D))

where G is the small-signal gain, L the limit and D the degeneration (the loop gain of the
source resistors). For Amp_I, HYS moves G to its HYS-high value with L and Vk kept, which is
the switch shorting one degeneration unit.

Each detector is a full-wave pair of weak-inversion followers charging the hold capacitor
against a constant bleed. With the amplifier's output split as +y/2 and -y/2, the hold level h
obeys

    dh/dt = R ( (exp((k y/2 - (h - h0)) / Vs) + exp((-k y/2 - (h - h0)) / Vs)) / 2 - 1 )

where h0 is the rest level, k the follower gain, Vs the slope voltage and R the droop rate
(bleed current over hold capacitance). The preamplifier is two poles at 0.5 MHz on
HOLD_I - HOLD_S less the offset, and the Schmitt trigger is a state c that relaxes to
(1 + tanh((p - W/2 + W c) / (W/10))) / 2, so it trips half the window W above the offset
while low and half the window below it while high. The saturation comparators raise SAT_S and
SAT_I while a hold level is above VSAT, and the idle comparator raises IDLE while HOLD_S is
below VMIN. MODE_HI is the OR of the decision and the three flags, as the logic gives it. The
debounce and the HYS loop through the logic are not modelled: HYS is an input of the model.

## 2. Fit

The model bench (`model` in signoff/alarmsense.toml, measure/model.py) instantiates
as_channel as it stands and probes inside it, so nu_s, nu_i and every other instance
parameter reach the fit. The runs are listed in the table below.

| Run | Circuit and stimulus | Parameters |
|---|---|---|
| model_ac | as_channel, .ac from 0.5 to 100 MHz, HYS low and then high | filter poles and zeros; gain and pole of each amplifier from 5 and 20 MHz; Amp_I's gain with HYS high |
| model_carrier | as_channel, 5 MHz tone in nine steps up to 100 mV, then removed | Amp_S's limit and degeneration; PD_S's follower gain, slope voltage, rest level and droop; VSAT and VMIN at rest |
| model_interferer | as_channel, 20 MHz tone in nine steps up to 200 mV, then removed | Amp_I's limit and degeneration; PD_I's follower gain, slope voltage, rest level and droop |
| offset | as_core with as_bias, the offset bench's deck | comparator offset and window at the hold nodes |

The filter is fitted by linear least squares and refined on the logarithm of its response from
1.4 to 40 MHz, and its gain is then scaled to pass through the 5 MHz point. Each stage's limit
and degeneration are fitted to the peak outputs of its steps, with the pole applied to the
stage's periodic output. Each detector's follower gain and slope voltage are fitted to the mean
hold level of each step, computed from the measured differential input over the last
microsecond of the step. The preamplifier's 0.5 MHz poles are fixed, not fitted, because a
static decision does not depend on them.

The fitted values at tt are listed below. They come from `make model` at commit a062f6d, whose
first step is `signoff sim signoff/alarmsense.toml model --corner tt -j 1` (schematic, with the
extracted core), and the run writes them to fit.json in its folder. A run of the same command at
commit c3b3539, with the same circuits, gave the same values.

| Parameter | Meaning | Value | Unit |
|---|---|---|---|
| lpf_gain | filter DC gain | 0.7178 |  |
| lpf_pole | filter real pole | 4.848 | MHz |
| lpf_f0 | filter pole pair | 6.962 | MHz |
| lpf_q | quality of the pole pair | 1.922 |  |
| lpf_fz | filter zero pair | 17.57 | MHz |
| lpf_qz | quality of the zero pair | 129.7 |  |
| amps_gain | Amp_S small-signal gain | 30.00 |  |
| amps_pole | Amp_S pole | 19.75 | MHz |
| amps_limit | Amp_S limit, differential peak | 1.417 | V |
| amps_degen | Amp_S degeneration | 5.17 |  |
| ampi_gain | Amp_I small-signal gain, from the source | 7.025 |  |
| ampi_gain_hys | Amp_I gain with HYS high | 8.245 |  |
| ampi_pole | Amp_I pole | 91.8 | MHz |
| ampi_limit | Amp_I limit, differential peak | 0.952 | V |
| ampi_degen | Amp_I degeneration | 8.80 |  |
| pds_rest | PD_S rest level | 0.3194 | V |
| pds_follower | PD_S follower gain | 0.841 |  |
| pds_slope | PD_S slope voltage | 38.3 | mV |
| pds_droop | PD_S droop rate | 0.108 | V/us |
| pdi_rest | PD_I rest level | 0.3195 | V |
| pdi_follower | PD_I follower gain | 0.802 |  |
| pdi_slope | PD_I slope voltage | 31.6 | mV |
| pdi_droop | PD_I droop rate | 0.109 | V/us |
| cmp_offset | comparator offset at the hold nodes | -0.016 | mV |
| cmp_window | comparator window at the hold nodes | 0.537 | mV |
| vsat | saturation level | 0.5737 | V |
| vmin | idle floor | 0.3249 | V |

The worst errors of the fit at tt are 0.28 dB on Amp_S's peak output (at its limit), 0.17 dB on
Amp_I's, 1.3 mV on HOLD_S and 3.9 mV on HOLD_I, both at the top of their steps, where the
followers leave weak inversion.

## 3. Threshold and agreement

The model's rising threshold is bisected in the controller's codes (1/32 dB) from -15 and
-3 dB, each trial 8 us at -3 dB and then 8 us at the trial level with a 20 mV carrier. The
transistors' threshold is then bisected by the threshold bench's deck and controller, compiled
with a bracket of 2 dB about the model's value and a last width of one code. A threshold on an
end of that bracket fails the bench. The figures below are from the same run as the fit.

| Figure | Value | Row |
|---|---|---|
| threshold_db (model) | -8.891 dB | threshold_model, -11 to -7 dB, met |
| transistor_db | -9.047 dB | |
| agreement_db | 0.156 dB | model_agreement, at most 0.5 dB, met |

The bench took 9.3 CPU minutes and 6.9 minutes of wall time on the shared machine at commit
c3b3539. The two stepped transients take about 5 CPU minutes between them, the transistor
bisection about 4, and the model's eight trials under 3 seconds.

## 4. Decision map

doc/decision_map.csv holds the model's MODE_HI over C-I from -20 to 0 dB in 1 dB steps and
carriers from 1 to 40 mV, each point held for 16 us from rest with HYS low, so it is the
decision reached from MODE_LO with the idle and saturation flags. tools/decision_map.py wrote it
from the fit of `make model`, and tools/decision_plot.py drew doc/decision_map.png. Its header
names the run. The outcome is summarised below.

| Carrier | MODE_HI |
|---|---|
| 1 to 3 mV | at every C-I, from IDLE (HOLD_S under VMIN) |
| 4 to 10 mV | at C-I of -10 dB and below |
| 14 to 28 mV | at C-I of -9 dB and below |
| 40 mV | at every C-I, from SAT_S (HOLD_S over VSAT) |

## 5. Planted fault

tests/faults/amp_s_load_short.patch sets nu_s to 365 on as_channel's Amp_S instance. Because
the block runs probe the channel as instantiated, the fit sees Amp_S's gain fall from 30.0 to
22.8 and the model's threshold moves to -6.08 dB, which fails threshold_model. The transistors
give -6.33 dB in the same run, so agreement_db stays at 0.25 dB and every run completes. That
run, `signoff sim signoff/alarmsense.toml model --corner tt -j 1` on a patched copy of commit
c3b3539, took 8.2 CPU minutes, which is the fault's cost in CI.
