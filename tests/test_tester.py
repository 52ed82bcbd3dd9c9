# ============================================================================
# test_tester.py  tests of the tester measurements and table
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

from measure import tester
from measure.waves import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import tester as tester_tool  # noqa: E402

VDD = 1.8
STEP = 10e-9
US = 1e-6


# ---- synthetic runs --------------------------------------------------------------

def pulses(spans):
    """A 0/1 function of time that is high inside each (start, end) in us."""
    return lambda time: int(any(start * US <= time < end * US for start, end in spans))


def registered(flag):
    """TEST_OUT's bit for a flag: the flag at the rising edge two clocks back."""
    def bit(time):
        edges = math.floor((time - 50e-9) / 100e-9)
        return flag(50e-9 + (edges - 2) * 100e-9) if edges >= 2 else 0
    return bit


def write_run(folder, end_us, columns):
    """tester.txt in folder: columns maps a name to a function of time (logic 0/1 or volts)."""
    names = list(columns)
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for index in range(int(round(end_us * US / STEP)) + 1):
        time = index * STEP
        values = []
        for name in names:
            value = columns[name](time)
            values.append(value * VDD if name not in ("a5", "a20") else value)
        lines.append(f"{time:.9e} " + " ".join(f"{value:.6e}" for value in values))
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "tester.txt").write_text("\n".join(lines) + "\n")
    return folder


def tm_run(folder, cmp_spans, mode_spans, tm_on=10, tm_off=30, end=50):
    cmp = pulses(cmp_spans)
    tm = pulses([(tm_on, tm_off)])
    return write_run(folder, end, {
        "tm": tm, "tsel": pulses([(tm_on + 0.25, tm_off + 0.25)]), "cmp": cmp, "mode_hi": pulses(mode_spans),
        "to2": lambda time: 0, "to1": lambda time: 0,
        "to0": lambda time: registered(cmp)(time) * tm(time), "vdda": lambda time: 1})


def step_run(folder, phases, mode, cmp, sat_i=lambda time: 0, stuck=None, tm_on=4.0):
    """phases: [(start, end, a5 in V, a20 in V, judged from)] in us."""
    def tone(index):
        return lambda time: next((phase[index] for phase in phases if phase[0] * US <= time < phase[1] * US), 0.0)
    judge = pulses([(phase[4], phase[1]) for phase in phases])
    tm = pulses([(tm_on, 1e6)])
    end = phases[-1][1]
    bit0 = stuck if stuck else (lambda time: registered(cmp)(time) * tm(time))
    return write_run(folder, end, {
        "a5": tone(2), "a20": tone(3), "judge": judge, "tm": tm, "tsel": tm, "cmp": cmp,
        "sat_s": lambda time: 0, "sat_i": sat_i, "mode_hi": mode,
        "to2": lambda time: registered(sat_i)(time) * tm(time), "to1": lambda time: 0, "to0": bit0,
        "vdda": lambda time: 1})


# ---- TM-edge wait -----------------------------------------------------------------

def test_tm_wait_takes_the_last_edge_after_each_tm_edge(tmp_path):
    folder = tm_run(tmp_path, cmp_spans=[(10.5, 14.5), (30.4, 32.0)], mode_spans=[(10.9, 15.2), (30.8, 32.6)])
    figures = tester.judge("tm", folder)
    assert figures["cmp_rise_us"] == pytest.approx(4.5, abs=0.02)
    assert figures["mode_rise_us"] == pytest.approx(5.2, abs=0.02)
    assert figures["wait_fall_us"] == pytest.approx(2.6, abs=0.02)
    assert figures["wait_us"] == pytest.approx(5.2, abs=0.02)
    assert figures["tsel_rise_ns"] == pytest.approx(250, abs=10)
    assert figures["test_out_idle_ok"] == 1


def test_tm_wait_picks_the_longer_fall(tmp_path):
    folder = tm_run(tmp_path, cmp_spans=[(10.5, 12.0), (30.4, 36.0)], mode_spans=[(10.9, 12.6), (30.8, 37.1)])
    figures = tester.judge("tm", folder)
    assert figures["wait_rise_us"] == pytest.approx(2.6, abs=0.02)
    assert figures["wait_us"] == pytest.approx(7.1, abs=0.02)


