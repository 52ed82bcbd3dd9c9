# ============================================================================
# tester.py  judging the tester sequence in test mode
# ============================================================================
"""The tester benches: the wait after each TM edge, the single-tone steps and the sweep.

Each deck writes tester.txt. The TM-edge bench has the columns tm, tsel, cmp, mode_hi, to2,
to1, to0 and vdda. The step decks add a5 and a20, the open-circuit amplitudes of the 5 MHz
and 20 MHz tones on TEST_INP/TEST_INN, and judge, high over each window in which every
output must be steady and right.
"""

import bisect
import math
import os
import sys
from pathlib import Path

from measure.waves import MeasureError, crossings, read_table

STEPS = ("tm", "lo", "hi", "sweep")
TM_COLUMNS = ["tm", "tsel", "cmp", "mode_hi", "to2", "to1", "to0", "vdda"]
STEP_COLUMNS = TM_COLUMNS + ["sat_s", "sat_i", "a5", "a20", "judge"]

CLOCK_PERIOD = 100e-9
# TEST_OUT at a clock midpoint holds the flags sampled two rising edges earlier
# (synchroniser and output register), 250 ns before the midpoint.
LATENCY = 250e-9
TONE_FLOOR = 1e-4
SETTLED_AFTER = 5e-6


# ---- waveform helpers ------------------------------------------------------------

def supply_level(table):
    level = 0.5 * max(table["vdda"])
    if level < 0.4:
        raise MeasureError("the supply never rose")
    return level


def sample(scale, values, point):
    """values at point by linear interpolation; point must lie inside the scale."""
    if point < scale[0] or point > scale[-1]:
        raise MeasureError(f"{point:g} s lies outside the run ({scale[0]:g} to {scale[-1]:g} s)")
    index = bisect.bisect_left(scale, point)
    if index == 0 or scale[index] == point:
        return values[index]
    left, right = scale[index - 1], scale[index]
    share = (point - left) / (right - left)
    return values[index - 1] + share * (values[index] - values[index - 1])


def steady(scale, values, level, start, end):
    """The logic value of values over start to end, or None if it crosses level there."""
    first = bisect.bisect_left(scale, start)
    last = bisect.bisect_right(scale, end)
    if last - first < 2:
        raise MeasureError(f"the run has too few samples from {start:g} to {end:g} s")
    high = [value > level for value in values[first:last]]
    return high[0] if all(state == high[0] for state in high) else None


def windows(scale, judge):
    """[(start, end)] of each stretch in which judge is high."""
    found, start, last = [], None, None
    for time, value in zip(scale, judge):
        if value > 0.5 and start is None:
            start = time
        elif value <= 0.5 and start is not None:
            found.append((start, last))
            start = None
        last = time
    if start is not None:
        found.append((start, scale[-1]))
    if not found:
        raise MeasureError("the run has no judged window")
    return found


# ---- TEST_OUT ------------------------------------------------------------------------

BITS = (("to0", "cmp"), ("to1", "sat_s"), ("to2", "sat_i"))


def test_out_agrees(table, level, start, end):
    """(compared, mismatched): TEST_OUT bits at each clock midpoint against the flags that
    the logic sampled, wherever a flag was steady around its sampling edge."""
    scale = table["scale"]
    compared = mismatched = 0
    point = math.ceil((start + LATENCY + CLOCK_PERIOD) / CLOCK_PERIOD) * CLOCK_PERIOD
    while point <= end:
        for bit, flag in BITS:
            before = [sample(scale, table[flag], point - LATENCY + shift) > level
                      for shift in (-50e-9, 0.0, 50e-9)]
            if all(state == before[0] for state in before):
                compared += 1
                mismatched += (sample(scale, table[bit], point) > level) != before[0]
        point += CLOCK_PERIOD
    return compared, mismatched


def test_out_idle(table, level, start, end):
    """True if every TEST_OUT bit stays low from start to end (TM low)."""
    if end <= start:
        return True
    return all(steady(table["scale"], table[bit], level, start, end) is False for bit, _ in BITS)


