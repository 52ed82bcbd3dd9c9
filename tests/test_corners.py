# ============================================================================
# test_corners.py  tests of the corners table
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("corners", Path(__file__).resolve().parents[1] / "tools" / "corners.py")
corners = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(corners)

OUTPUT = """\
step tt carrier=0.005: correct=1, lo_ok=1, hi_ok=0, settle_us=1.851
step ss_cold carrier=0.005: correct=0, lo_ok=1, hi_ok=1, settle_us=12.5
step tt carrier=0.02: correct=1, lo_ok=1, hi_ok=1, settle_us=2.5509
row settling, met on the schematic: 12.5 us (at most 20) at ss_cold; 3 values from 1.851 to 12.5
Not a sign-off. Schematic of as_bias; runs in build/x
"""


def test_figures_by_corner_and_point():
    figures, rows = corners.parse("step", OUTPUT)
    assert figures[("ss_cold", "carrier=0.005")]["settle_us"] == pytest.approx(12.5)
    assert figures[("tt", "carrier=0.005")]["hi_ok"] == 0
    assert figures[("tt", "carrier=0.02")]["settle_us"] == pytest.approx(2.5509)
    assert rows == ["row settling, met on the schematic: 12.5 us (at most 20) at ss_cold; 3 values from 1.851 to 12.5"]


def test_other_benches_are_not_taken():
    figures, _ = corners.parse("step", OUTPUT + "offset tt: decision_mv=3\n")
    assert all("decision_mv" not in found for found in figures.values())


def test_garbled_figure_fails():
    with pytest.raises(corners.RunError, match="not a number"):
        corners.parse("step", "step tt: settle_us=1.2.3\n")


def test_run_without_figures_fails():
    with pytest.raises(corners.RunError, match="no figure"):
        corners.parse("step", "Not a sign-off.\n")


def test_table_keeps_corner_order():
    figures, _ = corners.parse("step", OUTPUT)
    lines = corners.table("step", figures, ["ss_cold", "tt"])
    row = next(line for line in lines if line.startswith("| settle_us"))
    assert row == "| settle_us | 12.5 | 1.851 |"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(corners.RunError):
        corners.configuration(str(tmp_path / "absent.toml"))


def test_shortened_line_keeps_its_figures():
    figures, _ = corners.parse("satdet", "satdet tt: vsat_margin_db=3.8956, sat_case_low=1 and 8 more\n")
    assert figures[("tt", "")] == {"vsat_margin_db": pytest.approx(3.8956), "sat_case_low": 1}
