# ============================================================================
# envelope.py  MODE_HI on multi-tone carriers and interferers
# ============================================================================
"""The envelope benches: a multi-tone carrier and interferer whose envelopes swing within
microseconds.

bench/envelope.sp writes envelope.txt with columns time, stretch (1 to 4), carrier, ci_db,
clk, mode_hi, cmp, sat_s, sat_i, idle and vdda. Each stretch is judged after its first
SETTLE seconds: MODE_HI must not move, and must be high below the threshold and low above
it. bench/envelope_near.sp writes near.txt with a lead-in (stretch 0) and one judged
stretch (1), whose figures are recorded but not judged. Its window opens at the end of the
lead-in or at the first fall of MODE_HI after reset, whichever is later.

The flags are read as the logic reads them, at each rising clock edge. A run is a stretch
of high samples in a row; idle_run and the sat runs give the longest, in samples.
"""

import argparse
import os
import sys
from pathlib import Path

from measure.report import emit
from measure.waves import MeasureError, crossings, read_table, stretches

SETTLE = 20e-6
SHORTEST = 30e-6
NEAR_SHORTEST = 95e-6
THRESHOLD_DB = -9.0
NEAR_SIDE_DB = 2.0
STRETCHES = 4
FLAGS = ["cmp", "sat_s", "sat_i", "idle"]
COLUMNS = ["stretch", "carrier", "ci_db", "clk", "mode_hi", *FLAGS, "vdda"]
NEAR_COLUMNS = ["stretch", "clk", "mode_hi", *FLAGS, "vdda"]


# ---- stretches and samples ---------------------------------------------------------------
def clock_samples(table, level):
    """[(time, {flag: bool})] at each rising clock edge, as the synchronisers take them."""
    scale = table["scale"]
    edges = [time for time, sign in crossings(scale, table["clk"], level) if sign > 0]
    if len(edges) < 10:
        raise MeasureError(f"the clock rose {len(edges)} times")
    found, index = [], 0
    for time in edges:
        while index < len(scale) - 1 and scale[index + 1] <= time:
            index += 1
        found.append((time, {flag: table[flag][index] > level for flag in FLAGS}))
    return found


def runs(bits):
    """(count, longest) of the runs of True in a list."""
    count, longest, length = 0, 0, 0
    for bit in bits:
        if bit:
            count += length == 0
            length += 1
            longest = max(longest, length)
        else:
            length = 0
    return count, longest


def window_figures(table, level, samples, first, last, suffix=""):
    """Figures of MODE_HI and the flags between first and last."""
    scale, mode = table["scale"], table["mode_hi"]
    inside = [(time, bits) for time, bits in samples if first <= time <= last]
    if not inside:
        raise MeasureError(f"no clock edge between {1e6 * first:.1f} and {1e6 * last:.1f} us")
    figures = {}
    figures["edges" + suffix] = sum(1 for time, _ in crossings(scale, mode, level) if first <= time <= last)
    figures["cmp_edges" + suffix] = sum(1 for time, _ in crossings(scale, table["cmp"], level) if first <= time <= last)
    figures["idle_run" + suffix] = runs([bits["idle"] for _, bits in inside])[1]
    for flag in ("sat_s", "sat_i"):
        count, longest = runs([bits[flag] for _, bits in inside])
        figures[f"{flag}_events{suffix}"] = count
        figures[f"{flag}_run{suffix}"] = longest
    return figures


def supply_level(table):
    level = 0.5 * max(table["vdda"])
    if level < 0.4:
        raise MeasureError("the supply never rose")
    return level


def value_before(scale, values, point):
    return values[max(index for index, time in enumerate(scale) if time <= point)]


# ---- envelope_hold -----------------------------------------------------------------------
def judge(table):
    scale, mode = table["scale"], table["mode_hi"]
    level = supply_level(table)
    samples = clock_samples(table, level)
    # The verdict and the MODE_HI figures go first, because signoff sim shortens a long line.
    figures, flags, good = {"envelope_ok": 0}, {}, True
    for number, (start, end) in enumerate(stretches(scale, table["stretch"], range(1, STRETCHES + 1), SHORTEST), start=1):
        first = start + SETTLE
        middle = 0.5 * (first + end)
        ci_db = value_before(scale, table["ci_db"], middle)
        if abs(ci_db - THRESHOLD_DB) < NEAR_SIDE_DB:
            raise MeasureError(f"stretch {number} at {ci_db:.2f} dB is too near the threshold to judge")
        wanted = ci_db < THRESHOLD_DB
        high = value_before(scale, mode, end) > level
        found = window_figures(table, level, samples, first, end, f"_{number}")
        figures[f"edges_{number}"] = found.pop(f"edges_{number}")
        figures[f"high_{number}"] = int(high)
        flags[f"carrier_mv_{number}"] = round(1e3 * value_before(scale, table["carrier"], middle), 3)
        flags[f"ci_db_{number}"] = round(ci_db, 2)
        flags.update(found)
        good &= figures[f"edges_{number}"] == 0 and high == wanted
    figures["envelope_ok"] = int(good)
    return {**figures, **flags}


# ---- envelope_near -----------------------------------------------------------------------
def judge_near(table):
    scale, mode = table["scale"], table["mode_hi"]
    level = supply_level(table)
    samples = clock_samples(table, level)
    _, (first, last) = stretches(scale, table["stretch"], (0, 1), NEAR_SHORTEST)

    # The first fall releases the hold after reset, near 22 us, so the window opens there
    # when it comes after its lead-in.
    release = next((time for time, sign in crossings(scale, mode, level) if sign < 0), None)
    if release is not None and release > first:
        first = release + 1e-12
    figures = {"window_us": round(1e6 * (last - first), 3),
               "release_us": round(1e6 * release, 3) if release is not None else 0.0}
    figures.update(window_figures(table, level, samples, first, last))
    high = sum(right - left for left, right, value in zip(scale, scale[1:], mode)
               if left >= first and right <= last and value > level)
    figures["high_us"] = round(1e6 * high, 3)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the envelope benches")
    parser.add_argument("--near", action="store_true", help="read near.txt of bench/envelope_near.sp")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = Path(args.folder)
    if args.near:
        return emit("envelope_near", lambda: judge_near(read_table(folder / "near.txt", NEAR_COLUMNS)))
    return emit("envelope", lambda: judge(read_table(folder / "envelope.txt", COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
