# ============================================================================
# test_envelope.py  envelope measures, tone generator and near-threshold runs
# ============================================================================
import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

from measure import envelope
from measure.waves import MeasureError

VDD = 1.8
STEP = 25e-9
ROOT = Path(__file__).resolve().parent.parent


def tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


envelope_near, envelope_tones, corners = tool("envelope_near"), tool("envelope_tones"), tool("corners")


# ---- synthetic runs --------------------------------------------------------------------
def clock(time):
    """The fixture's clock: rising at 50 ns, then every 100 ns."""
    return VDD * float((time - 50e-9) % 100e-9 < 50e-9 and time >= 50e-9)


def hold_table(mode, flags=None, stretches=((5e-3, -15), (5e-3, -3), (10e-3, -15), (10e-3, -3)), length=40e-6):
    flags = flags or {}
    table = {name: [] for name in ["scale", *envelope.COLUMNS]}
    count = int(round(len(stretches) * length / STEP))
    for index in range(count + 1):
        time = index * STEP
        number = min(int(time / length), len(stretches) - 1)
        carrier, ci_db = stretches[number]
        values = {"stretch": number + 1.0, "carrier": carrier, "ci_db": ci_db, "clk": clock(time),
                  "mode_hi": VDD * mode(time), "vdda": VDD}
        for flag in envelope.FLAGS:
            values[flag] = VDD * flags.get(flag, lambda _: 0.0)(time)
        table["scale"].append(time)
        for name in envelope.COLUMNS:
            table[name].append(values[name])
    return table


def good_mode(time):
    """High until 10 us into stretch 2 and again from 3 us into stretch 3 to 10 us into stretch 4."""
    return float(time < 50e-6 or 83e-6 <= time < 130e-6)


def near_table(mode, idle=lambda _: 0.0, length=120e-6):
    table = {name: [] for name in ["scale", *envelope.NEAR_COLUMNS]}
    for index in range(int(round(length / STEP)) + 1):
        time = index * STEP
        values = {"stretch": float(time > 20e-6), "clk": clock(time), "mode_hi": VDD * mode(time),
                  "cmp": 0.0, "sat_s": 0.0, "sat_i": 0.0, "idle": VDD * idle(time), "vdda": VDD}
        table["scale"].append(time)
        for name in envelope.NEAR_COLUMNS:
            table[name].append(values[name])
    return table


def write_table(path, table, columns):
    lines = [" ".join(["time"] + [f"v({name})" for name in columns])]
    for index, time in enumerate(table["scale"]):
        lines.append(" ".join(f"{value:.9e}" for value in [time] + [table[name][index] for name in columns]))
    path.write_text("\n".join(lines) + "\n")


# ---- envelope_hold ---------------------------------------------------------------------
def test_hold_good():
    figures = envelope.judge(hold_table(good_mode))
    assert figures["envelope_ok"] == 1
    assert [figures[f"edges_{number}"] for number in range(1, 5)] == [0, 0, 0, 0]
    assert [figures[f"high_{number}"] for number in range(1, 5)] == [1, 0, 1, 0]
    assert [figures[f"carrier_mv_{number}"] for number in range(1, 5)] == [5, 5, 10, 10]
    assert [figures[f"ci_db_{number}"] for number in range(1, 5)] == [-15, -3, -15, -3]


def test_hold_verdict_comes_first():
    assert list(envelope.judge(hold_table(good_mode)))[:3] == ["envelope_ok", "edges_1", "high_1"]


def test_hold_swapped_levels_are_caught():
    figures = envelope.judge(hold_table(lambda time: 1.0 - good_mode(time) if time > 20e-6 else 1.0))
    assert figures["envelope_ok"] == 0
    assert [figures[f"high_{number}"] for number in range(1, 5)] == [0, 1, 0, 1]


def test_hold_edges_count_after_the_first_20_us_only():
    # one pulse at 55 us (before 20 us into stretch 2) and two at 65 and 75 us
    def mode(time):
        return float(good_mode(time) or 55e-6 <= time < 55.5e-6 or 65e-6 <= time < 65.5e-6 or 75e-6 <= time < 75.2e-6)
    figures = envelope.judge(hold_table(mode))
    assert figures["envelope_ok"] == 0
    assert [figures[f"edges_{number}"] for number in range(1, 5)] == [0, 4, 0, 0]
    assert figures["high_2"] == 0


