# ============================================================================
# test_mismatch.py  tests of the mismatch table's parsing
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mismatch", ROOT / "tools" / "mismatch.py")
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

THRESHOLD_LOG = """threshold bench, rise trials
rise_db = -9.1250
fall_db = -7.3125
hysteresis_db = 1.8125
"""


# ---- figures of one run ---------------------------------------------------------

def test_figures_known_answer():
    found = mismatch.figures(THRESHOLD_LOG, ["rise_db", "fall_db"])
    assert found == {"rise_db": -9.125, "fall_db": -7.3125}


def test_figures_take_the_last_value():
    found = mismatch.figures("lo_ok = 0\nlo_ok = 1\nhi_ok = 1\n", ["lo_ok", "hi_ok"])
    assert found == {"lo_ok": 1.0, "hi_ok": 1.0}


def test_missing_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="no figure fall_db"):
        mismatch.figures("rise_db = -9.1\n", ["rise_db", "fall_db"])


def test_garbled_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.figures("rise_db = -9.1x\nfall_db = -7.3\n", ["rise_db", "fall_db"])


def test_nan_figure_fails():
    with pytest.raises(mismatch.MismatchError, match="nan"):
        mismatch.figures("rise_db = nan\nfall_db = -7.3\n", ["rise_db", "fall_db"])


def test_empty_log_is_a_failed_sample():
    results = mismatch.read_samples({"tt_sample_70001": "", "tt_sample_70002": THRESHOLD_LOG}, ["rise_db", "fall_db"])
    assert results[0][1] is None and "no figure" in results[0][2]
    assert results[1][1]["rise_db"] == -9.125


# ---- statistics -------------------------------------------------------------------

def test_spread_known_answer():
    mean, sigma, three = mismatch.spread([-10.0, -9.0, -8.0])
    assert mean == pytest.approx(-9.0)
    assert sigma == pytest.approx(1.0)
    assert three == pytest.approx(3.0)


def test_spread_needs_two_values():
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.spread([-9.0])


def test_threshold_summary_judges_the_window():
    results = [("a", {"rise_db": -9.2, "fall_db": -7.5}, ""), ("b", {"rise_db": -8.8, "fall_db": -7.1}, ""),
               ("c", None, "no figure rise_db")]
    summary = mismatch.threshold_summary(results)
    assert summary["failed"] == 1
    assert summary["rise_db"]["mean"] == pytest.approx(-9.0)
    assert summary["rise_db"]["inside"]
    assert "inside" not in summary["fall_db"]


def test_threshold_summary_catches_a_wide_spread():
    results = [("a", {"rise_db": -10.0, "fall_db": -8.0}, ""), ("b", {"rise_db": -8.0, "fall_db": -6.0}, "")]
    summary = mismatch.threshold_summary(results)
    assert summary["rise_db"]["three_sigma"] == pytest.approx(3 * 2 ** 0.5)
    assert not summary["rise_db"]["inside"]


def test_step_summary_counts_each_decision():
    results = [("a", {"lo_ok": 1, "hi_ok": 1}, ""), ("b", {"lo_ok": 0, "hi_ok": 1}, ""),
               ("c", {"lo_ok": 1, "hi_ok": 0}, ""), ("d", None, "no figure lo_ok")]
    summary = mismatch.step_summary(results)
    assert summary == {"runs": 4, "failed": 1, "lo_ok": 2, "hi_ok": 2, "both": 1}


def test_wrong_decision_is_listed():
    item = mismatch.Set("step_5mv_tt", "step", "tt", 2, "0.005")
    _, failures = mismatch.judge(item, [("s1", {"lo_ok": 0, "hi_ok": 1}, ""), ("s2", {"lo_ok": 1, "hi_ok": 1}, "")], [])
    assert failures == [("step_5mv_tt", "s1", "wrong decision: lo_ok")]


def idle_figures(ok, late=(0, 0, 0, 0), last=(0.0, 0.0, 0.0, 0.0)):
    figures = {"idle_ok": ok}
    for number in range(1, 5):
        figures[f"late_edges_{number}"] = late[number - 1]
        figures[f"last_edge_us_{number}"] = last[number - 1]
    return figures


def test_idle_summary_tells_moving_from_late():
    results = [("a", idle_figures(1), ""),
               ("b", idle_figures(0, late=(0, 3, 0, 0), last=(0.0, 29.5, 0.0, 0.0)), ""),
               ("c", idle_figures(0, last=(0.0, 0.0, 14.2, 0.0)), ""),
               ("d", None, "no figure idle_ok")]
    summary = mismatch.idle_summary(results)
    assert summary == {"runs": 4, "failed": 1, "met": 1, "moving": 1, "late": 1, "last_edge_us": 29.5}


