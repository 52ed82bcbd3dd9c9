=========================
alarmsense design review
=========================

1. Result
=========

The plan was reviewed before design by reviewers who had only the specification and the plan.
They worked concrete cases by reading and arithmetic, with no circuit simulation, and reported
faults that they could show. A second reading of the plan added cases S1 and S2. Each finding is
listed below with its fix and the bench or row that covers it. A row named here is one of
signoff/alarmsense.toml; where the part that covers a finding is not built yet, the finding is on
the pending list (signoff/pending).

The table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gain errors were added 1:1, but a ratio error of x dB moves C-I by R/(R - k) x, about
       1.33 x; followers hold a 20 MHz composite lower than a sine, which put the first cut
       at -10.4 to -11 dB; whole load units centred only in 0.8 dB steps.
     - serious
     - Threshold budget in C-I dB with leakage and centring; load units fine enough for
       0.2 dB steps of C-I; Amp_I within 0.1 dB of linear at ss_cold; the bisection reports
       the midpoint of its last bracket.
     - threshold row (threshold bench, rise_db); the centring in notes/centring.md.
   * - R2
     - At a 5 mV carrier the second -3 dB segment is a release with HYS high; detectors only
       4 to 7.6 mV apart at 85 C against a 5.5 mV offset budget.
     - serious
     - HYS gain step of 1.2 to 1.5 dB; release rule for the detector separation; lo_ok
       judges both -3 dB segments. The first step run at ff_hot and 5 mV chattered on the
       release, because each HYS edge kicked the detectors; HYS now switches in about
       200 ns (notes/amp-hys-edge-kick.md).
     - decide_5mv_lo row (step bench, lo_ok over both -3 dB segments); hys_step row
       (bench/amp_ac.sp, 1.2 to 1.5 dB); hysteresis stretch row.
   * - R3
     - Switches at 0.9 to 1.1 V have no gate drive at ss_cold; a transmission gate at the
       input rectifies the interferer, and a HYS switch at the output common mode may not close.
     - serious
     - No transmission gate in the signal path; TEST inputs enter through second input pairs
       whose tails TSEL switches; the HYS switch sits across a degeneration unit near ground.
     - step, threshold and rejection at ss_cold; switch on-resistance printed by
       bench/amp_ac.sp; the tester sequence in test mode at tt, ss_cold and ff_hot
       (doc/tester.md, make tester STEP=all).
   * - R4
     - A constant-gm current scales every I x R by 0.57 to 0.67 at ss_cold: Amp_I compresses
       and VSAT falls under the bare 20 mV carrier's level, so SAT_S forces MODE_HI at -3 dB.
     - serious
     - Constant-gm current for the ladder only; amplifiers, bleeds and comparators on a
       swing-stable current; degenerated amplifiers; VSAT from a fully steered replica.
     - function and threshold rows at ss_cold; the step bench prints sat_s_seen and
       sat_i_seen; vsat_margin row (bench/satdet.sp, at least 3 dB); saturation rows (S1).
   * - R5
     - A constant-gm bleed falls to about 0.55 of typical at ss_cold, so the droop after
       -15 to -3 dB takes 15 to 21 us.
     - serious
     - Bleed from the swing-stable current, at least 25 mV/us at ss_cold counting every gate
       on the hold node; Amp_I limits near 1.5 times the threshold level.
     - settling row at every corner (step bench, settle_us).
   * - R6
     - A one-way ramp at the follower gates adds the Schmitt half-window and reads gate volts,
       so a design on budget read 9 to 10.7 mV.
     - serious
     - Ramp up and down at 0.2 mV/us or less, report the centre, refer it to the PD outputs
       by the followers' measured gain; window over preamp gain at most 1 mV.
     - offset row (offset bench, 30 samples); window_mv printed by the same bench.
   * - R7
     - Trials that all start in MODE_LO never cross the release, so the hysteresis has no
       figure.
     - minor
     - A second bisection whose trials start from MODE_HI at -15 dB.
     - threshold bench fall run; hysteresis stretch row.
   * - R8
     - Serial bisections with a start-up per trial came to 270 to 520 CPU minutes.
     - serious
     - One ngspice run per bisection with the controller in the run; rise and fall runs in
       parallel.
     - threshold bench (measure/threshold.py); CI wall time in the README.
   * - R9
     - An Icarus logic bench has no channel to check against.
     - minor
     - A real-valued SystemVerilog model of the channel in the logic bench.
     - logic_bench row (tools/logic_bench.py: bench/logic_tb.sv around the real-valued
       channel model bench/logic_channel.sv, checked every clock against a reference
       cycle model).
   * - R10
     - A PD level within its ripple of VSAT toggles SAT at 10 MHz and gives single-clock
       MODE_HI pulses.
     - serious
     - Comparator hysteresis of at least 10 mV; a SAT flag clears after 4 low samples.
     - rtl/as_logic.sv; sat_hysteresis row (bench/satdet.sp, at least 10 mV); the step
       bench counts every MODE_HI edge; logic_bench row, whose reference model clears a
       SAT flag only after 4 low samples and whose cases drive SAT_S and SAT_I pulses of
       set lengths.
   * - R11
     - The filter's RC spans 0.78 to 1.23 of typical, and 0.71 at low R, low C and -40 C,
       where the 20 MHz rejection is about 32.5 dB.
     - minor
     - Budget corrected; that crossing is run before the corners are closed.
     - rejection row at every corner; doc/corners.md gives 34.8 dB at that crossing
       (tt_cold_rclow, make corners).
   * - S1
     - A dead saturation detector passes every row: at a 40 mV carrier and C-I = -10 dB
       Amp_I limits, CMP stays low, and only SAT_S or SAT_I can raise MODE_HI.
     - serious
     - A run at every corner where the 40 mV, -10 dB case must set both flags and the
       20 mV, -9 dB case must leave them low.
     - saturation_flags and saturation_quiet rows (bench/saturation.sp, the whole channel
       with its logic, at every corner). saturation_flags was missed at ff_hot and is met
       since attempt 3 (F2 below).
   * - S2
     - Test mode never runs on transistors, so a miswired TEST pair passes every row; a
       sensitivity sweep with one in-band tone never flips and reads as sensitive to zero.
     - serious
     - A tester bench with TM high: 5 MHz gives MODE_LO, 20 MHz gives MODE_HI, then the
       amplitude sweep, with MODE_HI set by a 20 MHz tone and released before each level;
       TEST_OUT checked.
     - test_path row (bench/amp_ac.sp, Amp_I's TEST pair within 0.5 dB of its signal
       pair); the tester sequence with TM high (doc/tester.md, make tester STEP=all at
       tt, ss_cold and ff_hot): a 5 MHz tone gives MODE_LO, a 20 MHz tone MODE_HI, and each
       sweep level is released by a 20 MHz tone first and judged on MODE_HI and TEST_OUT.

