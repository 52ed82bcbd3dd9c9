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
the tester inputs. MODE_HI rises at once on any of its causes and falls only after every cause
has been clear for 64 samples (6.4 us), and the idle flag sets only after 16 samples in a row,
so that carriers and interferers with an envelope (OFDM) do not make the mode chatter.

```
 INP,INN ─||─┬─ as_lpf3 (7 gm cells, TEST pair) ─ Amp_S (as_amp) ─||─┐   as_core
 TEST_INP,N ─┤                                                     ├─ PD_S ─┐
             └──────────────────── Amp_I (as_amp, HYS) ────────────||─┤        ├─ as_preamp ─ as_schmitt ─ CMP
                                                                    └─ PD_I ─┘
 as_bias     start-up, constant-gm current (ladder), Vgs/R current (amplifiers, bleeds, comparators), VBIN, VPDB
 as_satdet   replica followers set VSAT and VMIN; comparators give SAT_S, SAT_I and IDLE
 as_logic    synchronisers, debounce, SAT and idle flags, gain state (GAIN to both amplifiers), MODE_HI, HYS, TSEL, TEST_OUT
```

## 1. Pins

The macro has the pins below. Amplitudes are peak differential, of the source's open-circuit
voltage.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | I-path mixer output, 1 kOhm differential source at 0.9 V common mode |
| TEST_INP, TEST_INN | input | tester input, taken by both paths while TM is high |
| CLK | input | 10 MHz clock |
| RST_N | input | reset, active low, asserted at once and released through a two-flop synchroniser |
| TM | input | test mode |
| Q_HI | input | Q-path decision, ORed into MODE_HI |
| MODE_HI | output | high selects the mixer's high-linearity mode |
| TEST_OUT[3:0] | output | the gain state, and SAT_I, SAT_S and CMP synchronised, while TM is high; else 0 |
| VDDA, VDDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of commit 318ab5e
(`signoff run signoff/alarmsense.toml`, then `signoff run signoff/core.toml`, 2026-12-23), which
holds the gain switch in as_amp and as_logic. It exited 0 with SIGNOFF PASS for the channel
(30 of 30 spec items in 4752 s, 4 of 4 faults caught in 1224 s) and for the core, in 6010 s and
628.2 CPU minutes on 8 cores, over the aim of 30 minutes and 200 CPU minutes (signoff/pending,
ci_time). The table gives each row's worst figure at each corner. tools/results_table.py wrote it
from that run's spec/table.md and spec/values.csv. The offset row is the 3-sigma range of 30
mismatch samples at tt, the amp_offset rows the 3-sigma ranges of 30 samples at tt and at
ss_cold (low gain), and ratio_mismatch the sigma of 30 samples at tt. envelope_hold no longer runs
in CI; make envelope runs it at the three corners, and it has not been run on the gain switch.

as_core is drawn, and every bench that contains it simulated Magic's extraction of the layout
(capacitance only), while the other blocks are schematics with junction areas and estimated wire
loads. The From column says so. signoff's own status text calls such a row "met on the
schematic", because the rest of the channel is schematic. The stability bench probes the core's
common-mode loop in the schematic of as_preamp, so its figure is schematic.

| Row | Limit | tt | ss_cold | ff_hot | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| threshold | at least -11, at most -7 | -8.906 | -8.531 | -9.281 | dB | schematic, extracted core | met on the schematic |
| decide_5mv_lo | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| decide_5mv_hi | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| offset | at least -8, at most 8 | -3.85 to 3.726 |  |  | mV | schematic, extracted core | met on the schematic |
| rejection | at least 30 | 44.28 | 40.7 | 44.64 | dB | schematic, extracted core | met on the schematic |
| settling | at most 20 | 9.151 | 9.551 | 8.751 | us | schematic, extracted core | met on the schematic |
| power | at most 2.5 | 1.708 |  |  | mW | schematic, extracted core | met on the schematic |
| model_agreement |  | 0.2188 |  |  | dB | schematic, extracted core |  |
| threshold_model | at least -11, at most -7 | -8.766 |  |  | dB | schematic, extracted core | met on the schematic |
| function_typ | at least 1 | 1 |  |  |  | schematic, extracted core | met on the schematic |
| function | at least 1 | 1 | 1 | 1 |  | schematic, extracted core | met on the schematic |
| stability | at least 45 | 54.57 | 56.16 | 55.16 | deg | schematic | met on the schematic |
| startup | at most 10 | 0 | 0.05796 | 0 | us | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  |  | configured | met |
| flow_routed | at most 0 | 0 |  |  |  | configured | met |
| flow_slack | at least 0 | 0.2121 |  |  | ns | configured | met |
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