def test_idle_last_edge_is_the_latest_in_either_order():
    early, later = idle_figures(0, last=(3.0, 0.0, 0.0, 0.0)), idle_figures(0, last=(0.0, 0.0, 0.0, 17.0))
    for order in ([early, later], [later, early]):
        summary = mismatch.idle_summary([(name, found, "") for name, found in zip("xy", order)])
        assert summary["last_edge_us"] == 17.0


def test_idle_failures_name_the_stretch():
    item = mismatch.Set("idle_tt", "idle", "tt", 2)
    results = [("s1", idle_figures(0, late=(0, 0, 2, 0), last=(0.0, 0.0, 28.0, 0.0)), ""),
               ("s2", idle_figures(0, last=(12.5, 0.0, 0.0, 0.0)), ""), ("s3", idle_figures(1), "")]
    _, failures = mismatch.judge(item, results, [])
    assert failures == [("idle_tt", "s1", "MODE_HI still moves in the last 10 us of stretch 3"),
                        ("idle_tt", "s2", "settles late: last MODE_HI edge 12.50 us into a stretch")]


def test_idle_names_include_every_stretch():
    names = mismatch.names_of(mismatch.Set("idle_ss_cold", "idle", "ss_cold", 10), [])
    assert "idle_ok" in names and "late_edges_4" in names and "last_edge_us_1" in names


def test_sample_logs_join_post_output(tmp_path):
    run = tmp_path / "spec" / "step" / "tt_carrier_0.005_sample_70001"
    run.mkdir(parents=True)
    (run / "run.log").write_text("lo_ok = 0\n")
    (run / "post.log").write_text("lo_ok = 1\nhi_ok = 1\n")
    (tmp_path / "spec" / "step" / "tt_carrier_0.005").mkdir()
    logs = mismatch.sample_logs(tmp_path, "step")
    assert list(logs) == ["tt_carrier_0.005_sample_70001"]
    assert mismatch.figures(logs["tt_carrier_0.005_sample_70001"], ["lo_ok", "hi_ok"]) == {"lo_ok": 1.0, "hi_ok": 1.0}


# ---- every other row ----------------------------------------------------------------

ROWS = [
    {"name": "settling", "figure": "step.settle_us", "at": {"carrier": 0.02}, "max": 20},
    {"name": "decide_5mv_lo", "figure": "step.lo_ok", "at": {"carrier": 0.005}, "min": 1},
    {"name": "power", "figure": "power.total_mw", "corners": ["tt"], "max": 2.5},
    {"name": "offset", "figure": "offset.decision_mv", "samples": 30, "min": -8, "max": 8},
    {"name": "stability", "figure": "stability.pm_min_deg", "min": 45},
]


def test_rows_of_a_set_follow_bench_carrier_and_corner():
    step = mismatch.Set("rows_step_tt", "step", "tt", 6, "0.02")
    assert [row.name for row in mismatch.rows_of(step, ROWS)] == ["settling"]
    power = mismatch.Set("rows_power_ff", "power", "ff_hot", 4)
    with pytest.raises(mismatch.MismatchError, match="no row judges"):
        mismatch.rows_of(power, ROWS)
    offset = mismatch.Set("rows_offset_tt", "offset", "tt", 4)
    with pytest.raises(mismatch.MismatchError, match="no row judges"):
        mismatch.rows_of(offset, ROWS)


def test_rows_summary_counts_the_samples_that_meet_the_limit():
    rows = [mismatch.Row("stability", "pm_min_deg", least=45)]
    for values in ([52.0, 44.0, 50.0], [44.0, 50.0, 52.0]):
        results = [(f"s{n}", {"pm_min_deg": value}, "") for n, value in enumerate(values)]
        found = mismatch.rows_summary(rows, results)["rows"]["stability"]
        assert found["least"] == 44.0 and found["greatest"] == 52.0
        assert found["met"] == 2
        assert found["mean"] == pytest.approx(48.6667, abs=1e-3)


def test_a_missed_row_is_listed_as_a_failure():
    item = mismatch.Set("rows_stability_tt", "stability", "tt", 2)
    results = [("s1", {"pm_min_deg": 44.5}, ""), ("s2", {"pm_min_deg": 60.0}, ""), ("s3", None, "no figure pm_min_deg")]
    summary, failures = mismatch.judge(item, results, ROWS)
    assert summary["failed"] == 1
    assert ("rows_stability_tt", "s1", "misses stability") in failures
    assert ("rows_stability_tt", "s3", "no figure pm_min_deg") in failures
    assert not any(sample == "s2" for _, sample, _ in failures)