def test_hold_fails_on_a_late_edge_in_the_last_stretch_alone():
    figures = envelope.judge(hold_table(lambda time: float(good_mode(time) or time >= 150e-6)))
    assert figures["envelope_ok"] == 0
    assert figures["edges_4"] == 1 and figures["high_4"] == 1


def test_hold_flag_runs_in_samples():
    # IDLE high over 16 clock edges (50.05 to 51.55 us) and later over 5; SAT_S three times,
    # the longest 7 samples, in stretch 2's judged part
    idle = lambda time: float(60.02e-6 <= time < 61.62e-6 or 70.02e-6 <= time < 70.52e-6)  # noqa: E731
    sat_s = lambda time: float(61.02e-6 <= time < 61.22e-6 or 63.02e-6 <= time < 63.72e-6  # noqa: E731
                               or 66.02e-6 <= time < 66.12e-6)
    figures = envelope.judge(hold_table(good_mode, {"idle": idle, "sat_s": sat_s}))
    assert figures["idle_run_2"] == 16 and figures["idle_run_1"] == 0
    assert figures["sat_s_events_2"] == 3 and figures["sat_s_run_2"] == 7
    assert figures["sat_i_events_2"] == 0 and figures["sat_i_run_2"] == 0


def test_runs_take_the_longest_in_either_order():
    assert envelope.runs([1, 1, 1, 1, 1, 0, 0, 1, 1]) == (2, 5)
    assert envelope.runs([1, 1, 0, 0, 1, 1, 1, 1, 1]) == (2, 5)
    assert envelope.runs([0, 0, 0]) == (0, 0)


def test_hold_cmp_edges_are_counted():
    cmp = lambda time: float(62e-6 <= time < 64e-6 or 70e-6 <= time < 71e-6)  # noqa: E731
    figures = envelope.judge(hold_table(good_mode, {"cmp": cmp}))
    assert figures["cmp_edges_2"] == 4 and figures["cmp_edges_1"] == 0


def test_hold_stretch_near_the_threshold_fails():
    with pytest.raises(MeasureError, match="too near the threshold"):
        envelope.judge(hold_table(good_mode, stretches=((5e-3, -15), (5e-3, -8), (10e-3, -15), (10e-3, -3))))


def test_hold_missing_stretch_fails():
    with pytest.raises(MeasureError, match="expected in order"):
        envelope.judge(hold_table(good_mode, stretches=((5e-3, -15), (5e-3, -3), (10e-3, -15))))


def test_hold_short_stretch_fails():
    with pytest.raises(MeasureError, match="stretch 1 lasts"):
        envelope.judge(hold_table(good_mode, length=25e-6))


def test_hold_without_a_clock_fails():
    table = hold_table(good_mode)
    table["clk"] = [0.0] * len(table["clk"])
    with pytest.raises(MeasureError, match="clock rose 0 times"):
        envelope.judge(table)


def test_hold_without_a_supply_fails():
    table = hold_table(good_mode)
    table["vdda"] = [0.1] * len(table["vdda"])
    with pytest.raises(MeasureError, match="supply never rose"):
        envelope.judge(table)


def test_hold_main_reads_the_table(tmp_path, capsys):
    write_table(tmp_path / "envelope.txt", hold_table(good_mode), envelope.COLUMNS)
    assert envelope.main([str(tmp_path)]) == 0
    assert "envelope_ok = 1" in capsys.readouterr().out


def test_hold_main_fails_on_a_missing_table(tmp_path, capsys):
    assert envelope.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_hold_main_fails_on_a_garbled_table(tmp_path, capsys):
    write_table(tmp_path / "envelope.txt", hold_table(good_mode), envelope.COLUMNS)
    text = (tmp_path / "envelope.txt").read_text().replace("e-05", "e-0S", 3)
    (tmp_path / "envelope.txt").write_text(text)
    assert envelope.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# ---- envelope_near ---------------------------------------------------------------------
