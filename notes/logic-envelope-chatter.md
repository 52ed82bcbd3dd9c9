# MODE_HI chattered on signals with an envelope

Every row had been judged with single tones. A whole-channel run with a 16-tone carrier (0.25 to
4 MHz) and a 16-tone interferer (16 to 23.5 MHz), seeded phases, each with the RMS of a single tone
of the stated peak, counted MODE_HI edges in 100 us at tt on the logic of the offset-loop design:
26 at 5 mV and C-I = -3 dB, 6 at 20 mV and -3 dB, 4 at 8 mV and -6 dB, none at 8 mV and -3 dB or
at -12 and -15 dB. The detectors follow the envelope within about a microsecond, so the idle
comparator saw the carrier's envelope nulls (set 4 % of the time), SAT_S its peaks past VSAT, and
CMP the ratio of the two envelopes.

Fix, in as_logic:

| Rule | Value | Reaches |
|---|---|---|
| idle dwell | the idle flag sets after 16 IDLE samples high in a row | envelope nulls of a small carrier |
| release dwell | MODE_HI falls after every cause (hold-off, DEC, both SAT flags, the idle flag, Q_HI) has been clear for 64 samples | bursts closer than about 6.4 us, and it bounds the edge rate |

MODE_HI still rises on any cause at once. The SAT flags still clear after 4 low samples.

The dwell of 16 was set from the project's own 16-tone stimulus (bench/envelope_tones.sp). The
longest run of IDLE high at 5 mV and -3 dB was 8 samples at tt, 5 at ss_cold and 9 at ff_hot, and
none at 10 mV, so 16 leaves a margin of 1.8 at the worst corner. With no signal IDLE is high
without a break, and the flag still sets inside the 128-clock hold-off. On the new logic the
envelope bench gave no MODE_HI edge in the judged part of any stretch at tt, ss_cold and ff_hot,
and the idle bench no MODE_HI or HYS edge at tt.

## The two means not taken

An exceed count on the SAT flags (SAT_COUNT of the last 16 samples high before a flag sets) was
run at 20 mV and -3 dB with SAT_COUNT = 1 and 4. With the project's tones the carrier peaks near
38 mV, and SAT_S never rose in either run, so no run needs the count. The peaks of the earlier
tones (about 44 mV) lie past the top of the tone range, where MODE_HI high is the safe mode, and
the count would slow every attack by its length. SAT_COUNT stays 1, the old behaviour. The
parameter is kept, and the logic testbench runs with 1 and with 4. With SAT_COUNT = 4 the
saturation bench still gave flags_ok = 1 at tt.

A bleed of half the current in every as_pd (the bleed stack of 16 units in place of 8, schematic
core) was run at 8 mV and -6 dB for 100 us. It gave no MODE_HI edge where today's bleed gives 4,
with MODE_HI low throughout. The step bench's settling at 20 mV rose from 9.05 to 10.55 us and at
5 mV from 8.35 to 8.95 us, with every decision right. It was not taken, because it halves the
droop rate that the plan's settling budget asks for at ss_cold (25 mV/us), moves the
detectors' response to a 20 MHz composite and so the centring of the threshold, which was not
run with it, and changes the drawn core. At -6 dB, 3 dB from the threshold, the ratio of the two
envelopes crosses the threshold within the run, so that case stays recorded, not gated
(doc/envelope.md).
