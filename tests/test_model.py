# ============================================================================
# test_model.py  tests of the model fit and bisections
# ============================================================================
import math

import numpy as np
import pytest

from measure import model, model_fit
from measure.waves import MeasureError, read_table

PERIOD = 1e-6
TIMES = np.arange(2000) / 2000 * PERIOD
FILTER = {"lpf_gain": 0.72, "lpf_pole": 4.8e6, "lpf_f0": 7.0e6, "lpf_q": 1.9, "lpf_fz": 17.6e6, "lpf_qz": 130.0}


def sine(peak, frequency=5e6):
    return peak * np.sin(2 * math.pi * frequency * TIMES)


# ---- filter -------------------------------------------------------------------------

def test_filter_fit_recovers_known_poles_and_zeros():
    frequency = np.logspace(math.log10(5e5), 8, 47)
    fitted = model_fit.fit_filter(frequency, model_fit.filter_response(FILTER, frequency))
    for name, value in FILTER.items():
        assert fitted[name] == pytest.approx(value, rel=0.02 if name != "lpf_qz" else 0.3), name


def test_filter_fit_passes_through_the_carrier_gain():
    frequency = np.logspace(math.log10(5e5), 8, 47)
    response = model_fit.filter_response(FILTER, frequency) * (1 + 0.05 * np.sin(frequency / 3e6))
    fitted = model_fit.fit_filter(frequency, response)
    carrier = abs(model_fit.filter_response(fitted, [5e6])[0])
    assert carrier == pytest.approx(model_fit.magnitude_at(frequency, response, 5e6), rel=1e-6)


def test_filter_fit_with_too_few_points_fails():
    with pytest.raises(MeasureError, match="fewer than 8"):
        model_fit.fit_filter([1e6, 2e6, 5e6], [0.7, 0.7, 0.7])


def test_filter_fit_with_a_garbled_point_fails():
    frequency = np.logspace(math.log10(5e5), 8, 47)
    response = model_fit.filter_response(FILTER, frequency)
    response[20] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.fit_filter(frequency, response)


# ---- amplifiers ---------------------------------------------------------------------

def test_single_pole_known_answer():
    gain, pole = 30.0, 20e6
    low = gain / math.sqrt(1 + (5 / 20) ** 2)
    high = gain / math.sqrt(2)
    assert model_fit.single_pole(low, high) == pytest.approx((gain, pole), rel=1e-9)


def test_single_pole_with_gains_swapped_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        model_fit.single_pole(21.2, 29.1)


def test_degenerated_stage_without_degeneration_is_tanh():
    inputs = np.linspace(-0.2, 0.2, 9)
    found = model_fit.degenerated(inputs, 1.0, 0.05, 0.0)
    assert found == pytest.approx(np.tanh(inputs / 0.05), abs=1e-12)


def test_degenerated_stage_gain_and_limit():
    slope, feedback = model_fit.stage(7.0, 0.95, 9.0)
    small = model_fit.degenerated(np.array([1e-4, -1e-4]), 0.95, slope, feedback)
    assert small == pytest.approx([7.0e-4, -7.0e-4], rel=1e-3)
    assert model_fit.degenerated(np.array([1.0]), 0.95, slope, feedback)[0] == pytest.approx(0.95, rel=1e-3)


def test_stage_fit_recovers_limit_and_degeneration():
    waves = [sine(peak) for peak in (0.004, 0.01, 0.03, 0.06, 0.09, 0.12, 0.15, 0.2)]
    measured = model_fit.amplitude_out(waves, PERIOD, 7.0, 90e6, 0.95, 9.0)
    fitted = model_fit.fit_stage(waves, PERIOD, measured, 7.0, 90e6)
    assert fitted["limit"] == pytest.approx(0.95, rel=0.01)
    assert fitted["degeneration"] == pytest.approx(9.0, rel=0.05)


def test_stage_fit_with_a_missing_amplitude_fails():
    waves = [sine(peak) for peak in (0.01, 0.05, 0.1)]
    with pytest.raises(MeasureError):
        model_fit.fit_stage(waves, PERIOD, [0.07, 0.35], 7.0, 90e6)


# ---- detectors ----------------------------------------------------------------------

def test_held_level_at_rest_is_the_rest_level():
    assert model_fit.held_level([sine(0.0)], PERIOD, 0.32, 0.8, 0.035, 1.1e5)[0] == pytest.approx(0.32, abs=1e-12)


def test_held_level_without_ripple_follows_the_bessel_law():
    # A slow droop leaves no ripple, so the level is rest + slope ln I0(k a / (2 slope)).
    amplitude, follower, slope = 0.44, 0.8, 0.035
    expected = 0.32 + slope * math.log(np.i0(follower * amplitude / (2 * slope)))
    found = model_fit.held_level([sine(amplitude)], PERIOD, 0.32, follower, slope, 1e2)[0]
    assert found == pytest.approx(expected, abs=1e-4)
    assert found - 0.32 == pytest.approx(0.125, abs=0.01)