def test_near_counts_after_the_release_from_reset():
    # the release at 22 us opens the window; a pulse at 30 us and a stretch from 60 to 90 us follow
    def mode(time):
        return float(time < 22e-6 or 30e-6 <= time < 30.5e-6 or 60e-6 <= time < 90e-6)
    figures = envelope.judge_near(near_table(mode))
    assert figures["edges"] == 4
    assert figures["release_us"] == pytest.approx(22.0, abs=0.05)
    assert figures["high_us"] == pytest.approx(30.5, abs=0.1)
    assert figures["window_us"] == pytest.approx(98.0, abs=0.1)


def test_near_counts_after_the_lead_in_when_the_release_came_first():
    # released at 15 us, before its lead-in ends; a pulse at 10 us is not counted either
    def mode(time):
        return float(time < 15e-6 and not 10e-6 <= time < 11e-6 or 60e-6 <= time < 90e-6)
    figures = envelope.judge_near(near_table(mode))
    assert figures["edges"] == 2 and figures["release_us"] == pytest.approx(10.0, abs=0.05)
    assert figures["high_us"] == pytest.approx(30.0, abs=0.1)
    assert figures["window_us"] == pytest.approx(100.0, abs=0.1)


def test_near_held_high_has_no_release():
    figures = envelope.judge_near(near_table(lambda _: 1.0))
    assert figures["edges"] == 0 and figures["release_us"] == 0
    assert figures["high_us"] == pytest.approx(100.0, abs=0.1)


def test_near_idle_run():
    figures = envelope.judge_near(near_table(lambda _: 0.0, idle=lambda time: float(40.02e-6 <= time < 42.42e-6)))
    assert figures["idle_run"] == 24


def test_near_short_run_fails():
    with pytest.raises(MeasureError, match="stretch 1 lasts"):
        envelope.judge_near(near_table(lambda _: 0.0, length=100e-6))


def test_near_main_fails_on_a_missing_table(tmp_path, capsys):
    assert envelope.main(["--near", str(tmp_path)]) == 1
    assert "near.txt: no such file" in capsys.readouterr().err


# ---- tone generator --------------------------------------------------------------------
def test_tones_fill_their_channels_at_equal_amplitude():
    found = envelope_tones.tones()
    carrier, interferer = found[envelope_tones.CARRIER], found[envelope_tones.INTERFERER]
    assert len(carrier) >= 16 and len(interferer) >= 16
    assert all(0 < frequency < 4e6 for frequency, _, _ in carrier)
    assert all(16e6 <= frequency <= 24e6 for frequency, _, _ in interferer)
    for tone_list in (carrier, interferer):
        spacings = {round(later[0] - earlier[0]) for earlier, later in zip(tone_list, tone_list[1:])}
        assert len(spacings) == 1
        assert {amplitude for _, amplitude, _ in tone_list} == {1 / math.sqrt(len(tone_list))}


def test_tone_sum_has_the_rms_of_a_unit_tone():
    for plan, tone_list in envelope_tones.tones().items():
        peak, rms = envelope_tones.crest(plan, tone_list)
        assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
        assert 1.2 < peak < 3.0


def test_tone_phases_follow_the_seed():
    first, again, other = envelope_tones.tones(), envelope_tones.tones(), envelope_tones.tones(envelope_tones.SEED + 1)
    phases = [phase for tone_list in first.values() for _, _, phase in tone_list]
    assert phases == [phase for tone_list in again.values() for _, _, phase in tone_list]
    assert phases != [phase for tone_list in other.values() for _, _, phase in tone_list]
    assert len(set(phases)) == len(phases)


def test_tone_chain_ends_on_the_sum_nodes():
    lines = [line.split() for line in envelope_tones.text().splitlines() if line.startswith("V")]
    assert len(lines) == 32
    for prefix, node in (("VC", "carsum"), ("VI", "intsum")):
        chain = [words for words in lines if words[0].startswith(prefix)]
        assert chain[0][2] == "0" and chain[-1][1] == node
        assert all(later[2] == earlier[1] for earlier, later in zip(chain, chain[1:]))