2. Second round
===============

The first cut was run at the held levels, at no signal, in test mode and at crossings, and the
plan for the corners, the drawn core, the model and the logic was read again by a reviewer who had
only the specification, the plan, the kit notes and the project. The table below lists the
findings that the corner, mismatch and layout work answers, with the run or row that covers each.
T1, L1, P2, P8 and P9 belong to the model, the logic, the tester and the datasheet, and are in
section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F5
     - Six mismatch samples of the threshold at tt spread from -10.59 to -8.16 dB (sigma
       0.95 dB). Over 30 samples the gain ratio had a sigma of 0.565 dB: filter 0.426,
       Amp_S 0.323 and Amp_I 0.349 dB.
     - serious
     - The amplifiers' output mirrors went from L=0.25 to L=1, the ladder tails to L=2, and
       the bias block's beta multiplier to four units a device with four R_B units. The
       ratio's sigma is 0.193 dB (filter 0.178, Amp_S 0.096, Amp_I 0.072 dB), and nu_s = 500
       re-centres the threshold (notes/gain-ratio-matching.md, notes/centring.md).
     - ratio_mismatch row (bench/ratio.sp, sigma of 30 samples at most 0.333 dB, that is
       3 sigma within 1 dB); the threshold's mean and 3 sigma over 10 samples in
       doc/mismatch.md (make mismatch SEED=7): mean -9.08 dB and sigma 0.21 dB over 10
       samples at tt, -9.69 to -8.46 dB at 3 sigma.
   * - F1
     - With no signal MODE_HI toggled 67 times between 20 and 100 us at tt, because each HYS
       edge kicked the detectors and CMP, decided by offset alone, flipped back.
     - serious
     - A third comparator in as_satdet raises IDLE while HOLD_S lies under VMIN, the level
       of a replica detector about 5.5 mV above the rest level. While IDLE is set the logic
       holds DEC, HYS and MODE_HI high, so the loop has nothing to run on
       (notes/logic-idle-oscillation.md). The carrier floor is now what the sensitivity
       stretch row finds, 3.0 to 3.7 mV, and that stretch row is missed.
     - idle row at every corner (bench/idle.sp: no signal, a 0.1 mV carrier, a lone 30 mV
       interferer and a 100 mV carrier, no MODE_HI edge after the first 10 us of each and
       MODE_HI high in each). On the first cut the same bench gives 22 and 17 edges.
   * - F2
     - At ff_hot a 40 mV carrier at C-I = -10 dB set SAT_S but never SAT_I.
     - serious
     - Attempt 2 copied Amp_I's steering path into VSAT and failed, because Amp_I limits at
       a nearly fixed swing. Attempt 3 takes the VSAT shift from the switch unit less a
       quarter of the constant-gm unit, which follows Amp_I's limited level at the three
       corners (notes/satdet-flag-i-limit-replica.md, notes/satdet-flag-i-limit-tracking.md).
     - saturation_flags and vsat_margin rows at every corner; satdet and saturation at the
       crossings in doc/corners.md.
   * - F3
     - At 5 mV the held levels are only 8 to 12 mV apart, and no 5 mV run had mismatch.
     - serious
     - The step bench at 5 mV over 20 samples at tt and at ff_hot. Every sample decided
       right at both corners, so no design change followed.
     - doc/mismatch.md (make mismatch SEED=7).
   * - F4
     - The sensitivity figure had no offset in it.
     - minor
     - The step bench at 2.5 mV over 10 samples at tt. The carrier floor of F1 lies near
       3.3 mV at tt, so 8 of the 10 samples hold MODE_HI at -3 dB, the safe mode, and 2 decide
       right. Every sample gives MODE_HI at -15 dB.
     - doc/mismatch.md; the sensitivity stretch row.
   * - P1
     - A missing hold-capacitor unit moves no row, and a follower wired to the other
       detector crashes the benches, so neither is a layout fault that a run can catch.
     - serious
     - The layout fault is a metal1 link across two segments of the stage-2 load of the
       preamplifier. Its [[fault]] rebuilds the layout, and the offset row on the extracted
       core fails at 10.3 mV while every sample still flips CMP (notes/core-layout-fault.md).
     - tests/faults/core_load_link.patch, a [[fault]] of signoff/alarmsense.toml; the
       core's LVS fails on it as well.
   * - P3
     - Holding the last decision with no usable carrier keeps MODE_LO under a lone 20 MHz
       tone.
     - serious
     - MODE_HI with no usable input (F1). The tester judges each sweep level on TEST_OUT's
       CMP bit as well as on MODE_HI.
     - idle row (the lone 20 MHz stretch); doc/tester.md (make tester STEP=all).
   * - P4
     - The corner work was estimated at 3.6 to 3.9 h of runs.
     - serious
     - The mismatch counts are 10 threshold samples, 20 step samples at 5 mV at tt and at
       ff_hot, and 10 at 2.5 mV. The CI time is recorded.
     - the README's CI time; doc/mismatch.md.
   * - P5
     - The hold capacitors (44.7 um) and XCCS (32 um) exceed the 30 um limit of Magic's MIM
       generator, which clamps them silently.
     - serious
     - Every MIM of as_core above 30 um is four equal unit instances in the schematic, and
       the long preamplifier loads are equal series segments, drawn one for one.
     - the LVS of signoff/core.toml.
   * - P6
     - The crossings omitted fast and hot at low supply.
     - minor
     - Crossings: ss at -40 C and 1.62 V with res and cap low; ff at 85 C and 1.62 V with
       res and cap high; tt with res and cap each way; tt at -40 C with res and cap low.
     - signoff/crossings.toml and doc/corners.md (make corners).
   * - P7
     - A layout fault aimed at the threshold row reruns six long runs.
     - minor
     - The layout fault is aimed at the offset row.
     - the layout [[fault]].
   * - P10
     - The core's stability loops are simulated from the schematic, and could be called
       extracted.
     - minor
     - Each figure is labelled by the netlist that made it. bench/stab_core.sp includes the
       schematic of as_preamp, so pm_core stays a schematic figure.
     - the README's results table.