def test_tm_wait_with_no_kick_is_zero(tmp_path):
    figures = tester.judge("tm", tm_run(tmp_path, cmp_spans=[], mode_spans=[]))
    assert figures["wait_us"] == 0


def test_tm_still_moving_at_the_end_fails(tmp_path):
    folder = tm_run(tmp_path, cmp_spans=[(30.4, 47.0)], mode_spans=[])
    with pytest.raises(MeasureError, match="still moves"):
        tester.judge("tm", folder)


def test_tm_that_never_falls_fails(tmp_path):
    folder = tm_run(tmp_path, cmp_spans=[], mode_spans=[], tm_off=1e6)
    with pytest.raises(MeasureError, match="rise and fall once"):
        tester.judge("tm", folder)


# ---- single tones -------------------------------------------------------------------

def test_lo_step_passes(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 20)], mode=pulses([(0, 14)]), cmp=pulses([(0, 13)]))
    figures = tester.judge("lo", folder)
    assert figures["step_ok"] == 1
    assert (figures["mode_hi"], figures["cmp_bit"], figures["sat_i_bit"]) == (0, 0, 0)
    assert figures["test_out_compared"] > 100 and figures["test_out_mismatched"] == 0
    assert figures["level_mv"] == pytest.approx(20)


def test_lo_step_with_mode_hi_fails(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 20)], mode=pulses([(0, 30)]), cmp=pulses([(0, 13)]))
    figures = tester.judge("lo", folder)
    assert figures["step_ok"] == 0
    assert figures["mode_hi"] == 1


def test_hi_step_passes_and_is_not_a_lo_step(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.0, 0.02, 20)], mode=pulses([(0, 30)]), cmp=pulses([(13, 30)]))
    assert tester.judge("hi", folder)["step_ok"] == 1
    with pytest.raises(MeasureError, match="5 MHz"):
        tester.judge("lo", folder)


def test_saturation_flag_cannot_pass_for_a_decision(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.0, 0.02, 20)], mode=pulses([(0, 30)]), cmp=pulses([]),
                      sat_i=pulses([(13, 30)]))
    figures = tester.judge("hi", folder)
    assert figures["step_ok"] == 0
    assert (figures["cmp_bit"], figures["sat_i_bit"]) == (0, 1)


def test_test_out_stuck_high_fails(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 20)], mode=pulses([(0, 14)]), cmp=pulses([]),
                      stuck=lambda time: 1)
    figures = tester.judge("lo", folder)
    assert figures["step_ok"] == 0
    assert figures["test_out_idle_ok"] == 0


def test_moving_mode_hi_fails(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 20)], mode=pulses([(0, 14), (22, 23)]), cmp=pulses([]))
    figures = tester.judge("lo", folder)
    assert figures["mode_hi"] == -1 and figures["step_ok"] == 0


# ---- sweep ------------------------------------------------------------------------------

def sweep_phases(levels_mv, start=6.0, set_us=5.0, level_us=10.0):
    phases = []
    for index, level in enumerate(levels_mv):
        begin = start + index * level_us
        phases.append((begin, begin + set_us, 0.0, 0.02, begin + set_us - 2))
        phases.append((begin + set_us, begin + level_us, level * 1e-3, 0.0, begin + level_us - 3))
    return phases


def sweep_run(folder, levels_mv, released_mv, cmp_high_in_sets=True):
    phases = sweep_phases(levels_mv)
    low = [(phase[0] + 1, phase[1]) for phase in phases[1::2] if phase[2] * 1e3 in released_mv]
    mode = lambda time: 1 - pulses(low)(time)  # noqa: E731
    sets = [(phase[0] + 0.5, phase[1]) for phase in phases[0::2]]
    cmp = pulses(sets if cmp_high_in_sets else [])
    sat_i = pulses([] if cmp_high_in_sets else sets)
    return step_run(folder, phases, mode=mode, cmp=cmp, sat_i=sat_i)


