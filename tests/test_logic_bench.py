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
hold-off from power-on: MODE_HI 0 after 13.47 us
FAIL 236700.0 ns: SAT_I high for five clocks: MODE_HI high 7 clocks, expected 8
FAIL 236800.0 ns: mode_hi 0 hys 0 tsel 0 test_out 000, expected 1 0 0 000
logic_tb: 12073 checks, 12003 unknown-output checks
failures = 2
unknown_outputs = 3
"""


def test_counts_are_read():
    assert logic_bench.figures(GOOD) == {"failures": 2, "unknown_outputs": 3}


def test_counts_are_not_swapped():
    text = GOOD.replace("failures = 2", "failures = 5")
    assert logic_bench.figures(text) == {"failures": 5, "unknown_outputs": 3}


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