3. Third round
==============

The findings below were answered while the model, the logic's benches and flow, the tester
sequence and the datasheet were built. T1, L1, P2, P8 and P9 come from the second reading of the
plan. M1 to M4 were met in this work, each in a run named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the same tones on both inputs at -3 dB, each TM edge moved CMP and MODE_HI for
       6.05 us at tt, 6.45 us at ss_cold and 5.55 us at ff_hot (tester_tm bench). The pair
       that is switched on waits about 150 ns for its tail reference, so Amp_I's output
       common mode steps to 1.68 V and the detector holds it.
     - minor
     - A weaker TSEL buffer and the removal of the reference's pull-up changed nothing. A
       tail reference that always runs halves the wait but costs about 0.16 mW in normal
       operation, so it was not adopted for a wait met only in test mode. The tester waits
       8 us after raising TM (notes/tester-tm-edge-kick.md).
     - doc/tester.md (make tester STEP=all), which measures the wait at each corner.
   * - L1
     - RST_N drove every asynchronous reset directly, so its release could meet a clock edge
       and leave flops in different states.
     - serious
     - RST_N clears the logic at once and is released through a two-flop synchroniser whose
       output resets the rest.
     - logic_bench and logic_reset (reset mid-run, released 0.1 ns before and after a rising
       edge, the release latency checked every clock); flow_slack (recovery and removal at
       slow and fast).
   * - P2
     - A model fitted from an Amp_S run with its own nu never sees a slip in the channel, and
       a half-length load moves the threshold out of the search.
     - serious
     - The model bench instantiates as_channel and probes inside it, so every block run uses
       the parameters as instantiated. The model fault gives Amp_S 365 load units (30 %
       short). The threshold lands at -6.1 dB, not the -4.9 dB estimated, because Amp_S's
       bandwidth rises as its load shrinks.
     - tests/faults/amp_s_load_short.patch, which must fail threshold_model.
   * - P8
     - Two bisections that stop at 0.25 dB could read agreement_db 0.25 dB high.
     - minor
     - The model and the transistors are both bisected to 1/32 dB, the transistors within
       1 dB of the model's value (threshold_ctl with its bracket as parameters).
     - model_agreement row.
   * - P9
     - make datasheet read tables in build/, which a fresh clone lacks.
     - minor
     - tools/datasheet.py reads only committed tables (doc/signoff/, doc/tester.md,
       doc/corners.md, doc/mismatch.md, doc/decision_map.csv, doc/data/), each naming its
       run, and fails on a missing or garbled one.
     - make datasheet, which make check runs in CI; tests/test_datasheet.py.
   * - M1
     - With CMP already high when the 128-clock hold-off ends, MODE_HI dropped for 0.4 us
       while the debounce took the new value, so a static input gave a MODE_HI pulse.
     - minor
     - MODE_HI is held 4 clocks past the hold-off, while DEC is released after 128
       (notes/logic-holdoff-release-pulse.md).
     - logic_bench (the hold-off cases).
   * - M2
     - Over mismatch, 4 of 10 samples of the satdet bench printed no figures: the hysteresis
       sine was centred on the main instance's VSAT, not on that of the second instance
       whose comparator it drives.
     - minor
     - The sine is centred on the second instance's own VSAT.
     - make mismatch SETS=rows_satdet_tt (doc/mismatch.md, section 4).
   * - M3
     - Over 10 mismatch samples at tt, vsat_margin has a sigma of 0.85 dB, and 3 samples lie
       under 3 dB (least 2.36 dB), while every corner meets it on the nominal circuit.
     - minor
     - Nearly all of the spread came from the copies of VBN_SW that made the shift current
       (sense device, bias copy, diode and shift source, 24.5 mV of VSAT in a linear budget).
       The shift current now comes from a Vgs/R loop inside as_satdet with the bias loop's
       own unit device and resistor, copied by one large low-threshold pair, and the
       constant-gm subtraction went, since the loop's current times the string follows
       Amp_I's limited swing over the corners by itself. Over the same 10 samples the least
       margin is 3.68 dB and the sigma 0.09 dB (notes/satdet-vsat-mismatch.md, attempt 1).
     - vsat_margin row; make mismatch SETS=rows_satdet_tt (doc/mismatch.md); the loop's
       margin in the stability row and its start-up in the startup row.