def test_committed_tones_match_the_generator(tmp_path):
    assert envelope_tones.main(["--check", "--out", str(ROOT / "bench/envelope_tones.sp")]) == 0
    changed = tmp_path / "tones.sp"
    changed.write_text((ROOT / "bench/envelope_tones.sp").read_text().replace("43.856", "43.857"))
    assert envelope_tones.main(["--check", "--out", str(changed)]) == 1
    assert envelope_tones.main(["--check", "--out", str(tmp_path / "none.sp")]) == 1


# ---- near-threshold runs ---------------------------------------------------------------
def test_case_parses_and_sets_the_run():
    case = envelope_near.Case("8/-6")
    assert (case.carrier_mv, case.ci_db) == (8.0, -6.0)
    command = case.command()
    assert "carrier=0.008" in command and "ci_db=-6" in command
    assert command[command.index("--corner") + 1] == "tt"
    assert envelope_near.Case("5/-12").folder != envelope_near.Case("5/-6").folder


@pytest.mark.parametrize("text", ["5", "5/x", "0/-6", "5/-6/1"])
def test_case_of_bad_text_fails(text):
    with pytest.raises(ValueError):
        envelope_near.Case(text)


def test_failed_or_missing_runs_are_failed_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(envelope_near, "FOLDER", tmp_path)
    cases = [envelope_near.Case("5/-6"), envelope_near.Case("5/-12"), envelope_near.Case("10/-6")]
    cases[1].folder.mkdir(parents=True)
    (cases[1].folder / "exit.txt").write_text("1\n")
    good = cases[2].folder / "spec/envelope_near/tt_carrier_0.01_ci_db_-6.0"
    good.mkdir(parents=True)
    (cases[2].folder / "exit.txt").write_text("0\n")
    write_table(good / "near.txt", near_table(lambda time: float(time < 22e-6)), envelope.NEAR_COLUMNS)
    results = {case.text: envelope_near.result(case) for case in cases}
    assert results["5/-6"] == (None, "no run")
    assert results["5/-12"] == (None, "signoff sim exited 1")
    assert results["10/-6"][0]["edges"] == 0 and results["10/-6"][0]["release_us"] == pytest.approx(22.0, abs=0.05)
    text, failed = envelope_near.document(cases, results, "on a test day")
    assert failed
    rows = [line for line in text.splitlines() if line.startswith("| 5 ") or line.startswith("| 10 ")]
    assert len(rows) == 3
    assert rows[0].endswith("failed: no run |") and rows[1].endswith("failed: signoff sim exited 1 |")
    assert rows[2].split(" | ")[3] == "0"


def test_run_without_its_table_is_a_failed_row(tmp_path, monkeypatch):
    monkeypatch.setattr(envelope_near, "FOLDER", tmp_path)
    case = envelope_near.Case("5/-6")
    case.folder.mkdir(parents=True)
    (case.folder / "exit.txt").write_text("0\n")
    assert envelope_near.result(case) == (None, "0 near.txt tables in the run folder")


# ---- configuration ---------------------------------------------------------------------
def test_hold_row_runs_outside_ci_at_every_corner_and_crossing(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tomllib.loads((ROOT / "signoff/alarmsense.toml").read_text())
    assert not [spec for spec in config["spec"] if spec["name"] == "envelope_hold"]
    assert not [bench for bench in config["bench"] if bench["name"] == "envelope"]
    hold = tomllib.loads((ROOT / "signoff/envelope.toml").read_text())
    row = next(spec for spec in hold["spec"] if spec["name"] == "envelope_hold")
    assert row["figure"] == "envelope.envelope_ok" and "corners" not in row
    assert {corner["name"] for corner in hold["corner"]} == {"tt", "ss_cold", "ff_hot"}
    entries, benches = corners.configuration("signoff/crossings.toml")
    assert "envelope" in benches and "envelope_near" not in benches
    assert {"tt", "ss_cold", "ff_hot", "ss_cold_rclow", "tt_cold_rclow"} <= set(entries)