def tm_edges(table, level):
    found = crossings(table["scale"], table["tm"], level)
    if not found or found[0][1] != 1:
        raise MeasureError("TM never rises")
    return found


# ---- TM-edge wait ----------------------------------------------------------------------

def settle_time(scale, values, level, edge, end):
    """Time from edge to the last crossing of values before end (0 if none)."""
    last = [time for time, _ in crossings(scale, values, level) if edge < time < end]
    return last[-1] - edge if last else 0.0


def judge_tm(table):
    """Figures of the TM-edge bench: the wait after each edge until CMP and MODE_HI stop."""
    scale = table["scale"]
    level = supply_level(table)
    edges = tm_edges(table, level)
    if len(edges) != 2 or edges[1][1] != -1:
        raise MeasureError(f"TM must rise and fall once; it moved {len(edges)} times")
    figures = {}
    for index, (edge, sense) in enumerate(edges):
        name = "rise" if sense > 0 else "fall"
        end = edges[index + 1][0] if index + 1 < len(edges) else scale[-1]
        tsel = [time for time, _ in crossings(scale, table["tsel"], level) if edge < time < end]
        if not tsel:
            raise MeasureError(f"TSEL never follows the TM {name}")
        cmp_wait = settle_time(scale, table["cmp"], level, edge, end)
        mode_wait = settle_time(scale, table["mode_hi"], level, edge, end)
        wait = max(cmp_wait, mode_wait)
        if end - edge - wait < SETTLED_AFTER:
            raise MeasureError(f"CMP or MODE_HI still moves {SETTLED_AFTER * 1e6:g} us before the end "
                               f"of the TM {name} window")
        figures[f"tsel_{name}_ns"] = (tsel[0] - edge) * 1e9
        figures[f"cmp_{name}_us"] = cmp_wait * 1e6
        figures[f"mode_{name}_us"] = mode_wait * 1e6
        figures[f"wait_{name}_us"] = wait * 1e6
        figures[f"mode_{name}_final"] = int(sample(scale, table["mode_hi"], end) > level)
        figures[f"cmp_{name}_final"] = int(sample(scale, table["cmp"], end) > level)
    figures["wait_us"] = max(figures["wait_rise_us"], figures["wait_fall_us"])
    idle = test_out_idle(table, level, 0.0, edges[0][0]) and \
        test_out_idle(table, level, edges[1][0] + 0.5e-6, scale[-1])
    figures["test_out_idle_ok"] = int(idle)
    return figures


# ---- decision windows ------------------------------------------------------------------

def judge_window(table, level, start, end):
    """One judged window: the tones, the steady outputs and TEST_OUT against the flags."""
    scale = table["scale"]
    middle = 0.5 * (start + end)
    a5, a20 = sample(scale, table["a5"], middle), sample(scale, table["a20"], middle)
    if (a5 > TONE_FLOOR) == (a20 > TONE_FLOOR):
        raise MeasureError(f"the window at {start * 1e6:.2f} us has both tones or neither")
    if sample(scale, table["tm"], start) < level:
        raise MeasureError(f"TM is low in the window at {start * 1e6:.2f} us")
    found = {"start_us": start * 1e6, "end_us": end * 1e6, "tone_mhz": 20 if a20 > TONE_FLOOR else 5,
             "level_mv": max(a5, a20) * 1e3}
    found["expect_high"] = found["tone_mhz"] == 20
    for name in ("mode_hi", "to0", "to1", "to2"):
        found[name] = steady(scale, table[name], level, start, end)
    found["compared"], found["mismatched"] = test_out_agrees(table, level, start, end)
    found["test_out_ok"] = found["compared"] > 0 and found["mismatched"] == 0 and \
        None not in (found["to0"], found["to1"], found["to2"])
    found["decided"] = found["mode_hi"] is found["expect_high"] and found["to0"] is found["expect_high"]
    found["quiet"] = found["to1"] is False and found["to2"] is False
    found["ok"] = found["decided"] and found["quiet"] and found["test_out_ok"]
    return found


