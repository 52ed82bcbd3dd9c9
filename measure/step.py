# ============================================================================
# step.py  judging MODE_HI through C-I steps
# ============================================================================
"""The step bench: MODE_HI against the C-I sequence that the deck applied.

The deck writes step.txt with columns time, ci_db (the C-I that the stimulus applies),
mode_hi, sat_s, sat_i and vdda. Segments are the stretches of constant C-I.
"""

import math
import sys

from measure.report import post
from measure.waves import MeasureError, crossings

THRESHOLD_DB = -9.0
LOW_SIDE_DB = -6.0
HIGH_SIDE_DB = -12.0


def segments(scale, ci):
    """[(start, end, C-I)] for each stretch of constant C-I; samples on a ramp belong to none."""
    found, start = [], 0
    for index in range(1, len(scale) + 1):
        if index == len(scale) or abs(ci[index] - ci[index - 1]) > 0.01:
            if index - 1 > start:
                found.append((scale[start], scale[index - 1], ci[index - 1]))
            start = index
    if len(found) < 2:
        raise MeasureError("the run has no C-I step")
    return found


def expected_high(ci_db):
    if HIGH_SIDE_DB < ci_db < LOW_SIDE_DB:
        raise MeasureError(f"a segment at {ci_db:.2f} dB is too near the threshold to judge")
    return ci_db < THRESHOLD_DB


def judge(table):
    """Figures of the step rows from one table."""
    scale, mode = table["scale"], table["mode_hi"]
    level = 0.5 * max(table["vdda"])
    if level < 0.4:
        raise MeasureError("the supply never rose")
    edges = crossings(scale, mode, level)
    parts = segments(scale, table["ci_db"])
    correct, lo_ok, hi_ok, settle = True, True, True, []

    for index, (start, end, ci_db) in enumerate(parts):
        high = expected_high(ci_db)
        inside = [edge for edge in edges if start <= edge[0] < end]
        final = mode[max(i for i, time in enumerate(scale) if time <= end)] > level
        right = final == high
        if high:
            hi_ok &= right
        else:
            lo_ok &= right
        if index == 0:
            # Reset holds MODE_HI high; after its first fall nothing may move.
            falls = [i for i, edge in enumerate(inside) if edge[1] < 0]
            chatter = len(inside) - (falls[0] + 1) if falls else len(inside)
            correct &= right and chatter == 0
            continue
        before = mode[max(i for i, time in enumerate(scale) if time <= start)] > level
        wanted = int(before != high)
        correct &= right and len(inside) == wanted
        if not right:
            settle.append(math.nan)
        else:
            settle.append(inside[-1][0] - start if inside else 0.0)

    figures = {"correct": int(correct), "lo_ok": int(lo_ok), "hi_ok": int(hi_ok)}
    figures["settle_us"] = max(settle) * 1e6 if settle and not any(map(math.isnan, settle)) else math.nan
    ready = next((edge[0] for edge in edges if edge[1] < 0), scale[-1])
    for flag in ("sat_s", "sat_i"):
        later = [value for time, value in zip(scale, table[flag]) if time > ready]
        figures[f"{flag}_seen"] = int(bool(later) and max(later) > level)
    return figures


def main(argv=None):
    return post("step", "step.txt", ["ci_db", "mode_hi", "sat_s", "sat_i", "vdda"], judge, argv)


if __name__ == "__main__":
    sys.exit(main())