The sensitivity stretch row is met at 0.63 to 0.93 mV with the gain switch. The sensitivity
bench's trials do not yet leave room for an up switch, its settle window and the release dwell,
so the path of its search through the two gains has not been read (signoff/pending,
sensitivity_high).

In the clean-clone run of 007f5f8 the drawn core passed signoff/core.toml at the three corners: zero DRC errors in KLayout and
Magic, an LVS match of 104 devices and 11 ports, and the Schmitt window referred to the detector
outputs of 0.53 to 0.58 mV on the extracted core (at most 1 mV). Its area is 35743 um2, and
doc/core_layout.png shows it: the hold-capacitor array with dummy columns, the follower quad and
the two bleed stacks, and the preamplifier's pairs in ABBA groups with dummies.

The four planted faults failed their rows in the clean-clone run of 007f5f8 (section 5), and the logic fault fails the logic testbench with 212 failures (tools/logic_bench.py on a copy of 1d17e35 with the fault patch). tests/faults/lpf_bridge_crossed.patch
cross-wires the filter's bridging capacitors and fails the rejection row. The layout fault
tests/faults/core_load_link.patch links two segments of a preamplifier load in the layout
script, and the offset row on the extracted core fails.

The corners and crossings are in doc/corners.md (make corners, commit 42f5c66, the same circuit
as 6505532). That run predates the offset loop of as_amp and the VSAT loop of as_satdet and was
not repeated on them. Every row that those benches judged was met at all eight corners. The
closest were the threshold at -8.34 dB at ff_hot_lowv (ff, 1.62 V, 85 C, passives high),
vsat_margin at 3.06 dB at the same crossing, and rejection at 34.8 dB at the lowest RC
(tt_cold_rclow). A block deck of as_bias and as_satdet puts the new VSAT 8 mV higher at
ff_hot_lowv than before (notes/satdet-vsat-mismatch.md). make corners was not run on the
dwells of as_logic either, so the envelope bench has not been run at the five crossings.

The mismatch samples are in doc/mismatch.md (make mismatch SEED=7, schematic with the extracted
core). The threshold, 5 mV, idle and satdet sets were run on 20de81d, which holds both loops but
not the dwells of as_logic, and they were not run again with the dwells;
the later commits split as_satdet's ports for the stability bench and change no device. Over
10 samples at tt the threshold's mean is -9.00 dB with a sigma of 0.18 dB, -9.55 to -8.45 dB at
3 sigma. Every one of 20 samples at 5 mV decided right at tt and at ff_hot. The idle bench held
MODE_HI high with no late edge in every one of 10 samples at tt and 10 at ss_cold. vsat_margin
is met by all 10 satdet samples at tt (least 3.72 dB, sigma 0.10 dB), against 3 of 10 under
3 dB before the VSAT loop. The 2.5 mV set and the other rows' sets were not run again, so they
name the earlier commits that made them: at 2.5 mV, 2 of 10 samples decided right and 8 held
MODE_HI under their idle floor, so the sensitivity is 3.3 to 3.7 mV on the nominal circuit and
the floor moves with mismatch. Each table names the commit and command that made it.

The tester table (doc/tester.md) is from make tester STEP=all at tt, ss_cold and ff_hot on
53fb445, which holds both loops and the dwells. Every step passed at every corner with the
14 us wait after the TM edge (the last MODE_HI edge came 11.95 to 12.85 us after it). The
sweep, in steps of 0.5 mV, found 4.5, 4.0 and 4.5 mV, the idle floor of each corner.

The signals with an envelope are judged by the envelope bench, whose 16-tone carrier and
interferer each have the RMS of a single tone of the stated peak. Its last runs, in the CI run of
dd6e31c at tt and by signoff sim at ss_cold and ff_hot on 943b680 (both before the gain switch),
met envelope_hold, with no MODE_HI edge in the judged part of any stretch. It now runs outside CI,
in make envelope. Near the threshold (doc/envelope.md, make envelope
at tt on 943b680) MODE_HI made 4 edges in about 100 us at C-I = -6 dB at 5, 8 and 10 mV, none at
-12 dB, and none at 8 and 20 mV at -3 dB. The 20 mV case peaks near 38 mV, past the top of the
tone range, and is recorded only. notes/logic-envelope-chatter.md weighs a slower bleed and an
exceed count on the SAT flags, neither of which was taken.