def state(value):
    return -1 if value is None else int(value)


def judge_single(table, tone_mhz):
    """Figures of the lo and hi steps: one window of one tone."""
    level = supply_level(table)
    edges = tm_edges(table, level)
    parts = [judge_window(table, level, *window) for window in windows(table["scale"], table["judge"])]
    if len(parts) != 1 or parts[0]["tone_mhz"] != tone_mhz:
        raise MeasureError(f"the run must judge one window of a {tone_mhz} MHz tone")
    part = parts[0]
    idle = test_out_idle(table, level, 0.0, edges[0][0])
    return {
        "level_mv": part["level_mv"],
        "mode_hi": state(part["mode_hi"]),
        "cmp_bit": state(part["to0"]),
        "sat_s_bit": state(part["to1"]),
        "sat_i_bit": state(part["to2"]),
        "test_out_compared": part["compared"],
        "test_out_mismatched": part["mismatched"],
        "test_out_idle_ok": int(idle),
        "step_ok": int(part["ok"] and idle),
    }


def judge_sweep(table):
    """Figures of the sweep: each level's release after a 20 MHz tone has set MODE_HI.

    A level releases when MODE_HI and TEST_OUT's CMP bit are both low and steady, with no
    saturation flag. The sensitivity is the smallest level from which every higher one
    releases, and the sweep fails unless its highest level releases and every set holds.
    """
    level = supply_level(table)
    edges = tm_edges(table, level)
    parts = [judge_window(table, level, *window) for window in windows(table["scale"], table["judge"])]
    if len(parts) < 2 or len(parts) % 2:
        raise MeasureError(f"the sweep must judge pairs of set and release windows, not {len(parts)}")
    pairs = list(zip(parts[0::2], parts[1::2]))
    if any(not high["expect_high"] or low["expect_high"] for high, low in pairs):
        raise MeasureError("each pair must be a 20 MHz set followed by a 5 MHz release")

    figures = {"levels": len(pairs)}
    set_ok, test_out_ok, released = True, True, []
    for index, (high, low) in enumerate(pairs, start=1):
        set_ok &= high["ok"]
        test_out_ok &= high["test_out_ok"] and low["test_out_ok"]
        released.append((low["level_mv"], low["ok"]))
        figures[f"level_{index}_mv"] = low["level_mv"]
        figures[f"set_{index}"] = int(high["ok"])
        figures[f"release_{index}"] = int(low["ok"])
    ordered = sorted(released)
    if any(first[0] >= second[0] for first, second in zip(ordered, ordered[1:])):
        raise MeasureError("the sweep repeats a level")

    smallest = math.nan
    for level_mv, ok in reversed(ordered):
        if not ok:
            break
        smallest = level_mv
    below = [ok for level_mv, ok in ordered if not level_mv >= smallest]
    figures["sensitivity_mv"] = smallest
    figures["released"] = sum(ok for _, ok in ordered)
    figures["monotonic"] = int(not any(below))
    figures["set_ok"] = int(set_ok)
    figures["test_out_ok"] = int(test_out_ok)
    figures["test_out_idle_ok"] = int(test_out_idle(table, level, 0.0, edges[0][0]))
    figures["step_ok"] = int(set_ok and test_out_ok and figures["test_out_idle_ok"] and
                             not math.isnan(smallest) and figures["monotonic"] == 1)
    return figures


def judge(step, folder):
    """Figures of one step from the tester.txt in folder."""
    if step not in STEPS:
        raise MeasureError(f"unknown step {step!r}; the steps are {', '.join(STEPS)}")
    path = Path(folder) / "tester.txt"
    if step == "tm":
        return judge_tm(read_table(path, TM_COLUMNS))
    table = read_table(path, STEP_COLUMNS)
    if step == "sweep":
        return judge_sweep(table)
    return judge_single(table, 5 if step == "lo" else 20)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m measure.tester tm|lo|hi|sweep [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = judge(argv[0], folder)
    except MeasureError as error:
        print(f"tester: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
