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
       bench/amp_ac.sp; the tester bench in test mode is not built yet (pending).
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
     - logic_bench row; not built yet (pending).
   * - R10
     - A PD level within its ripple of VSAT toggles SAT at 10 MHz and gives single-clock
       MODE_HI pulses.
     - serious
     - Comparator hysteresis of at least 10 mV; a SAT flag clears after 4 low samples.
     - rtl/as_logic.sv; sat_hysteresis row (bench/satdet.sp, at least 10 mV); the step
       bench counts every MODE_HI edge; the logic bench case is not built yet (pending).
   * - R11
     - The filter's RC spans 0.78 to 1.23 of typical, and 0.71 at low R, low C and -40 C,
       where the 20 MHz rejection is about 32.5 dB.
     - minor
     - Budget corrected; that crossing is run before the corners are closed.
     - rejection row at every corner; the crossing runs are not done yet (pending).
   * - S1
     - A dead saturation detector passes every row: at a 40 mV carrier and C-I = -10 dB
       Amp_I limits, CMP stays low, and only SAT_S or SAT_I can raise MODE_HI.
     - serious
     - A run at every corner where the 40 mV, -10 dB case must set both flags and the
       20 mV, -9 dB case must leave them low.
     - saturation_flags and saturation_quiet rows (bench/saturation.sp, the whole channel
       with its logic, at every corner). saturation_flags is missed at ff_hot, where SAT_I
       stays low (pending, notes/satdet-flag-i-at-ff-hot.md).
   * - S2
     - Test mode never runs on transistors, so a miswired TEST pair passes every row; a
       sensitivity sweep with one in-band tone never flips and reads as sensitive to zero.
     - serious
     - A tester bench with TM high: 5 MHz gives MODE_LO, 20 MHz gives MODE_HI, then the
       amplitude sweep, with MODE_HI set by a 20 MHz tone and released before each level;
       TEST_OUT checked.
     - test_path row (bench/amp_ac.sp, Amp_I's TEST pair within 0.5 dB of its signal
       pair); the tester bench is not built yet (pending, with the release before each
       sweep level in its description).