4. Fourth round
===============

The built specification was read again as a design review and run from a clean clone and over
mismatch samples of each amplifier's operating point. The findings below were answered by the
offset loop of as_amp and the repairs that came with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - ``make typ`` on a fresh clone stopped at once with "layout of as_core: there is no
       file build/layout/as_core.mag", because typ, corners and mismatch depended on the
       logic build alone while every channel bench needs the drawn core.
     - serious
     - typ, corners and mismatch draw the core first, as check, model, tester and plot-data
       already did. ``make test``, ``make plots`` and ``make model`` install the Python
       packages that they import when the machine lacks them, and the tools' ``--no-run``
       stops with an error, writing nothing, where there is no last run to read.
     - ``make typ`` on a fresh clone with an empty HOME (README, section 4).
   * - G1
     - Over 30 mismatch samples of bench/amp_offset.sp (both amplifiers with as_bias, from
       a 1 kOhm source, each loading its detector) the resting XOP less XON had a mean and
       3 sigma of -433 to +463 mV in Amp_S and -87 to +104 mV in Amp_I at tt, and -465 to
       +493 mV and -97 to +116 mV at ss_cold. The followers' Vgs mismatch drives a DC
       current through the degeneration string, which the mirrors copy four times into the
       loads, and a gain switch that shorts three quarters of the string would quadruple it.
     - serious
     - A DC offset loop in as_amp_core senses XOP less XON with a degenerated pair,
       integrates it on MIM, and steers a difference current through two 16 kOhm resistors
       that split the followers' gate bias, so the correction lies at the gates and does not
       grow when the string is shortened. Its crossover is 31 to 33 kHz in both amplifiers
       with 76 deg or more, and it settles with about 5 us (notes/amp-offset-loop.md).
     - amp_offset_s and amp_offset_i rows (bench/amp_offset.sp, mean and 3 sigma of 30
       samples within 100 mV, at tt and ss_cold); the stability row, whose pm_amp_deg now
       includes the offset loop of each amplifier; the step bench, which starts from a supply
       ramp, at every corner.
   * - I1
     - The idle flag's margin at no signal had not been run over mismatch, so a sample whose
       VMIN lies near HOLD_S's rest level could let the HYS loop of F1 run again.
     - minor
     - None needed. Over 10 samples at tt and 10 at ss_cold the idle bench held MODE_HI high
       with no edge after the first 10 us of every stretch, and no sample had an edge in the
       last 10 us of one. VMIN lay 4.4 to 7.4 mV above a detector's rest level over the 10
       satdet samples at tt (mean 5.8 mV, sigma 0.8 mV).
     - make mismatch SEED=7 (doc/mismatch.md, idle flag at tt and at ss_cold; satdet at tt);
       the idle row at every corner.

