# alarmsense

alarmsense is an interference detector hard macro on SKY130 for the I path of a 2.3 to 2.7 GHz
direct-conversion broadband receiver. It sits at the mixer output, compares the wanted carrier
with the adjacent-channel interferer by signal distinction, and raises MODE_HI when C-I falls
below -9 dB, which switches the mixer to its high-linearity mode.

The carrier path is a third-order elliptic gm-C low-pass followed by Amp_S. The interference path
is Amp_I alone. Both amplifiers are one degenerated circuit that differs only in its count of
res_high_po load units, so their gain ratio is a resistor ratio. Each drives a full-wave
source-follower peak detector, and a preamplifier with a CMOS Schmitt trigger compares the two
held levels. A saturation detector forces MODE_HI when either amplifier limits. The logic
debounces the decision on a 10 MHz clock, applies hysteresis through Amp_I's gain, and selects
the tester inputs.

```
 INP,INN ─||─┬─ as_lpf3 (7 gm cells, TEST pair) ─ Amp_S (as_amp) ─||─┐   as_core
 TEST_INP,N ─┤                                                     ├─ PD_S ─┐
             └──────────────────── Amp_I (as_amp, HYS) ────────────||─┤        ├─ as_preamp ─ as_schmitt ─ CMP
                                                                    └─ PD_I ─┘
 as_bias     start-up, constant-gm current (ladder), Vgs/R current (amplifiers, bleeds, comparators), VBIN, VPDB
 as_satdet   replica follower sets VSAT; two comparators give SAT_S and SAT_I
 as_logic    synchronisers, debounce, SAT flags, MODE_HI, HYS, TSEL, TEST_OUT
```

## 1. Pins

The macro has the pins below. Amplitudes are peak differential, of the source's open-circuit
voltage.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | I-path mixer output, 1 kOhm differential source at 0.9 V common mode |
| TEST_INP, TEST_INN | input | tester input, taken by both paths while TM is high |
| CLK | input | 10 MHz clock |
| RST_N | input | asynchronous reset, active low |
| TM | input | test mode |
| Q_HI | input | Q-path decision, ORed into MODE_HI |
| MODE_HI | output | high selects the mixer's high-linearity mode |
| TEST_OUT[2:0] | output | SAT_I, SAT_S and CMP, synchronised, while TM is high; else 0 |
| VDDA, VDDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |

## 2. Results

Every figure below is from the schematic, simulated in ngspice with junction areas and
estimated wire loads. The core is not drawn yet, so no figure is from an extracted layout.
The table lists each row of the specification and of the project, its limit, and the worst
figure at each corner.

RESULTS_TABLE

The rows that no bench measures yet are listed in signoff/pending: the Verilog-A model and its
agreement, the logic's Icarus benches and its OpenROAD flow, and the drawn core.

## 3. Design notes

The blocks follow the architecture, with the departures below. Each was found in the
blocks' own benches at tt, ss_cold and ff_hot.

| Block | Departure | Effect |
|---|---|---|
| as_lpf3 | the passband gain at 5 MHz is -2.5 dB, where the plan assumed about 0 dB | Amp_S has more load units (nu = 520) to keep G_S L near 25 |
| as_lpf3 | 34.9 dB from 15.3 MHz at tt, against 36 dB | the 20 MHz rejection of the carrier path is still 43 dB at tt |
| as_amp | each input device is a super source follower, biased from a local replica, so VBIN is not used inside as_amp | Amp_I is within 0.1 dB of linear at 75 mV and limits hard |
| as_amp | Amp_I limits near 511 to 527 mV a side, not 375 to 420 mV | VSAT sits at 0.78 of the steered swing, so it stays between the 20 mV carrier's level and Amp_I's level at C-I = -15 dB |
| as_amp | Amp_S's bandwidth is 21 MHz at tt, not 25 MHz, after the common-mode lead capacitors | more rejection at 20 MHz; the 5 MHz gain falls by about 0.2 dB |
| as_bias | VPDB is 0.88 V at tt rather than 0.80 V | the hold level at rest is near 0.27 V |

The threshold is centred by the count of load units of Amp_S (notes/centring.md).

## 4. Use

Two commands do all the set-up on a fresh clone.

| Command | What it does |
|---|---|
| `make typ` | builds the logic for the benches and runs the whole channel at the typical corner, with a 5 MHz carrier and a 20 MHz interferer stepping C-I through -3, -15 and -3 dB |
| `make check` | runs the measurement tests, then `signoff run signoff/alarmsense.toml` over every corner |

`make corners`, `make mismatch`, `make core`, `make model`, `make tester` and `make datasheet`
are not built yet. They stop with an error that says so, and each is listed in signoff/pending.

The tools below must be on PATH. They come with the chip machine image, and `.ci/run` checks
for each of them and stops if one is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's libvvp | every bench |
| Icarus Verilog 13 | the logic in the benches |
| Yosys with read_slang | the logic as kit cells for the power bench |
| SKY130 (sky130A) under $PDK_ROOT | device models and standard cells |
| Python 3 with pytest | measurements and their tests |

`signoff run` ends in SIGNOFF OPEN while rows stand in signoff/pending; nothing here is signed
off until it ends in SIGNOFF PASS.

CI runs `.ci/run`, which installs pytest, checks for the tools above and runs `make check` with
an empty HOME. CI_TIME_LINE

## 5. Benches

The benches below are the ones that sign-off runs. Each whole-channel bench starts from a supply
ramp, runs the logic in d_cosim with Icarus, and feeds the channel from a 1 kOhm differential
source.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| step | whole channel with its logic; C-I of -3, -15 and -3 dB at a 5 or 20 mV carrier | correct, lo_ok, hi_ok, settle_us |
| threshold | whole channel; one run of rising trials from MODE_LO and one of falling trials from MODE_HI, each bisected to 0.25 dB by a controller in the run | rise_db, fall_db, hysteresis_db |
| sensitivity | whole channel; the carrier bisected to 0.25 dB, each level judged at -15 dB and again at -3 dB | carrier_mv |
| saturation | whole channel; 20 mV at -9 dB, then 40 mV at -10 dB | quiet_ok, flags_ok |
| power | the macro with its logic as synthesised kit cells, 20 mV carrier at -3 dB | total_mw |
| rejection | whole channel, .ac of the filter and Amp_S | rejection_db, loss_5m_db |
| offset | as_core with as_bias; the I side ramped up and down at 0.2 mV/us | decision_mv, window_mv |
| stability | each CMFB and bias loop opened with Tian's probe (bench/stab_lpf.sp, stab_amp.sp, stab_core.sp) | pm_min_deg |
| startup | as_bias after supply ramps of 1 us and 1 ms | time_us |
| amp_ac | both amplifiers, .ac | test_path_error_db, amp_i_hys_step_db, r_hys_ohm, r_tsel_ohm |
| satdet | as_satdet with both amplifiers and reference detectors | vsat_margin_db, sat_hys_mv |

The planted fault tests/faults/lpf_bridge_crossed.patch cross-wires the filter's bridging
capacitors, and the rejection row must then fail.

## 6. Layout of the repository

The repository holds the folders below.

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; as_channel.spice is the analog top, alarmsense.spice the macro |
| rtl/ | as_logic.sv, the mode logic |
| bench/ | ngspice decks, the shared fixture of the channel benches, and the search controllers of the threshold and sensitivity benches |
| measure/ | Python that reads the decks' output and prints figures |
| tests/ | tests of measure/, their cases, and planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review |
| notes/ | one note per design failure, with its cause and fix |
| tools/ | the converter from the synthesised logic to SPICE, and the generator of the results table |
