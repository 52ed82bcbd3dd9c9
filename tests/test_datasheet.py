# ============================================================================
# test_datasheet.py  tests of the datasheet generator
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

MAP = "# model run, test case\ncarrier_mv,ci_db,mode_hi\n20,-15,1\n20,-9.5,1\n20,-8.5,0\n20,-3,0\n5,-15,1\n5,-3,0\n"
INPUTS = ["signoff/alarmsense.limits.toml", "signoff/alarmsense.toml", "signoff/core.toml", "doc/tester.md",
          "doc/mismatch.md", "doc/corners.md", "doc/signoff/alarmsense/values.csv",
          "doc/signoff/alarmsense/table.md", "doc/signoff/core/values.csv", "doc/signoff/core/table.md"]


@pytest.fixture
def tree(tmp_path):
    for name in INPUTS:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    for plot in datasheet.PLOTS:
        (tmp_path / "doc" / plot).write_bytes(b"png")
    (tmp_path / "doc/decision_map.csv").write_text(MAP)
    return tmp_path


def test_builds_from_committed_tables(tree):
    text = datasheet.build(tree)
    assert "## 11. Known limits" in text
    assert "| threshold | at least -11, at most -7 | -8.906 | -8.531 | -9.281 | dB |" in text
    assert "MODE_HI is therefore high" in text
    assert "| 20 | -9.5 | -8.5 | yes |" in text


def test_map_boundary_per_carrier():
    found = datasheet.map_thresholds([(20, -3, 0), (20, -15, 1), (20, -9, 1), (20, -8, 0), (5, -15, 1), (5, -3, 1)])
    assert found[20] == (-9, -8, True)
    assert found[5] == (-3, None, True)
    assert datasheet.map_thresholds([(20, -3, 1), (20, -15, 0)])[20][2] is False


def test_missing_decision_map_fails(tree):
    (tree / "doc/decision_map.csv").unlink()
    with pytest.raises(datasheet.SheetError, match="decision_map.csv: missing"):
        datasheet.build(tree)
    assert datasheet.main(["--root", str(tree)]) == 1


def test_garbled_decision_map_fails(tree):
    (tree / "doc/decision_map.csv").write_text(MAP.replace("20,-9.5,1", "20,-9.5,high"))
    with pytest.raises(datasheet.SheetError, match="does not parse"):
        datasheet.build(tree)


def test_values_without_run_line_fail(tree):
    path = tree / "doc/signoff/alarmsense/values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(datasheet.SheetError, match="names the run"):
        datasheet.build(tree)


def test_garbled_value_fails(tree):
    path = tree / "doc/signoff/core/values.csv"
    path.write_text(path.read_text().replace("0.5373529575", "half"))
    with pytest.raises(datasheet.SheetError, match="not a number"):
        datasheet.build(tree)


def test_missing_plot_fails(tree):
    (tree / "doc/threshold.png").unlink()
    with pytest.raises(datasheet.SheetError, match="threshold.png"):
        datasheet.build(tree)


def test_tester_table_without_sweep_fails(tree):
    path = tree / "doc/tester.md"
    path.write_text(path.read_text().replace("## 4. Carrier sweep", "## 4. Other"))
    with pytest.raises(datasheet.SheetError, match="Carrier sweep"):
        datasheet.build(tree)
