# ============================================================================
# test_logic_bench.py  tests of the logic bench's log parser
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parents[1] / "tools" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

GOOD = """\
logic_tb: IDLE_DWELL 16, RELEASE 64, SAT_WINDOW 16, SAT_COUNT 4
hold-off from power-on: MODE_HI 0 after 199 clocks
FAIL 236700.0 ns: SAT_I high for five clocks: MODE_HI high 68 clocks, expected 69
FAIL 236800.0 ns: mode_hi 0 hys 0 tsel 0 test_out 000, expected 1 0 0 000
logic_tb: 12073 checks, 12003 unknown-output checks
failures = 2
unknown_outputs = 3
"""


# ---- one run's log -------------------------------------------------------------
def test_counts_are_read():
    assert logic_bench.figures(GOOD) == {"checks": 12073, "failures": 2, "unknown_outputs": 3}


def test_counts_are_not_swapped():
    text = GOOD.replace("failures = 2", "failures = 5")
    assert logic_bench.figures(text) == {"checks": 12073, "failures": 5, "unknown_outputs": 3}


def test_no_checks_fails():
    with pytest.raises(logic_bench.BenchError, match="no check ran"):
        logic_bench.figures(GOOD.replace("12073 checks", "0 checks"))


def test_missing_check_count_fails():
    with pytest.raises(logic_bench.BenchError, match="no count of checks"):
        logic_bench.figures(GOOD.replace("logic_tb: 12073 checks, 12003 unknown-output checks\n", ""))


def test_missing_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="unknown_outputs"):
        logic_bench.figures(GOOD.replace("unknown_outputs = 3\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="unreadable failures"):
        logic_bench.figures(GOOD.replace("failures = 2", "failures = x"))


def test_repeated_figure_fails():
    with pytest.raises(logic_bench.BenchError, match="2 lines of failures"):
        logic_bench.figures(GOOD + "failures = 0\n")


def test_empty_log_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures("")


# ---- parameters of a run ---------------------------------------------------------
def test_sat_count_is_read():
    assert logic_bench.sat_count(GOOD) == 4
    assert logic_bench.sat_count(GOOD.replace("SAT_COUNT 4", "SAT_COUNT 1")) == 1


def test_missing_parameters_fail():
    with pytest.raises(logic_bench.BenchError, match="no parameters"):
        logic_bench.sat_count(GOOD.replace("logic_tb: IDLE_DWELL 16, RELEASE 64, SAT_WINDOW 16, SAT_COUNT 4\n", ""))


def test_garbled_parameters_fail():
    with pytest.raises(logic_bench.BenchError, match="no parameters"):
        logic_bench.sat_count(GOOD.replace("SAT_COUNT 4", "SAT_COUNT four"))


# ---- runs together -----------------------------------------------------------------
def run_figures(failures, unknown_outputs):
    return {"checks": 100, "failures": failures, "unknown_outputs": unknown_outputs}


def test_figures_are_summed_over_the_runs():
    runs = {1: run_figures(0, 2), 4: run_figures(7, 0)}
    assert logic_bench.total(runs) == {"failures": 7, "unknown_outputs": 2}
    runs = {1: run_figures(7, 0), 4: run_figures(0, 2)}
    assert logic_bench.total(runs) == {"failures": 7, "unknown_outputs": 2}


def test_failures_of_both_runs_count():
    runs = {1: run_figures(3, 1), 4: run_figures(5, 1)}
    assert logic_bench.total(runs) == {"failures": 8, "unknown_outputs": 2}


def test_missing_run_fails():
    with pytest.raises(logic_bench.BenchError, match="SAT_COUNT 4"):
        logic_bench.total({1: run_figures(0, 0)})
    with pytest.raises(logic_bench.BenchError, match="SAT_COUNT 1, 4"):
        logic_bench.total({})