5. Fifth round: signals with an envelope
========================================

Every row of the first four rounds was judged with single tones. A whole-channel run with a
16-tone carrier (0.25 to 4 MHz) and a 16-tone interferer (16 to 23.5 MHz), seeded phases, each
with the RMS of a single tone of the stated peak, counted MODE_HI edges in 100 us at tt on the
design of the fourth round. Cases O1 to O3 are its failures. At 8 mV and -3 dB, and at -12 and
-15 dB, it gave no edge. The plan that answers them (an idle dwell and a release dwell, with a
slower bleed and an exceed count on the SAT flags weighed) was then read by a reviewer who had
the specification, the plan, the earlier findings and the project, and E1 to E5 are that
reading's findings. The runs that cover them use the project's own 16-tone stimulus
(bench/envelope_tones.sp, seed 5813), not the tones of the first run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - 5 mV carrier at C-I = -3 dB: 26 MODE_HI edges in 100 us. The idle comparator followed
       the carrier's envelope nulls and was set 4 % of the time, and the idle flag set on its
       first high sample.
     - serious
     - The idle flag sets only after 16 IDLE samples high in a row. The longest IDLE run at
       5 mV and -3 dB on the project's tones is 8 samples at tt, 5 at ss_cold and 9 at ff_hot
       (notes/logic-envelope-chatter.md). With no signal IDLE is high without a break, so the
       flag still sets inside the hold-off and the F1 loop stays stopped.
     - envelope_hold row (bench/envelope.sp, 5 and 10 mV at -15 and -3 dB, no MODE_HI edge
       after the first 20 us of each stretch and the right level), at tt in CI; met at ss_cold
       and ff_hot by signoff sim of the same bench at 943b680. The logic testbench's idle runs
       of 15 and 16 samples and its envelope-null case; the idle row.
   * - O2
     - 20 mV carrier at -3 dB: 6 MODE_HI edges in 100 us. SAT_S followed the carrier's
       envelope peaks, about 44 mV with those tones, past VSAT and past the 28 mV top of the
       tone range.
     - minor
     - The release dwell bounds the edge rate. The range for signals with an envelope is
       stated in RMS terms in the datasheet. An exceed count of 4 in 16 samples was run
       against none and made no difference, because SAT_S never rose with the project's
       tones (peaks near 38 mV), so SAT_COUNT stays 1.
     - doc/envelope.md (make envelope, 20 mV at -3 dB, recorded); the logic testbench at
       SAT_COUNT 1 and 4.
   * - O3
     - 8 mV carrier at -6 dB: 4 MODE_HI edges in 100 us, with CMP following the ratio of the
       two envelopes (12 CMP edges).
     - minor
     - The release dwell merges bursts closer than 6.4 us. A half bleed in every detector
       removed the 4 edges in a schematic run but raised the 20 mV settling from 9.05 to
       10.55 us, halves the plan's droop rate at ss_cold and moves the threshold's centring,
       so it was not taken (notes/logic-envelope-chatter.md).
     - doc/envelope.md (5, 8 and 10 mV at -6 dB, 4 edges each, recorded; -12 dB and 8 mV at
       -3 dB, none).
   * - E1
     - With the release dwell the TM pulse ends 12.0 to 12.9 us after the TM edge against the
       tester's 8 us wait, and no 9 us sweep level can release before its judged window.
     - serious
     - The TM-edge wait is 14 us (measured 12.45, 12.85 and 11.95 us at tt, ss_cold and
       ff_hot), single tones are held 18 us, sweep levels 17 us, each judged over its last
       3 us (notes/bench-release-dwell-timing.md).
     - make tester STEP=all at tt, ss_cold and ff_hot (doc/tester.md, commit 53fb445): every
       step passes; the datasheet's waits come from that table.
   * - E2
     - The threshold bench's falling trials need 144 clocks or more with the dwell (at 80
       every falling trial reads high), and the added runs would take CI past its budget.
     - serious
     - Falling trials of 144 clocks, rising trials of 80; the search controllers' start wait
       cut from 300 to 240 clocks; the threshold stop lengthened to 170 us in the deck and to
       190 us in the model bench together; envelope_hold at tt alone in CI and envelope_near
       in make envelope. The KLU solver was tried for CI time and slowed the threshold bench
       several times over, so it was taken out again (notes/bench-klu-solver.md).
     - threshold, hysteresis, sensitivity and model rows in CI (at tt before CI, by signoff
       sim: rise -8.91 dB, fall -7.22 dB, sensitivity 3.63 mV, agreement 0.22 dB, each as
       before the dwell); CI time and CPU in the README.
   * - E3
     - A release dwell merges only events less than about 6.8 us apart, while the SAT_S
       events at 20 mV and the DEC pulses at 8 mV and -6 dB came 33 and 50 us apart, so their
       edges stay and each wrong-mode pulse grows to about 7 us.
     - serious
     - The idle dwell for the nulls, the release dwell as a bound on the edge rate, the slower
       bleed and the exceed count weighed by runs (O2, O3), and the range for signals with an
       envelope stated in RMS terms.
     - envelope_hold gated; the -6 dB and 20 mV cases printed in doc/envelope.md and the
       datasheet.
   * - E4
     - The gain switch's sequence of 20, 1.5, 5, 20 and 1 mV makes three gain changes, not
       two.
     - minor
     - Three are expected.
     - The gain_switching row, which comes with the gain switch; not built yet.
   * - E5
     - With the release dwell the F1 loop (DEC edges about 1.2 us apart) would keep MODE_HI
       high, so the idle row could pass a sample whose HYS oscillates.
     - minor
     - The idle bench counts HYS edges after each stretch's settle time, and idle_ok needs
       none.
     - idle row (bench/idle.sp, measure/idle.py) at every corner; its tests in
       tests/test_measure.py.

