# ============================================================================
# test_datasheet.py  tests of the datasheet generator
# ============================================================================
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

MAP = ("# model run, test case\ncarrier_mv,ci_db,gain,mode_hi,kept\n20,-15,0,1,1\n20,-9.5,0,1,1\n20,-8.5,0,0,1\n20,-3,0,0,1\n"
       "5,-15,0,1,1\n5,-3,0,0,1\n1,-15,1,1,1\n1,-3,1,0,1\n20,-15,1,1,0\n20,-3,1,1,0\n")
INPUTS = ["signoff/alarmsense.limits.toml", "signoff/alarmsense.toml", "signoff/core.toml", "doc/tester.md",
          "doc/mismatch.md", "doc/corners.md", "doc/signoff/alarmsense/values.csv",
          "doc/signoff/alarmsense/table.md", "doc/signoff/core/values.csv", "doc/signoff/core/table.md",
          "rtl/as_logic.sv"]
ENVELOPE = ("# alarmsense envelope runs\n\nWritten by tools/envelope.py from commit 1234abc.\n\n"
            "## 1. Hold\n\nThe stretches are below.\n\n| Carrier | C-I | Edges |\n|---|---|---|\n"
            "| 5 mV | -3 dB | 0 |\n")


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
    assert "## 12. Known limits" in text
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
    (tree / "doc/decision_map.csv").write_text(MAP.replace("20,-9.5,0,1,1", "20,-9.5,0,high,1"))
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


def logic_with(tree, **values):
    path = tree / "rtl/as_logic.sv"
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(parameter int {name}\s*=\s*)\d+", rf"\g<1>{value}", text)
        assert count == 1
    path.write_text(text)
    return path


def test_logic_timing_from_the_parameters(tree):
    found, timing = datasheet.logic_timing(tree / "rtl/as_logic.sv")
    assert found["RELEASE"] == 64 and found["IDLE_DWELL"] == 16
    expected = {"cmp": (0.6, 7.0), "sat": (0.3, 7.0), "idle": (1.8, 7.4), "q_hi": (0.2, 6.6), "reset": (0, 19.9)}
    for cause, (rise, fall) in expected.items():
        assert timing[cause] == pytest.approx((rise, fall), abs=1e-9), cause
    _, timing = datasheet.logic_timing(logic_with(tree, RELEASE=32, SAT_COUNT=3, IDLE_DWELL=8))
    assert timing["cmp"] == pytest.approx((0.6, 3.8))
    assert timing["sat"] == pytest.approx((0.5, 3.8))
    assert timing["idle"] == pytest.approx((1.0, 4.2))


def test_logic_timing_in_the_sheet(tree):
    text = datasheet.build(tree)
    assert "| CMP (DEC) | 4 samples high | 4 samples low | 0.6 us | 7.0 us |" in text
    assert "first falls about 19.9 us after RST_N rises" in text
    text = datasheet.build(logic_with(tree, SAT_COUNT=3).parents[1])
    assert "| SAT_S, SAT_I | 3 of the last 16 samples high | 4 samples low | 0.5 us | 7.0 us |" in text


def test_logic_without_a_parameter_fails(tree):
    path = tree / "rtl/as_logic.sv"
    path.write_text(path.read_text().replace("parameter int RELEASE", "parameter int RELEASE_SAMPLES"))
    with pytest.raises(datasheet.SheetError, match="RELEASE"):
        datasheet.build(tree)
    (tree / "rtl/as_logic.sv").unlink()
    with pytest.raises(datasheet.SheetError, match="as_logic.sv: missing"):
        datasheet.build(tree)


def test_envelope_results_not_recorded_are_said_so(tree):
    text = datasheet.build(tree)
    part = text[text.index("## 9. Signals with an envelope"):text.index("## 10. Step response")]
    assert "The multi-tone results are not yet recorded" in part
    assert "|" not in part


def test_envelope_results_are_copied(tree):
    (tree / "doc/envelope.md").write_text(ENVELOPE)
    text = datasheet.build(tree)
    part = text[text.index("## 9. Signals with an envelope"):text.index("## 10. Step response")]
    assert "commit 1234abc" in part and "| 5 mV | -3 dB | 0 |" in part and "**Hold**" in part
    assert "not yet recorded" not in part and "# alarmsense envelope runs" not in part


