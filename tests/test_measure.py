# ============================================================================
# test_measure.py  tests of the bench measurements
# ============================================================================
import math
from pathlib import Path

import pytest

from measure import rejection, step, threshold
from measure.waves import MeasureError, crossings, read_table, value_at

CASES = Path(__file__).resolve().parent / "cases"
STEP_COLUMNS = ["ci_db", "mode_hi", "sat_s", "sat_i", "vdda"]
THRESHOLD_COLUMNS = ["ci_db", "mode_hi", "strobe", "vdda"]


def step_case(name):
    return step.judge(read_table(CASES / name, STEP_COLUMNS))


def threshold_case(name):
    return threshold.trials(read_table(CASES / name, THRESHOLD_COLUMNS))


# ---- reading tables -----------------------------------------------------------

def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        read_table(CASES / "absent.txt", STEP_COLUMNS)


def test_garbled_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "step_garbled.txt", STEP_COLUMNS)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column strobe"):
        read_table(CASES / "step_good.txt", ["strobe"])


def test_short_row_fails(tmp_path):
    text = (CASES / "step_good.txt").read_text().split("\n")
    text[5] = " ".join(text[5].split()[:-1])
    (tmp_path / "short.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="fields"):
        read_table(tmp_path / "short.txt", STEP_COLUMNS)


def test_crossings_of_a_sine():
    scale = [n * 1e-9 for n in range(1001)]
    values = [math.sin(2 * math.pi * 5e6 * time) for time in scale]
    found = crossings(scale, values, 0.5)
    assert [sense for _, sense in found] == [1, -1, 1, -1, 1, -1, 1, -1, 1, -1]
    assert found[0][0] == pytest.approx(1 / 12 / 5e6, abs=1e-10)
    assert found[1][0] == pytest.approx(5 / 12 / 5e6, abs=1e-10)


def test_value_outside_the_data_fails():
    with pytest.raises(MeasureError):
        value_at([0, 1], [0, 1], 2)


# ---- step ---------------------------------------------------------------------

def test_step_good():
    figures = step_case("step_good.txt")
    assert figures["correct"] == 1 and figures["lo_ok"] == 1 and figures["hi_ok"] == 1
    # MODE_HI rises 4 us after the step down and falls 7 us after the step back: the worst is 7
    assert figures["settle_us"] == pytest.approx(7.0, abs=0.06)
    assert figures["sat_s_seen"] == 0 and figures["sat_i_seen"] == 0


def test_step_worst_settle_in_either_order():
    # 12 us to rise and 3 us to fall: the worst is now the first step
    figures = step_case("step_slow_rise.txt")
    assert figures["settle_us"] == pytest.approx(12.0, abs=0.06)
    assert figures["correct"] == 1


def test_step_chatter_is_not_correct():
    figures = step_case("step_chatter.txt")
    assert figures["correct"] == 0
    assert figures["lo_ok"] == 1 and figures["hi_ok"] == 1


def test_step_swapped_paths_are_caught():
    figures = step_case("step_swapped.txt")
    assert figures["correct"] == 0 and figures["lo_ok"] == 0 and figures["hi_ok"] == 0
    assert math.isnan(figures["settle_us"])


def test_step_dead_detector():
    figures = step_case("step_dead.txt")
    assert figures["correct"] == 0 and figures["hi_ok"] == 0 and figures["lo_ok"] == 1
    assert math.isnan(figures["settle_us"])


def test_step_saturation_flag_is_reported():
    figures = step_case("step_sat.txt")
    assert figures["sat_i_seen"] == 1 and figures["sat_s_seen"] == 0


def test_step_without_a_step_fails():
    with pytest.raises(MeasureError, match="no C-I step"):
        step_case("step_flat.txt")


def test_step_main_fails_on_a_missing_table(tmp_path, capsys):
    assert step.main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


# ---- threshold ----------------------------------------------------------------

def test_threshold_rise_and_fall():
    rise = threshold.bisect(threshold_case("threshold_rise.txt"), falling=False)
    fall = threshold.bisect(threshold_case("threshold_fall.txt"), falling=True)
    assert rise == pytest.approx(-9.28125, abs=1e-6)
    assert abs(rise - -9.3) <= 0.125
    assert fall == pytest.approx(-7.78125, abs=1e-6)
    figures = threshold.analyse(read_table(CASES / "threshold_rise.txt", THRESHOLD_COLUMNS),
                                read_table(CASES / "threshold_fall.txt", THRESHOLD_COLUMNS))
    assert figures["hysteresis_db"] == pytest.approx(1.5, abs=1e-6)


def test_threshold_swapped_paths_are_caught():
    with pytest.raises(MeasureError, match="swapped"):
        threshold.bisect(threshold_case("threshold_swapped.txt"), falling=False)


def test_threshold_run_of_the_wrong_direction_fails():
    with pytest.raises(MeasureError, match="first trial"):
        threshold.bisect(threshold_case("threshold_rise.txt"), falling=True)


def test_threshold_off_middle_trial_fails():
    found = threshold_case("threshold_rise.txt")
    found[2] = (found[2][0] + 0.5, found[2][1])
    with pytest.raises(MeasureError, match="not the middle"):
        threshold.bisect(found, falling=False)


def test_threshold_short_bisection_fails():
    with pytest.raises(MeasureError, match="bracket"):
        threshold.bisect(threshold_case("threshold_rise.txt")[:4], falling=False)


def test_threshold_no_trials_fails():
    with pytest.raises(MeasureError, match="no trial"):
        threshold.bisect([], falling=False)


# ---- rejection ------------------------------------------------------------------

def test_rejection_of_a_known_ladder():
    figures = rejection.analyse(read_table(CASES / "rejection_ladder.txt", ["lpf_db", "path_db"]))
    # 40 dB a decade above 6 MHz: 20 MHz lies 20.9 dB down, 5 MHz is flat
    assert figures["rejection_db"] == pytest.approx(40 * math.log10(20 / 6), abs=0.05)
    assert figures["loss_5m_db"] == pytest.approx(0.5, abs=1e-6)
    assert figures["path_gain_5m_db"] == pytest.approx(27.5, abs=1e-6)


def test_rejection_sign_follows_the_frequencies(tmp_path):
    text = (CASES / "rejection_ladder.txt").read_text().split("\n")
    rows = [line.split() for line in text[1:] if line.strip()]
    flipped = [text[0]] + [" ".join([row[0], row[1], str(55.0 - float(row[2]))]) for row in rows]
    (tmp_path / "rejection.txt").write_text("\n".join(flipped) + "\n")
    figures = rejection.analyse(read_table(tmp_path / "rejection.txt", ["lpf_db", "path_db"]))
    assert figures["rejection_db"] < 0


def test_rejection_sweep_must_reach_20_mhz(tmp_path):
    text = (CASES / "rejection_ladder.txt").read_text().split("\n")
    (tmp_path / "rejection.txt").write_text("\n".join(text[:30]) + "\n")
    with pytest.raises(MeasureError, match="outside the sweep"):
        rejection.analyse(read_table(tmp_path / "rejection.txt", ["lpf_db", "path_db"]))


# ---- stability and deck logs ----------------------------------------------------------

def test_least_margin_in_either_order():
    from measure.stability import least
    assert least({"pm_lpf_deg": 64.8, "pm_amp_deg": 52.0, "pm_core_deg": 70.1}) == 52.0
    assert least({"pm_lpf_deg": 52.0, "pm_amp_deg": 64.8, "pm_core_deg": 70.1}) == 52.0
    assert least({"pm_lpf_deg": 70.1, "pm_amp_deg": 64.8, "pm_core_deg": 52.0}) == 52.0


def test_least_margin_needs_numbers():
    from measure.stability import least
    with pytest.raises(MeasureError):
        least({})
    with pytest.raises(MeasureError, match="not a number"):
        least({"pm_lpf_deg": float("nan"), "pm_amp_deg": 60.0})


def test_log_values_take_the_last_line_of_a_name():
    from measure.ngspice import values
    text = "pm_lpf_deg = 4.1e+01\nnoise\npm_lpf_deg = 6.48e+01\nvdd = 1.8 V\npm_core_deg =   -12.5\n"
    assert values(text) == {"pm_lpf_deg": 64.8, "pm_core_deg": -12.5}


# ---- sensitivity ----------------------------------------------------------------------

SENSITIVITY_COLUMNS = ["level_db", "ci_db", "mode_hi", "strobe", "vdda"]


def test_sensitivity_of_a_known_channel():
    from measure import sensitivity
    found = sensitivity.levels(read_table(CASES / "sensitivity_good.txt", SENSITIVITY_COLUMNS))
    carrier_mv = sensitivity.smallest(found)
    # passes above 6.4 dB re 1 mV (2.09 mV); the answer is the smallest passing level found
    assert 20 * math.log10(carrier_mv) == pytest.approx(6.5, abs=1e-6)
    assert 2.09 <= carrier_mv <= 2.09 * 10 ** (0.25 / 20)


def test_sensitivity_with_a_lost_decision_fails():
    from measure import sensitivity
    with pytest.raises(MeasureError, match="only one"):
        sensitivity.levels(read_table(CASES / "sensitivity_cut.txt", SENSITIVITY_COLUMNS))


def test_sensitivity_when_nothing_passes():
    from measure import sensitivity
    found = [(2.0, False), (8.0, False), (11.0, False), (12.5, False), (13.25, False), (13.625, False), (13.8125, False)]
    with pytest.raises(MeasureError, match="no level passed"):
        sensitivity.smallest(found)


# ---- saturation -----------------------------------------------------------------------

SATURATION_COLUMNS = ["carrier", "mode_hi", "sat_s", "sat_i", "cmp", "vdda"]


def saturation_case(name):
    from measure import saturation
    return saturation.judge(read_table(CASES / name, SATURATION_COLUMNS))


def test_saturation_good():
    assert saturation_case("saturation_good.txt") == {"quiet_ok": 1, "flags_ok": 1, "cmp_low_at_40mv": 1}


def test_saturation_dead_detector_is_caught():
    figures = saturation_case("saturation_dead.txt")
    assert figures["flags_ok"] == 0 and figures["quiet_ok"] == 1


def test_saturation_flag_at_20mv_is_caught():
    figures = saturation_case("saturation_early.txt")
    assert figures["quiet_ok"] == 0 and figures["flags_ok"] == 1


def test_saturation_without_a_carrier_step_fails():
    with pytest.raises(MeasureError, match="never changes"):
        saturation_case("saturation_flat.txt")


# ---- idle --------------------------------------------------------------------------------

IDLE_COLUMNS = ["stretch", "mode_hi", "hys", "sat_s", "sat_i", "cmp", "vdda"]


def idle_case(name):
    from measure import idle
    return idle.judge(read_table(CASES / name, IDLE_COLUMNS))


def test_idle_good():
    figures = idle_case("idle_good.txt")
    assert figures["idle_ok"] == 1
    assert [figures[f"edges_{number}"] for number in range(1, 5)] == [0, 0, 0, 0]
    assert [figures[f"high_{number}"] for number in range(1, 5)] == [1, 1, 1, 1]
    assert [figures[f"hys_edges_{number}"] for number in range(1, 5)] == [0, 0, 0, 0]


def test_idle_hys_toggling_behind_a_high_mode_is_caught():
    figures = idle_case("idle_hys.txt")
    assert figures["idle_ok"] == 0
    assert [figures[f"edges_{number}"] for number in range(1, 5)] == [0, 0, 0, 0]
    assert [figures[f"high_{number}"] for number in range(1, 5)] == [1, 1, 1, 1]
    assert figures["hys_edges_1"] == 0 and figures["hys_edges_2"] == 0 and figures["hys_edges_4"] == 0
    assert 9 <= figures["hys_edges_3"] <= 10


def test_idle_one_hys_step_is_caught():
    figures = idle_case("idle_hys_step.txt")
    assert figures["idle_ok"] == 0
    assert [figures[f"hys_edges_{number}"] for number in range(1, 5)] == [0, 1, 0, 0]


def test_idle_table_without_hys_fails(tmp_path, capsys):
    from measure import idle
    lines = (CASES / "idle_good.txt").read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(hys)")
    kept = [" ".join(word for index, word in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "idle.txt").write_text("\n".join(kept) + "\n")
    assert idle.main([str(tmp_path)]) == 1
    assert "no column hys" in capsys.readouterr().err


def test_idle_edge_is_counted_after_the_first_10_us():
    figures = idle_case("idle_edge.txt")
    assert figures["idle_ok"] == 0
    assert [figures[f"edges_{number}"] for number in range(1, 5)] == [0, 2, 0, 0]
    assert figures["high_1"] == 1 and figures["high_2"] == 0


def test_idle_mode_lo_in_one_stretch_is_caught():
    figures = idle_case("idle_low.txt")
    assert figures["idle_ok"] == 0
    assert [figures[f"high_{number}"] for number in range(1, 5)] == [1, 1, 0, 1]
    assert figures["edges_3"] == 0


def test_idle_oscillation_is_counted():
    figures = idle_case("idle_chatter.txt")
    assert figures["idle_ok"] == 0 and figures["edges_2"] == 0
    assert 20 <= figures["edges_1"] <= 22


def test_idle_edges_still_moving_at_the_end_are_late():
    figures = idle_case("idle_chatter.txt")
    assert figures["late_edges_1"] > 0 and figures["late_edges_2"] == 0
    assert 35 < figures["last_edge_us_1"] <= 40 and figures["last_edge_us_2"] == 0


def test_idle_last_edge_time_from_the_stretch_start():
    figures = idle_case("idle_edge.txt")
    assert figures["last_edge_us_1"] == pytest.approx(6, abs=0.1)
    assert figures["last_edge_us_2"] == pytest.approx(20.5, abs=0.1)
    assert figures["late_edges_1"] == 0 and figures["late_edges_3"] == 0


def test_idle_good_has_no_edge_times():
    figures = idle_case("idle_good.txt")
    assert all(figures[f"last_edge_us_{number}"] == 0 and figures[f"late_edges_{number}"] == 0
               for number in range(1, 5))


def test_idle_short_stretch_fails():
    with pytest.raises(MeasureError, match="stretch 4 lasts"):
        idle_case("idle_short.txt")


def test_idle_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        idle_case("idle_garbled.txt")


def test_idle_main_fails_on_a_missing_table(tmp_path, capsys):
    from measure import idle
    assert idle.main([str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_deck_body_reads_nested_includes_from_their_own_folder(tmp_path):
    from measure.ngspice import body
    (tmp_path / "bench").mkdir()
    (tmp_path / "ip").mkdir()
    (tmp_path / "bench" / "deck.sp").write_text("* title\n.include fixture.sp\n.include /abs/header.spice\nV1 a 0 1\n")
    (tmp_path / "bench" / "fixture.sp").write_text("* fixture\n.include ../ip/block.spice\nR1 a b $ROOT\n")
    (tmp_path / "ip" / "block.spice").write_text(".subckt block a\n.ends\n")
    text = body(tmp_path, tmp_path / "bench" / "deck.sp")
    assert ".subckt block a" in text and f"R1 a b {tmp_path}" in text
    assert ".include /abs/header.spice" in text and "* title" not in text


def test_deck_body_that_includes_itself_fails(tmp_path):
    from measure.ngspice import body
    (tmp_path / "deck.sp").write_text("* title\n.include loop.sp\n")
    (tmp_path / "loop.sp").write_text("* loop\n.include loop.sp\n")
    with pytest.raises(MeasureError, match="includes itself"):
        body(tmp_path, tmp_path / "deck.sp")