## 3. Design notes

The blocks follow the architecture, with the departures below. Each figure is from the
schematic, in the block's own bench named in the table, at tt unless a corner is given.

| Block | Departure | Effect | Bench |
|---|---|---|---|
| as_lpf3 | the passband gain at 5 MHz is -2.5 dB, where the plan assumed about 0 dB | Amp_S has more load units (nu = 500) to keep G_S L near 25 | lpf_ac |
| as_lpf3 | 35.4 dB from 15.3 MHz, against 36 dB | the 20 MHz rejection of the carrier path is still 43.7 dB (rejection row) | lpf_ac |
| as_amp | each input device is a super source follower, biased from a local replica, so VBIN is not used inside as_amp | Amp_I is 0.09 dB from linear at 75 mV and limits hard | amp_tran |
| as_amp | Amp_I limits when its mirror gates leave their loops, at a nearly fixed 0.93 V differential, not at its steered current | VSAT's shift is the current of a Vgs/R loop inside as_satdet times a string of the same poly, which follows that limit within 1.5 % at ss_cold and ff_hot (notes/satdet-flag-i-limit-tracking.md, notes/satdet-vsat-mismatch.md) | satdet |
| as_amp | Amp_S's bandwidth is 21 MHz, not 25 MHz, after the common-mode lead capacitors | more rejection at 20 MHz; a single pole at 21 MHz takes 0.2 dB at 5 MHz | amp_ac |
| as_amp | the output mirrors are L=1 for matching, so Amp_I's bandwidth is 87 MHz, not 100 MHz | 0.24 dB less gain at 20 MHz, fixed over the corners and taken up by the centring | amp_ac |
| as_amp | a DC offset loop senses XOP less XON, integrates it on MIM and splits the followers' gate bias through two 16 kOhm resistors (notes/amp-offset-loop.md) | the resting differential's 3 sigma falls from about 460 mV to 26 mV in Amp_S; a 31 kHz high-pass corner with 76 deg or more; 2.5 uA an amplifier | amp_offset, stability |
| as_bias | the beta multiplier has four units in each device and four R_B units, at one unit's current density | the ladder's gm spread over mismatch halves; the gain ratio's sigma is 0.19 dB | ratio |
| as_bias | VPDB is 0.88 V rather than 0.80 V | the hold level at rest is near 0.27 V | startup |
| as_logic | the idle flag sets after 16 high samples in a row, and MODE_HI falls only after every cause has been clear for 64 samples (notes/logic-envelope-chatter.md) | no MODE_HI edge on 16-tone signals at 5 and 10 mV at -3 and -15 dB; every release 6.4 us later, so the settling row reads about 9 us | envelope, step |
| as_satdet | an idle comparator, not in the plan, holds MODE_HI high while HOLD_S lies under VMIN, about 5.5 mV above its rest level | no MODE_HI oscillation with no usable input; the carrier floor of 3 to 3.7 mV sets the sensitivity | idle, sensitivity |

The threshold is centred by the count of load units of Amp_S (notes/centring.md), and the
sizing for matching is in notes/gain-ratio-matching.md.

## 4. Use

The commands below do all the set-up on a fresh clone. `make typ` on a fresh clone of 669281b
with an empty HOME built the logic and the core's layout and ran the step bench at tt with
both carriers: exit 0, every decision right, in 376 s of wall time and 10.5 CPU minutes on an
8-core machine shared with a mismatch run.