def test_upper_limits_are_judged_the_right_way():
    row = mismatch.Row("settling", "settle_us", most=20)
    assert mismatch.meets(row, 3.1) and not mismatch.meets(row, 40.0)
    assert mismatch.limit_text(mismatch.Row("x", "y", least=-11, most=-7)) == "at least -11, at most -7"


# ---- sets carried from an earlier table ---------------------------------------------

EARLIER = """# Mismatch samples of the channel

## 1. Sets

| Set | Samples | Command | Commit |
|---|---|---|---|
| step at tt, 2.5 mV carrier | 10 | `make mismatch SEED=7` | 6505532 |
| idle at tt | 6 | `make mismatch SEED=7 SETS='rows_idle_tt'` | 9849344 |

## 3. Decisions at low carrier levels

| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |
|---|---|---|---|---|---|
| step at tt, 2.5 mV carrier | 10 | 2 | 10 | 2 | 0 |

## 4. Every other row at tt

| Row | Figure | Limit | Samples | Mean | Sigma | Least | Greatest | Met |
|---|---|---|---|---|---|---|---|---|
| idle | idle.idle_ok | at least 1 | 6 of 6 | 1 | 0 | 1 | 1 | 6 of 6 |
| vsat_margin | satdet.vsat_margin_db | at least 3 | 10 of 10 | 3.6 | 0.85 | 2.36 | 4.68 | 7 of 10 |

## 5. Failures

| Set | Sample | Failure |
|---|---|---|
| step_2p5mv_tt | tt_carrier_0.0025_sample_70001 | wrong decision: lo_ok |
| rows_satdet_tt | tt_sample_70003 | misses vsat_margin |
"""

IDLE_ROW = [{"name": "idle", "figure": "idle.idle_ok", "min": 1}]


def test_carried_step_set_keeps_its_lines():
    sections = mismatch.sections_of(EARLIER)
    lines = mismatch.carried(mismatch.Set("step_2p5mv_tt", "step", "tt", 10, "0.0025"), sections, [])
    assert lines["Sets"] == ["| step at tt, 2.5 mV carrier | 10 | `make mismatch SEED=7` | 6505532 |"]
    assert lines["Decisions at low carrier levels"][0].startswith("| step at tt, 2.5 mV carrier | 10 | 2 |")
    assert lines["Failures"] == ["| step_2p5mv_tt | tt_carrier_0.0025_sample_70001 | wrong decision: lo_ok |"]


def test_carried_rows_set_takes_only_its_own_rows(monkeypatch):
    monkeypatch.setattr(mismatch, "rows_of", lambda item, rows: [mismatch.Row("idle", "idle_ok", 1, None)])
    sections = mismatch.sections_of(EARLIER)
    lines = mismatch.carried(mismatch.Set("rows_idle_tt", "idle", "tt", 6), sections, IDLE_ROW)
    assert [line.split("|")[1].strip() for line in lines["Every other row at tt"]] == ["idle"]
    assert lines["Failures"] == []


def test_a_set_absent_from_the_earlier_table_is_not_carried():
    sections = mismatch.sections_of(EARLIER)
    assert mismatch.carried(mismatch.Set("idle_tt", "idle", "tt", 10, title="idle flag at tt"), sections, []) is None
    assert mismatch.carried(mismatch.Set("threshold_tt", "threshold", "tt", 10), {}, []) is None


def test_every_set_label_is_distinct():
    labels = [item.label() for item in mismatch.SETS + mismatch.ROW_SETS]
    assert len(labels) == len(set(labels))


def test_table_puts_computed_and_carried_sets_in_their_sections():
    idle = mismatch.Set("idle_tt", "idle", "tt", 2, title="idle flag at tt")
    step = mismatch.Set("step_2p5mv_tt", "step", "tt", 10, "0.0025")
    summary = mismatch.idle_summary([("a", idle_figures(1), ""), ("b", idle_figures(0, last=(0.0, 12.0, 0.0, 0.0)), "")])
    carry = {"step_2p5mv_tt": mismatch.carried(step, mismatch.sections_of(EARLIER), [])}
    text = mismatch.table([idle, step], {"idle_tt": summary}, [("idle_tt", "b", "settles late")],
                          {"idle_tt": ("make mismatch SEED=7", "abc1234")}, carry)
    sections = mismatch.sections_of(text)
    assert sections["Idle flag"][1] == "| idle flag at tt | 2 | 1 | 0 | 1 | 12.00 | 0 |"
    assert sections["Decisions at low carrier levels"][1].startswith("| step at tt, 2.5 mV carrier | 10 | 2 |")
    assert [line.split("|")[1].strip() for line in sections["Sets"][1:]] == ["idle flag at tt", "step at tt, 2.5 mV carrier"]
    assert [line.split("|")[1].strip() for line in sections["Failures"][1:]] == ["idle_tt", "step_2p5mv_tt"]