6. Sixth round: the gain switch
===============================

The plan for the gain switch (both amplifiers stepped by the same 12 to 14 dB from the logic's
gain state) was read before design, and G2 to G5 and D4 are that reading's findings, with D2
from the reading of the drawn pair. E4 of the fifth round also belongs here. The table says
what the channel holds now and which runs cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G2
     - The tester starts with its inputs idle, so the channel enters high gain before the first
       tone, and at 10 mV SAT_S brings it down inside the judged window.
     - serious
     - Retime each tester level for a down switch, its settle window and the release dwell,
       record TEST_OUT[3] (the gain) in each judged window, and add a high-gain step.
     - Not covered yet: the tester sequence is unchanged (signoff/pending, tester_gain).
       TEST_OUT[3] carries the gain while TM is high (rtl/as_logic.sv, logic testbench).
   * - G3
     - The gain switch's rows add about 45 CPU minutes to CI.
     - serious
     - Only what fits goes into CI; the rest to make targets with recorded results.
     - The amplifier rows (gain_step_s, gain_step_i, hys_step_high) run in CI in seconds. The
       envelope_hold bench left CI for make envelope. The whole-channel rows are not yet in
       CI (signoff/pending). CI time and CPU in the README.
   * - G4
     - The followers' own output impedance is a quarter of a shortened string, so a step sized
       without it falls under 12 dB at ff_hot.
     - serious
     - The high-gain shunt across each degeneration string is sized with that impedance
       included; HYS steps a part of the shunt, near 1.37 dB.
     - gain_step_s and gain_step_i at every corner (13.00 / 12.98 dB at tt, 13.78 / 13.75 dB
       at ss_cold, 12.10 / 12.09 dB at ff_hot, signoff sim of amp_ac on 1d17e35, schematic) and
       hys_step_high (1.34 to 1.42 dB).
   * - G5
     - Near the floor the followers average the noise's mean square, so a peak referral of the
       noise overstates the held-level shift.
     - minor
     - Refer the .noise output through the detector's own law, and check with a seeded
       transient.
     - Not covered yet (signoff/pending, noise_shift).
   * - D4
     - The offset loop's gain runs through the amplifier's, so a 12 to 14 dB step would move its
       crossover from 31 kHz toward the input coupling's pole.
     - serious
     - GAIN switches three more load fingers in each sense branch of the loop's
       transconductor, which takes the copies' share, and with it the integrator's gm, down by
       four. No switch sits at XRGP and XRGN.
     - Built in as_amp. The stability row still probes low gain only (signoff/pending,
       stability_high_gain).
   * - D2
     - amp_ac read the TSEL and HYS switch resistances as device parameters, which an
       extracted netlist renames.
     - serious
     - The reads are gone from amp_ac, which prints gains alone.
     - amp_ac rows at every corner. startup.sp still reads as_satdet's loop currents as
       device parameters, which stays until as_satdet is drawn.
   * - E4
     - The gain_switching sequence makes three gain changes, not two.
     - minor
     - Three are expected.
     - Not covered yet (signoff/pending, gain_switching).