def test_detector_fit_recovers_follower_and_slope():
    waves = [sine(peak) for peak in (0.04, 0.11, 0.22, 0.33, 0.44, 0.66, 0.98)]
    levels = model_fit.held_level(waves, PERIOD, 0.32, 0.84, 0.038, 1.08e5)
    fitted = model_fit.fit_detector([(waves, PERIOD, levels)], 0.32, 1.08e5)
    assert fitted["follower"] == pytest.approx(0.84, rel=0.01)
    assert fitted["slope"] == pytest.approx(0.038, rel=0.02)


def test_detector_fit_with_a_garbled_level_fails():
    waves = [sine(peak) for peak in (0.1, 0.2, 0.4)]
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.fit_detector([(waves, PERIOD, np.array([0.33, np.inf, 0.45]))], 0.32, 1.08e5)


# ---- bisections ---------------------------------------------------------------------

def test_bisection_in_codes_finds_a_known_threshold():
    # MODE_HI below -8.9 dB: the last bracket holds -8.9 dB and is one code wide
    low, high, trials = model.bisect_codes(lambda code: model.code_db(code) < -8.9, 32, 416, 1)
    assert high - low == 1
    assert model.code_db(low) < -8.9 <= model.code_db(high)
    assert model.inside(low, high, 32, 416) == pytest.approx(-8.9, abs=1 / 64)
    assert trials[0] == (224, True)


@pytest.mark.parametrize("answer, message", [(False, "below"), (True, "above")])
def test_threshold_outside_the_bracket_fails(answer, message):
    low, high, _ = model.bisect_codes(lambda code: answer, 192, 256, 1)
    with pytest.raises(MeasureError, match=message):
        model.inside(low, high, 192, 256)


def test_transistor_bracket_is_two_db_about_the_model():
    assert model.transistor_bracket(-9.0) == (192, 256)
    assert model.transistor_bracket(-4.9) == (323, 387)
    assert model.transistor_bracket(-3.2) == (352, 416)
    assert model.transistor_bracket(-14.8) == (32, 96)


def controller_trace(path, switch_db, low, high, home_high=False):
    """The in-run controller's strobes over an ideal channel that switches at switch_db."""
    rows, time = [], 0.0
    trials = [(model.code_db(416), home_high)]
    while high - low > 1:
        code = (low + high) // 2
        answer = model.code_db(code) < switch_db
        trials.append((model.code_db(code), answer))
        low, high = (code, high) if answer else (low, code)
    for ci_db, high_mode in trials:
        for step in range(40):
            rows.append(f"{time:.8e} {ci_db:.8e} {1.8 if high_mode else 0.0:.8e} {1.8 if step == 30 else 0.0:.8e} 1.8")
            time += 100e-9
    path.write_text("time v(ci_db) v(mode_hi) v(strobe) v(vdda)\n" + "\n".join(rows) + "\n")
    return read_table(path, ["ci_db", "mode_hi", "strobe", "vdda"])


def test_transistor_bisection_known_answer(tmp_path):
    table = controller_trace(tmp_path / "trace.txt", -9.1, 189, 253)
    assert model.transistor_threshold(table, 189, 253) == pytest.approx(-9.1, abs=1 / 64)


def test_transistor_threshold_outside_the_bracket_fails(tmp_path):
    table = controller_trace(tmp_path / "trace.txt", -6.0, 189, 253)
    with pytest.raises(MeasureError, match="above"):
        model.transistor_threshold(table, 189, 253)


def test_transistor_mode_hi_at_home_fails(tmp_path):
    table = controller_trace(tmp_path / "trace.txt", -9.1, 189, 253, home_high=True)
    with pytest.raises(MeasureError, match="before any trial"):
        model.transistor_threshold(table, 189, 253)


def test_fit_without_the_comparator_figures_fails():
    with pytest.raises(MeasureError):
        model.fit({"scale": [1e6, 2e6]}, {"scale": [1e6, 2e6]}, {"scale": [1e6, 2e6]}, {}, {}, {})


def test_gain_step_known_ratio_at_its_own_frequency():
    frequency = np.array([1e6, 5e6, 20e6, 50e6])
    low = np.array([30, 28, 20, 10], dtype=complex)
    high = np.array([135, 126, 60, 45], dtype=complex)
    assert model.gain_step(frequency, low, high, 5e6, "Amp_S") == pytest.approx(4.5)
    assert model.gain_step(frequency, low, high, 20e6, "Amp_I") == pytest.approx(3.0)


def test_gain_step_that_falls_or_is_garbled_fails():
    frequency = np.array([1e6, 5e6, 20e6])
    low = np.array([30, 28, 20], dtype=complex)
    with pytest.raises(MeasureError, match="does not rise"):
        model.gain_step(frequency, np.array([135, 126, 60], dtype=complex), low, 5e6, "Amp_S")
    with pytest.raises(MeasureError):
        model.gain_step(frequency, low, np.array([135, np.nan, 60], dtype=complex), 5e6, "Amp_S")
