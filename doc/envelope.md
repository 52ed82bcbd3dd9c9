# alarmsense MODE_HI on multi-tone signals near the threshold

## 1. Runs

The table was written by tools/envelope_near.py (`make envelope`)
on 2026-12-23 from the decks of commit 943b680, read again from its folders at commit 511bf02.
Each case is one run of bench/envelope_near.sp at tt through `signoff sim`, on the schematic
with the extracted core. The carrier and the interferer are the 16-tone sums of bench/envelope_tones.sp, and a
carrier level is the peak of a single tone of equal RMS. MODE_HI is counted from the end of
a 20 us lead-in or from its first fall after reset, whichever is later, to the end of the
120 us run, so the window lasts 98 to 100 us.

## 2. Figures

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
