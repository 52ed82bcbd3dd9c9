# ============================================================================
# idle.py  MODE_HI with no usable carrier
# ============================================================================
"""The idle bench: no signal, a carrier far below the sensitivity, a lone interferer and a
carrier far above saturation, one after the other.

The deck writes idle.txt with columns time, stretch (1 to 4), mode_hi, hys, sat_s, sat_i,
cmp and vdda. Each stretch is judged after its first SETTLE seconds: MODE_HI must stay high
with no edge, and HYS must not move either, because it can oscillate behind a MODE_HI held
high by the release dwell. late_edges_N counts the MODE_HI edges in the last LATE seconds of
stretch N, and last_edge_us_N is the time of its last edge after the stretch starts (0 with
none).
"""

import sys

from measure.report import post
from measure.waves import MeasureError, crossings, stretches

SETTLE = 10e-6
LATE = 10e-6
SHORTEST = 25e-6
STRETCHES = 4
COLUMNS = ["stretch", "mode_hi", "hys", "sat_s", "sat_i", "cmp", "vdda"]


def judge(table):
    scale, mode = table["scale"], table["mode_hi"]
    level = 0.5 * max(table["vdda"])
    if level < 0.4:
        raise MeasureError("the supply never rose")
    edges = crossings(scale, mode, level)
    hys_edges = crossings(scale, table["hys"], level)
    figures, good = {}, True
    for number, (start, end) in enumerate(stretches(scale, table["stretch"], range(1, STRETCHES + 1), SHORTEST), start=1):
        first = start + SETTLE
        count = sum(1 for time, _ in edges if first <= time <= end)
        high = all(value > level for time, value in zip(scale, mode) if first <= time <= end)
        inside = [time for time, _ in edges if start < time <= end]
        hys_count = sum(1 for time, _ in hys_edges if first <= time <= end)
        figures[f"edges_{number}"] = count
        figures[f"high_{number}"] = int(high)
        figures[f"hys_edges_{number}"] = hys_count

        # A mode that still moves in the last LATE of a stretch has not settled; one that
        # moved only earlier settled late.
        figures[f"late_edges_{number}"] = sum(1 for time in inside if time > end - LATE)
        figures[f"last_edge_us_{number}"] = 1e6 * (max(inside) - start) if inside else 0.0
        good &= count == 0 and high and hys_count == 0
    figures["idle_ok"] = int(good)
    return figures


def main(argv=None):
    return post("idle", "idle.txt", COLUMNS, judge, argv)


if __name__ == "__main__":
    sys.exit(main())
