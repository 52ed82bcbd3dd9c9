# alarmsense tester sequence

Written by tools/tester.py on 2026-12-23 from commit 53fb445, read again from the logs of its last run.
The command was `make tester STEP=all CORNERS=tt,ss_cold,ff_hot`. Every figure is from the transistor-level channel with its logic
in d_cosim, the core as extracted from its layout and the other blocks as schematics,
run by `signoff sim signoff/tester.toml`.

## 1. Sequence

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

## 2. Wait after a TM edge

With the same 20 mV carrier at C-I = -3 dB on both input pairs, TM rises at 20 us and falls at
40 us. Each figure is the time from the TM edge to the last edge of CMP or MODE_HI, which
both end low. The sequence must wait at least the longest of them.

| Corner | TSEL after TM (ns) | CMP rise (us) | MODE_HI rise (us) | CMP fall (us) | MODE_HI fall (us) | Wait (us) | Sequence wait (us) | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 251 | 5.38 | 12.45 | 5.38 | 12.45 | 12.45 | 14 | PASS |
| ss_cold | 252 | 5.81 | 12.85 | 5.81 | 12.85 | 12.85 | 14 | PASS |
| ff_hot | 252 | 4.91 | 11.95 | 4.90 | 11.95 | 11.95 | 14 | PASS |

## 3. Single tones

A 5 MHz tone of 20 mV must give MODE_LO and a 20 MHz tone of 20 mV MODE_HI, each with
TEST_OUT's CMP bit equal to the decision and both saturation bits low.

| Step | Corner | MODE_HI | TEST_OUT (SAT_I SAT_S CMP) | Bits compared | Result |
|---|---|---|---|---|---|
| lo (5 MHz) | tt | 0 | 0 0 0 | 78, 0 wrong | PASS |
| lo (5 MHz) | ss_cold | 0 | 0 0 0 | 78, 0 wrong | PASS |
| lo (5 MHz) | ff_hot | 0 | 0 0 0 | 78, 0 wrong | PASS |
| hi (20 MHz) | tt | 1 | 0 0 1 | 78, 0 wrong | PASS |
| hi (20 MHz) | ss_cold | 1 | 0 0 1 | 78, 0 wrong | PASS |
| hi (20 MHz) | ff_hot | 1 | 0 0 1 | 78, 0 wrong | PASS |

## 4. Carrier sweep

Each level releases when MODE_HI and TEST_OUT's CMP bit are both low and steady with no
saturation bit, after a 20 MHz tone has set MODE_HI with CMP high. A level under the idle
flag's carrier floor keeps MODE_HI high, the safe state. The sensitivity is the smallest level
from which every higher level releases.

| Corner | 2.5 mV | 3 mV | 3.5 mV | 4 mV | 4.5 mV | 5 mV | 7 mV | 10 mV | Sets | Sensitivity (mV) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | held | held | held | held | released | released | released | released | 8 of 8 | 4.5 | PASS |
| ss_cold | held | held | held | released | released | released | released | released | 8 of 8 | 4.0 | PASS |
| ff_hot | held | held | held | held | released | released | released | released | 8 of 8 | 4.5 | PASS |

## 5. Failures

Every step passed at every corner that was run.