| Command | What it does |
|---|---|
| `make typ` | builds the logic for the benches and runs the whole channel at the typical corner, with a 5 MHz carrier and a 20 MHz interferer stepping C-I through -3, -15 and -3 dB |
| `make check` | runs the tests, writes the datasheet, draws the core, then `signoff run signoff/alarmsense.toml` over every corner and `signoff run signoff/core.toml` |
| `make core` | draws as_core (layout/core.tcl in Magic), extracts it, runs signoff/core.toml and the offset and threshold benches on the extracted core |
| `make corners` | every sign-off bench but sensitivity and power at the three corners and five crossings (signoff/crossings.toml), into doc/corners.md |
| `make mismatch SEED=7` | fixed-seed mismatch samples of the whole channel and of every other row at tt, into doc/mismatch.md; `SETS="..."` runs some sets alone |
| `make envelope` | the envelope_hold row at tt, ss_cold and ff_hot (signoff/envelope.toml, tables into doc/signoff/envelope/), then the multi-tone bench at tt near the threshold (5, 8 and 10 mV at -6 and -12 dB, 8 and 20 mV at -3 dB), MODE_HI edges in 100 us each, into doc/envelope.md |
| `make model` | fits model/alarmsense.va from block runs of the channel at tt (each amplifier's gain step included), bisects the threshold on the model and on the transistors to 1/32 dB, and writes the decision map of both gains over 0.5 to 40 mV, doc/decision_map.csv and .png |
| `make tester STEP=all` | the production test sequence on transistors with TM high (STEP is tm, lo, hi, sweep or all; `CORNERS=tt,ss_cold,ff_hot`), into doc/tester.md |
| `make logic`, `make flow` | the logic's Icarus testbench and its OpenROAD flow, as sign-off runs them |
| `make datasheet` | doc/datasheet.md from the committed tables |
| `make signoff-tables RUN="..."` | copies the last sign-off run's results tables into doc/signoff/, with the run that made them |
| `make plot-data`, `make plots` | the plot tables in doc/data/ (ngspice) and the PNG plots (matplotlib) |

`make corners`, `make mismatch`, `make envelope`, `make model`, `make tester` and `make plot-data`
run outside CI. On an 8-core machine shared with the other runs, make corners took 89 minutes and make
mismatch about 110 minutes. `tools/corners.py --no-run`, `tools/mismatch.py --no-run` and
`tools/tester.py --no-run` write their tables again from the last run's logs.

The tools below must be on PATH. They come with the chip machine image, and `.ci/run` checks
for each of them and stops if one is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and Icarus's libvvp | every bench |
| Icarus Verilog 13 | the logic in the benches |
| Yosys with read_slang | the logic as kit cells for the power bench |
| OpenVAF | the Verilog-A model, compiled to OSDI by the model bench |
| OpenROAD and OpenROAD-flow-scripts at $FLOW_HOME (sky130hd) | the logic's flow |
| Magic, Netgen and KLayout | the core's layout, its DRC, LVS and extraction |
| SKY130 (sky130A) under $PDK_ROOT | device models, standard cells and Magic's device generators |
| Python 3 with pytest and NumPy | measurements, the model's fit and their tests |
| matplotlib | the PNG plots only (`make plots`, `make model`); not used by CI |

`signoff run` ends in SIGNOFF OPEN while rows stand in signoff/pending; nothing here is signed
off until it ends in SIGNOFF PASS.

CI runs `.ci/run`, which installs pytest, checks for the tools above, runs `make check` with an
empty HOME and prints signoff/pending, its wall time and its CPU time. On a clean clone of
007f5f8, with the offset loop, the VSAT loop and the 60 amp_offset samples, it ended in SIGNOFF
PASS for both configurations in 2559 s and 192.7 CPU minutes, on an 8-core machine that a
mismatch run shared for its first 35 minutes, so that wall time is not the figure of an idle
machine. A second clean clone, of 7fb4052 (the same circuit and tables, before the sign-off
tables were copied), ended the same way on the idle machine in 1702 s and 170.1 CPU minutes.
Earlier runs on an idle machine took 1382 s and 131.6 CPU minutes (ce44761) and 1476 s
and 140.7 CPU minutes (e491b23). With the dwells of as_logic the clean-clone run of dd6e31c took
5210 s and 554.2 CPU minutes, over the aim; signoff/pending (ci_time) gives the causes found. On a 2-core machine the CPU time of 007f5f8 comes to about
100 minutes.

## 5. Benches

The benches below are the ones that sign-off runs. Each whole-channel bench starts from a supply
ramp, runs the logic in d_cosim with Icarus, and feeds the channel from a 1 kOhm differential
source.

| Bench | Circuit and stimulus | Figures |
|---|---|---|
| step | whole channel with its logic; C-I of -3, -15 and -3 dB at a 5 or 20 mV carrier | correct, lo_ok, hi_ok, settle_us |
| threshold | whole channel; one run of rising trials (80 clocks) from MODE_LO and one of falling trials (144 clocks, for the release dwell) from MODE_HI, each bisected to 0.25 dB by a controller in the run | rise_db, fall_db, hysteresis_db |
| sensitivity | whole channel; the carrier bisected to 0.25 dB, each level judged at -15 dB and again at -3 dB | carrier_mv |
| saturation | whole channel; 20 mV at -9 dB, then 40 mV at -10 dB | quiet_ok, flags_ok |
| idle | whole channel; no signal, a 0.1 mV carrier, a lone 30 mV interferer and a 100 mV carrier, 30 to 40 us each; MODE_HI and HYS edges after the first 10 us of each | edges_1 to edges_4, hys_edges_1 to hys_edges_4, high_1 to high_4, idle_ok |
| envelope | whole channel; the 16-tone carrier and interferer of bench/envelope_tones.sp (seed 5813, each with the RMS of a tone of the stated peak), 5 and 10 mV at -15 and -3 dB, 40 us each, at tt | edges after the first 20 us and level of each stretch, envelope_ok |
| power | the macro with its logic as synthesised kit cells, 20 mV carrier at -3 dB | total_mw |
| rejection | whole channel, .ac of the filter and Amp_S | rejection_db, loss_5m_db |
| offset | as_core with as_bias; the I side ramped up and down at 0.2 mV/us | decision_mv, window_mv |
| stability | each CMFB, bias and offset loop opened with Tian's probe (bench/stab_lpf.sp, stab_amp.sp, stab_core.sp) | pm_min_deg |
| amp_offset | both amplifiers with as_bias from a 1 kOhm source, each loading its detector, after a supply ramp; 30 mismatch samples at tt and ss_cold | amp_offset_s_mv, amp_offset_i_mv |
| startup | as_bias after supply ramps of 1 us and 1 ms | time_us |
| amp_ac | both amplifiers, .ac | test_path_error_db, amp_i_hys_step_db, r_hys_ohm, r_tsel_ohm |
| satdet | as_satdet with both amplifiers and reference detectors | vsat_margin_db, sat_hys_mv, vmin_above_rest_mv |
| ratio | .ac of the filter and Amp_S at 5 MHz over Amp_I at 20 MHz, each loaded by its detector | ratio_db, lpf_gain_db, amp_s_gain_db, amp_i_gain_db |
| model | command at tt; block runs of as_channel probed inside it (filter .ac, amplifier and detector steps, the comparator's offset and window) fit model/alarmsense.va; the threshold bisected on the model, then on the transistors within 1 dB of it, both to 1/32 dB | threshold_db, transistor_db, agreement_db |
| logic | command run once; the Icarus testbench of rtl/as_logic.sv around a real-valued channel model (bench/logic_channel.sv), checked every clock against a reference cycle model, with directed cases of both dwells, and a reset test; it runs with SAT_COUNT 1 and 4 and sums the figures | failures, unknown_outputs |
| flow | command run once; as_logic through the stock OpenROAD flow on sky130hd with slow and fast corners, then OpenSTA with a 5 % derate | route_violations, worst_slack_ns |

signoff/core.toml runs the offset bench on the extracted core alone, for the window row.

The planted faults are below. Each is a [[fault]] of signoff/alarmsense.toml.

| Patch | Slip | Row it must fail |
|---|---|---|
| tests/faults/lpf_bridge_crossed.patch | the filter's bridging capacitors cross-wired | rejection |
| tests/faults/core_load_link.patch | a metal link across two segments of a preamplifier load in the layout script; the fault draws the layout again | offset |
| tests/faults/amp_s_load_short.patch | Amp_S's load string 30 % short (365 units), which the model takes from the channel | threshold_model |
| tests/faults/logic_debounce_short.patch | the comparator debounce ends one sample early | logic_bench |

## 6. Layout of the repository

The repository holds the folders below.

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit per block; as_channel.spice is the analog top, alarmsense.spice the macro |
| rtl/ | as_logic.sv, the mode logic |
| model/ | alarmsense.va, the Verilog-A model of the channel |
| flow/ | the OpenROAD flow's design configuration, constraints and sign-off timing script |
| bench/ | ngspice decks, the shared fixtures of the channel and tester benches, the search controllers, and the logic's testbench with its channel model |
| measure/ | Python that reads the decks' output and prints figures |
| layout/ | core.tcl, which draws as_core with Magic's sky130 device generators, and plot.py, which made doc/core_layout.png |
| tests/ | tests of measure/ and tools/, their cases, and planted faults |
| signoff/ | the configurations of the channel, the core and the crossings, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the model, the corner, mismatch and tester tables, the decision map, the committed sign-off tables, plot data and plots |
| notes/ | one note per design failure, with its cause and fix |
| tools/ | the converter from the synthesised logic to SPICE, the results table, the corner, mismatch and tester runs, the logic bench and flow scripts, the decision map, the datasheet and plots |
