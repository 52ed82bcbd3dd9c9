# alarmsense

alarmsense is an interference detector hard macro on SKY130 for the I path of a 2.3 to 2.7 GHz
direct-conversion broadband receiver. It sits at the mixer output, compares the wanted carrier
with the adjacent-channel interferer by signal distinction, and raises MODE_HI when C-I falls
below -9 dB, which switches the mixer to its high-linearity mode.

The carrier path is a third-order elliptic gm-C low-pass followed by Amp_S. The interference path
is Amp_I alone. Both amplifiers are one degenerated circuit that differs only in its count of
res_high_po load units, so their gain ratio is a resistor ratio. Each drives a full-wave
source-follower peak detector, and a preamplifier with a CMOS Schmitt trigger compares the two
held levels. A saturation detector forces MODE_HI when either amplifier limits, and an idle
comparator forces it while no usable carrier reaches Amp_S. The logic
debounces the decision on a 10 MHz clock, applies hysteresis through Amp_I's gain, and selects
the tester inputs.

```
 INP,INN ─||─┬─ as_lpf3 (7 gm cells, TEST pair) ─ Amp_S (as_amp) ─||─┐   as_core
 TEST_INP,N ─┤                                                     ├─ PD_S ─┐
             └──────────────────── Amp_I (as_amp, HYS) ────────────||─┤        ├─ as_preamp ─ as_schmitt ─ CMP
                                                                    └─ PD_I ─┘
 as_bias     start-up, constant-gm current (ladder), Vgs/R current (amplifiers, bleeds, comparators), VBIN, VPDB
 as_satdet   replica followers set VSAT and VMIN; comparators give SAT_S, SAT_I and IDLE
 as_logic    synchronisers, debounce, SAT and idle flags, MODE_HI, HYS, TSEL, TEST_OUT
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
The figures come from one run of `.ci/run` on a clean clone of the commit that slowed the HYS
edge (`signoff run signoff/alarmsense.toml`, 2026-12-21, 33 minutes on 8 cores). The table
lists each row of the specification and of the project, its limit, and the worst figure at
each corner; tools/results_table.py wrote it from that run's spec/table.md and
spec/values.csv. The offset row is the 3-sigma range of 30 mismatch samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| threshold | at least -11, at most -7 | -9.281 | -8.906 | -9.281 | dB | schematic | met on the schematic |
| decide_5mv_lo | at least 1 | 1 | 1 | 1 |  | schematic | met on the schematic |
| decide_5mv_hi | at least 1 | 1 | 1 | 1 |  | schematic | met on the schematic |
| offset | at least -8, at most 8 | -4.66 to 4.319 |  |  | mV | schematic | met on the schematic |
| rejection | at least 30 | 43.67 | 40.15 | 42.33 | dB | schematic | met on the schematic |
| settling | at most 20 | 2.551 | 2.951 | 2.151 | us | schematic | met on the schematic |
| power | at most 2.5 | 1.603 |  |  | mW | schematic | met on the schematic |
| function_typ | at least 1 | 1 |  |  |  | schematic | met on the schematic |
| function | at least 1 | 1 | 1 | 1 |  | schematic | met on the schematic |
| stability | at least 45 | 53.44 | 56.11 | 52.77 | deg | schematic | met on the schematic |
| startup | at most 10 | 0 | 0.1723 | 0 | us | schematic | met on the schematic |
| sensitivity | at most 2.5 | 0.5914 | 0.5425 | 0.6732 | mV | schematic | met on the schematic (stretch) |
| hysteresis | at least 0.5, at most 3 | 1.875 | 1.875 | 1.688 | dB | schematic | met on the schematic (stretch) |
| saturation_flags | at least 1 | 1 | 1 | 0 |  | schematic | missed on the schematic |
| saturation_quiet | at least 1 | 1 | 1 | 1 |  | schematic | met on the schematic |
| vsat_margin | at least 3 | 4.156 | 3.429 | 4.502 | dB | schematic | met on the schematic |
| sat_hysteresis | at least 10 | 23.14 | 19.9 | 27.41 | mV | schematic | met on the schematic |
| test_path | at least -0.5, at most 0.5 | 0.01159 | 0.0109 | 0.01272 | dB | schematic | met on the schematic |
| hys_step | at least 1.2, at most 1.5 | 1.435 | 1.441 | 1.415 | dB | schematic | met on the schematic |

In that run one row was missed: at ff_hot a 40 mV carrier at C-I = -10 dB set SAT_S, and
MODE_HI with it, but not SAT_I (notes/satdet-flag-i-at-ff-hot.md). That run ended in SIGNOFF
FAIL for this row alone.

The idle flag and the new VSAT shift came later, and no whole `signoff run` has been made
since. The rows below were run again, one bench and corner at a time, with `signoff sim
signoff/alarmsense.toml BENCH --corner CORNER` on the commit that took the idle comparator's
input filter out (schematic). The saturation rows come from the commit before it, which
differed only in that filter. Rejection was run again at tt alone, and the offset,
stability, startup and amp_ac rows were not run again; as_amp, as_core and as_bias are
unchanged.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|
| threshold | at least -11, at most -7 | -9.281 | -8.906 | -9.281 | dB | met on the schematic |
| rejection | at least 30 | 43.67 |  |  | dB | met on the schematic |
| hysteresis | at least 0.5, at most 3 | 1.875 | 1.875 | 1.688 | dB | met on the schematic (stretch) |
| idle | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| decide_5mv_lo | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| decide_5mv_hi | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| settling | at most 20 | 2.551 | 2.951 | 2.151 | us | met on the schematic |
| function | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| power | at most 2.5 | 1.622 |  |  | mW | met on the schematic |
| sensitivity | at most 2.5 | 3.326 | 2.985 | 3.705 | mV | missed on the schematic (stretch) |
| saturation_flags | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| saturation_quiet | at least 1 | 1 | 1 | 1 |  | met on the schematic |
| vsat_margin | at least 3 | 3.896 | 3.597 | 3.761 | dB | met on the schematic |
| sat_hysteresis | at least 10 | 23.10 | 18.81 | 27.30 | mV | met on the schematic |

The sensitivity is now the carrier floor of the idle flag (notes/logic-idle-oscillation.md).
Below it MODE_HI stays high, which is the safe mode.

The rows that no bench measures yet are listed in signoff/pending: the Verilog-A model and its
agreement, the logic's Icarus benches and its OpenROAD flow, and the drawn core.

## 3. Design notes

The blocks follow the architecture, with the departures below. Each figure is from the
schematic, in the block's own bench named in the table, at tt unless a corner is given.

| Block | Departure | Effect | Bench |
|---|---|---|---|
| as_lpf3 | the passband gain at 5 MHz is -2.5 dB, where the plan assumed about 0 dB | Amp_S has more load units (nu = 520) to keep G_S L near 25 | lpf_ac |
| as_lpf3 | 35.4 dB from 15.3 MHz, against 36 dB | the 20 MHz rejection of the carrier path is still 43.7 dB (rejection row) | lpf_ac |
| as_amp | each input device is a super source follower, biased from a local replica, so VBIN is not used inside as_amp | Amp_I is 0.09 dB from linear at 75 mV and limits hard | amp_tran |
| as_amp | Amp_I limits when its mirror gates leave their loops, at a nearly fixed 0.93 V differential, not at its steered current | VSAT's shift is the switch unit less a quarter of the constant-gm unit times R, 0.72 of the limited swing at each corner (notes/satdet-flag-i-limit-tracking.md) | satdet |
| as_amp | Amp_S's bandwidth is 21 MHz, not 25 MHz, after the common-mode lead capacitors | more rejection at 20 MHz; a single pole at 21 MHz takes 0.2 dB at 5 MHz | amp_ac |
| as_bias | VPDB is 0.88 V rather than 0.80 V | the hold level at rest is near 0.27 V | startup |
| as_satdet | an idle comparator, not in the plan, holds MODE_HI high while HOLD_S lies under VMIN, about 5.5 mV above its rest level | no MODE_HI oscillation with no usable input; the carrier floor of 3 to 3.7 mV sets the sensitivity | idle, sensitivity |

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
an empty HOME. On a clean clone it took 33 minutes on 8 cores.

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
| idle | whole channel; no signal, a 0.1 mV carrier, a lone 30 mV interferer and a 100 mV carrier, 30 to 40 us each | edges_1 to edges_4, high_1 to high_4, idle_ok |
| power | the macro with its logic as synthesised kit cells, 20 mV carrier at -3 dB | total_mw |
| rejection | whole channel, .ac of the filter and Amp_S | rejection_db, loss_5m_db |
| offset | as_core with as_bias; the I side ramped up and down at 0.2 mV/us | decision_mv, window_mv |
| stability | each CMFB and bias loop opened with Tian's probe (bench/stab_lpf.sp, stab_amp.sp, stab_core.sp) | pm_min_deg |
| startup | as_bias after supply ramps of 1 us and 1 ms | time_us |
| amp_ac | both amplifiers, .ac | test_path_error_db, amp_i_hys_step_db, r_hys_ohm, r_tsel_ohm |
| satdet | as_satdet with both amplifiers and reference detectors | vsat_margin_db, sat_hys_mv, vmin_above_rest_mv |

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