def test_envelope_results_without_a_table_or_a_commit_fail(tree):
    (tree / "doc/envelope.md").write_text(ENVELOPE.split("| Carrier")[0])
    with pytest.raises(datasheet.SheetError, match="no table"):
        datasheet.build(tree)
    (tree / "doc/envelope.md").write_text(ENVELOPE.replace("commit 1234abc", "the last run"))
    with pytest.raises(datasheet.SheetError, match="commit"):
        datasheet.build(tree)


def tm_rows(waits, sequence):
    return [f"| {corner} | 251 | 5.4 | {wait} | 5.4 | {wait} | {wait} | {sequence[index]} | PASS |"
            for index, (corner, wait) in enumerate(zip(("tt", "ss_cold", "ff_hot"), waits))]


def with_tm_rows(tree, rows):
    path = tree / "doc/tester.md"
    lines = path.read_text().splitlines()
    head = next(index for index, line in enumerate(lines) if line.startswith("| Corner | TSEL after TM"))
    end = next(index for index in range(head + 2, len(lines)) if not lines[index].startswith("|"))
    path.write_text("\n".join(lines[:head + 2] + rows + lines[end:]) + "\n")


def test_tester_waits_come_from_the_table(tree):
    with_tm_rows(tree, tm_rows(["12.05", "13.25", "11.5"], ["14", "14", "14"]))
    built = datasheet.build(tree)
    assert "after a wait of 14 us from the TM rise" in built
    assert "pulses high for up to 13.25 us" in built
    with_tm_rows(tree, tm_rows(["13.25", "12.05", "11.5"], ["14", "14", "14"]))
    assert "pulses high for up to 13.25 us" in datasheet.build(tree)


def test_tester_waits_that_differ_or_do_not_parse_fail(tree):
    with_tm_rows(tree, tm_rows(["12.05", "13.25", "11.5"], ["14", "8", "14"]))
    with pytest.raises(datasheet.SheetError, match="different sequence waits"):
        datasheet.build(tree)
    with_tm_rows(tree, tm_rows(["12.05", "late", "11.5"], ["14", "14", "14"]))
    with pytest.raises(datasheet.SheetError, match="Wait"):
        datasheet.build(tree)
    with_tm_rows(tree, [])
    with pytest.raises(datasheet.SheetError):
        datasheet.build(tree)


def with_sweep_levels(tree, levels):
    path = tree / "doc/tester.md"
    lines = path.read_text().splitlines()
    head = next(index for index, line in enumerate(lines) if line.startswith("| Corner | 2.5 mV"))
    rows = [f"| {corner} | held | held | held | held | released | released | released | released | 8 of 8 | {level} | PASS |"
            for corner, level in levels]
    end = next(index for index in range(head + 2, len(lines)) if not lines[index].startswith("|"))
    path.write_text("\n".join(lines[:head + 2] + rows + lines[end:]) + "\n")


def test_sweep_against_the_sensitivity_row(tree):
    _, values = datasheet.signoff_values(tree / "doc/signoff/alarmsense/values.csv")
    rows = {datasheet.corner_of(where): value for where, value, _, _ in values["sensitivity"]}
    with_sweep_levels(tree, [("tt", rows["tt"] + 1.0), ("ss_cold", rows["ss_cold"] + 0.25), ("ff_hot", rows["ff_hot"] + 0.5)])
    assert "Its sensitivity reads 0.25 to 1.00 mV above" in datasheet.build(tree)
    with_sweep_levels(tree, [("tt", rows["tt"] - 0.5), ("ss_cold", rows["ss_cold"] + 2.0)])
    assert "Its sensitivity reads -0.50 to 2.00 mV above" in datasheet.build(tree)
    with_sweep_levels(tree, [("tt", "")])
    with pytest.raises(datasheet.SheetError, match="Sensitivity"):
        datasheet.build(tree)


def test_decision_map_keeps_each_gain_where_the_logic_holds_it(tree):
    text = datasheet.build(tree)
    part = text[text.index("## 8. Decision map"):text.index("## 9. Signals with an envelope")]
    assert "| low | 20 | -9.5 | -8.5 | yes |" in part and "| high | 1 | -15 | -3 | yes |" in part
    assert "| high | 20 |" not in part