def test_sweep_reports_the_smallest_release(tmp_path):
    figures = tester.judge("sweep", sweep_run(tmp_path, [2, 3, 4, 5], released_mv={4, 5}))
    assert figures["sensitivity_mv"] == pytest.approx(4)
    assert figures["released"] == 2 and figures["set_ok"] == 1
    assert figures["step_ok"] == 1


def test_sweep_in_falling_order_gives_the_same_answer(tmp_path):
    figures = tester.judge("sweep", sweep_run(tmp_path, [5, 4, 3, 2], released_mv={4, 5}))
    assert figures["sensitivity_mv"] == pytest.approx(4)
    assert figures["level_1_mv"] == pytest.approx(5)


def test_sweep_with_a_release_under_a_hold_fails(tmp_path):
    figures = tester.judge("sweep", sweep_run(tmp_path, [2, 3, 4, 5], released_mv={2, 4, 5}))
    assert figures["sensitivity_mv"] == pytest.approx(4)
    assert figures["monotonic"] == 0 and figures["step_ok"] == 0


def test_sweep_whose_top_level_holds_fails(tmp_path):
    figures = tester.judge("sweep", sweep_run(tmp_path, [2, 3, 4, 5], released_mv={3, 4}))
    assert math.isnan(figures["sensitivity_mv"])
    assert figures["step_ok"] == 0


def test_sweep_set_by_saturation_alone_fails(tmp_path):
    figures = tester.judge("sweep", sweep_run(tmp_path, [2, 3, 4, 5], released_mv={4, 5}, cmp_high_in_sets=False))
    assert figures["set_ok"] == 0 and figures["step_ok"] == 0


# ---- missing or garbled input -----------------------------------------------------------

def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        tester.judge("lo", tmp_path)
    assert tester.main(["lo", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 20)], mode=pulses([(0, 14)]), cmp=pulses([]))
    lines = (folder / "tester.txt").read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "tester.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        tester.judge("lo", folder)


def test_run_without_a_judged_window_fails(tmp_path):
    folder = step_run(tmp_path, [(12, 26, 0.02, 0.0, 30)], mode=pulses([(0, 14)]), cmp=pulses([]))
    with pytest.raises(MeasureError, match="no judged window"):
        tester.judge("lo", folder)


def test_tm_columns_are_not_a_step_run(tmp_path):
    folder = tm_run(tmp_path, cmp_spans=[], mode_spans=[])
    with pytest.raises(MeasureError, match="no column"):
        tester.judge("sweep", folder)


def test_unknown_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="unknown step"):
        tester.judge("mid", tmp_path)


# ---- verdicts of the table ----------------------------------------------------------------

def test_wait_longer_than_the_sequence_fails():
    figures = {"test_out_idle_ok": 1, "mode_rise_final": 0, "mode_fall_final": 0, "cmp_rise_final": 0,
               "cmp_fall_final": 0, "wait_us": 9.5}
    assert tester_tool.verdict("tm", figures, 10.0) == (True, "")
    passed, reason = tester_tool.verdict("tm", figures, 8.0)
    assert not passed and "exceeds" in reason


def test_missing_result_is_a_failure():
    assert tester_tool.verdict("lo", "no result: no such file", 8.0) == (False, "no result: no such file")


# ---- deck times of the table --------------------------------------------------------------

def test_deck_time_is_read_from_its_param_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param level=0.02 t_hold=18u t_judged=3u stop={t_tone + t_hold}\n")
    assert tester_tool.deck_us(deck, "t_hold") == 18.0
    assert tester_tool.deck_us(deck, "t_judged") == 3.0


def test_deck_time_not_in_us_or_missing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param t_hold=18n\n* t_judged=3u in a comment\n")
    for name in ("t_hold", "t_judged", "t_set"):
        with pytest.raises(tester_tool.RunError, match=name):
            tester_tool.deck_us(deck, name)
    with pytest.raises(tester_tool.RunError):
        tester_tool.deck_us(tmp_path / "none.sp", "t_hold")
