# ============================================================================
# model_fit.py  fitting the channel model to block runs
# ============================================================================
"""Parameters of model/alarmsense.va from the block runs of the model bench.

The filter is fitted with poles and zeros to its small-signal response. Each amplifier is a
degenerated tanh stage and one pole: the pole and the small-signal gain come from the response
at 5 and 20 MHz, the limit and the degeneration from its output in amplitude steps. Each
detector follows the exponential law of a weak-inversion follower charging the hold capacitor
against a constant bleed, fitted to the held levels of the same steps.
"""

import math

import numpy as np

from measure.waves import MeasureError

CARRIER_HZ = 5e6
INTERFERER_HZ = 20e6
FILTER_BAND_HZ = (1.4e6, 40e6)
FILTER_SCALE = 2 * math.pi * 1e7


# ---- general ---------------------------------------------------------------------

def finite(name, value):
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} is not finite")
    return value


def least_squares(residual, start, iterations=60):
    """Levenberg-Marquardt on residual(x) with a numerical Jacobian; returns x and the residual."""
    x = np.asarray(start, dtype=float)
    error = residual(x)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(1.0, abs(x[index]))
            moved = x.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        for _ in range(20):
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = x + change
            trial_error = residual(trial)
            if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
                x, error, improved = trial, trial_error, True
                damping = max(damping / 4, 1e-9)
                break
            damping *= 8
        if not improved or np.max(np.abs(change)) < 1e-9:
            break
    return x, error


def periodic_lowpass(values, period, tau):
    """Steady periodic response of a first-order low-pass to one period of samples."""
    spectrum = np.fft.rfft(values)
    frequency = np.fft.rfftfreq(values.size, period / values.size)
    return np.fft.irfft(spectrum / (1 + 2j * math.pi * frequency * tau), values.size)


def uniform(scale, values, start, stop, count=2000):
    """values resampled at count points over [start, stop)."""
    times = start + (stop - start) * np.arange(count) / count
    if scale[0] > start or scale[-1] < stop:
        raise MeasureError(f"the data do not cover {start:g} to {stop:g} s")
    return np.interp(times, scale, values)


# ---- filter ------------------------------------------------------------------------

def fit_filter(frequency, response):
    """Three poles and two zeros fitted to the response in the band; returns the parameters.

    The fit is Levy's linearised least squares, reweighted by the last denominator
    (Sanathanan and Koerner), on s normalised to 10 MHz.
    """
    frequency, response = np.asarray(frequency), np.asarray(response)
    band = (frequency >= FILTER_BAND_HZ[0]) & (frequency <= FILTER_BAND_HZ[1])
    if band.sum() < 8:
        raise MeasureError("fewer than 8 points of the filter's response in its band")
    s = 2j * math.pi * frequency[band] / FILTER_SCALE
    h = finite("the filter's response", response[band])
    weight = np.ones(s.size)
    for _ in range(12):
        columns = np.stack([s ** 2, s, np.ones_like(s), -h * s ** 2, -h * s, -h], axis=1) * weight[:, None]
        target = h * s ** 3 * weight
        matrix = np.concatenate([columns.real, columns.imag])
        vector = np.concatenate([target.real, target.imag])
        b2, b1, b0, a2, a1, a0 = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = 1 / np.abs(s ** 3 + a2 * s ** 2 + a1 * s + a0)

    roots = np.roots([1, a2, a1, a0])
    real = [root for root in roots if abs(root.imag) < 1e-9 * abs(root)]
    pair = [root for root in roots if root.imag > 1e-9 * abs(root)]
    if len(real) != 1 or len(pair) != 1 or real[0].real >= 0 or pair[0].real >= 0 or b2 == 0 or b0 / b2 <= 0:
        raise MeasureError("the filter's fit is not one real pole, a stable pole pair and a zero pair")
    natural = abs(pair[0])
    zero = math.sqrt(b0 / b2)
    start = [math.log(abs(b0 / a0)), math.log(-real[0].real), math.log(natural),
             math.log(natural / (-2 * pair[0].real)), math.log(zero), b1 / b2 / zero]

    # The linear fit weights the stopband little, so it is refined on the log of the response.
    measured = np.log(h)

    def residual(x):
        difference = np.log(filter_response(named(x), frequency[band])) - measured
        difference = difference.imag.copy(), difference.real
        return np.concatenate([np.angle(np.exp(1j * difference[0])), difference[1]])

    x, _ = least_squares(residual, start)
    fitted = named(x)

    # The carrier's gain sets the threshold directly, so the fit is made to pass through it.
    fitted["lpf_gain"] *= magnitude_at(frequency, response, CARRIER_HZ) / abs(filter_response(fitted, [CARRIER_HZ])[0])
    return fitted


def named(x):
    """Filter parameters from the fit's variables, in Hz and on s normalised to 10 MHz."""
    to_hz = FILTER_SCALE / (2 * math.pi)
    return {"lpf_gain": math.exp(x[0]), "lpf_pole": math.exp(x[1]) * to_hz, "lpf_f0": math.exp(x[2]) * to_hz,
            "lpf_q": math.exp(x[3]), "lpf_fz": math.exp(x[4]) * to_hz, "lpf_qz": 1 / x[5] if x[5] != 0 else 1e9}


def filter_response(parameters, frequency):
    """Response of the fitted filter, as model/alarmsense.va computes it."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    pole = 2 * math.pi * parameters["lpf_pole"]
    natural = 2 * math.pi * parameters["lpf_f0"]
    zero = 2 * math.pi * parameters["lpf_fz"]
    numerator = (s ** 2 + s * zero / parameters["lpf_qz"] + zero ** 2) / zero ** 2
    denominator = (s ** 2 + s * natural / parameters["lpf_q"] + natural ** 2) / natural ** 2
    return parameters["lpf_gain"] / (1 + s / pole) * numerator / denominator


# ---- amplifiers --------------------------------------------------------------------

def magnitude_at(frequency, response, point):
    """|response| at point, interpolated in dB over log frequency."""
    frequency = np.asarray(frequency)
    if point < frequency[0] or point > frequency[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the response")
    decibels = 20 * np.log10(finite("a response", np.abs(response)))
    return 10 ** (np.interp(math.log10(point), np.log10(frequency), decibels) / 20)


def single_pole(low, high, low_hz=CARRIER_HZ, high_hz=INTERFERER_HZ):
    """Gain and pole of G / (1 + j f / fp) that pass through |H| = low at low_hz and high at high_hz."""
    if not (low > 0 and high > 0):
        raise MeasureError("an amplifier's gain is not positive")
    if high >= low:
        raise MeasureError("an amplifier's gain does not fall from 5 to 20 MHz")
    pole = math.sqrt((high ** 2 * high_hz ** 2 - low ** 2 * low_hz ** 2) / (low ** 2 - high ** 2))
    return low * math.sqrt(1 + (low_hz / pole) ** 2), pole


def degenerated(inputs, limit, slope, feedback):
    """y = limit tanh((x - feedback y) / slope), solved for y by bisection."""
    inputs = np.asarray(inputs, dtype=float)
    low, high = -limit * np.ones_like(inputs), limit * np.ones_like(inputs)
    for _ in range(60):
        middle = 0.5 * (low + high)
        above = middle - limit * np.tanh((inputs - feedback * middle) / slope) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def stage(gain, limit, degeneration):
    """slope and feedback of a stage from its small-signal gain, limit and degeneration."""
    slope = limit / (gain * (1 + degeneration))
    return slope, degeneration / (gain * (1 + degeneration))


def amplitude_out(waves, period, gain, pole, limit, degeneration):
    """Peak output of the stage and its pole for each input wave (one period of samples each)."""
    slope, feedback = stage(gain, limit, degeneration)
    found = []
    for wave in waves:
        out = periodic_lowpass(degenerated(wave, limit, slope, feedback), period, 1 / (2 * math.pi * pole))
        found.append(0.5 * (out.max() - out.min()))
    return np.array(found)


def fit_stage(waves, period, measured, gain, pole):
    """Limit and degeneration that best give the measured peak outputs."""
    measured = finite("an amplifier's output", np.asarray(measured, dtype=float))
    if len(waves) != measured.size or measured.size < 3 or np.any(measured <= 0):
        raise MeasureError("an amplifier fit needs at least three positive output amplitudes")

    def residual(x):
        return np.log(amplitude_out(waves, period, gain, pole, math.exp(x[0]), math.exp(x[1])) / measured)

    x, error = least_squares(residual, [math.log(1.2 * measured.max()), math.log(2.0)])
    return {"limit": math.exp(x[0]), "degeneration": math.exp(x[1]), "error_db": 20 / math.log(10) * np.max(np.abs(error))}


# ---- detectors ---------------------------------------------------------------------

def held_level(waves, period, rest, follower, slope, droop):
    """Mean hold level for each differential input wave, sides at +-wave/2.

    With w = exp((hold - rest) / slope) the detector's equation is linear,
    slope / droop * dw/dt = g(t) - w, with g the mean of the two followers' exponentials.
    """
    found = []
    for wave in waves:
        charge = 0.5 * (np.exp(follower * wave / (2 * slope)) + np.exp(-follower * wave / (2 * slope)))
        level = periodic_lowpass(charge, period, slope / droop)
        if np.any(level <= 0):
            raise MeasureError("the detector's exponential fell to zero")
        found.append(rest + slope * np.mean(np.log(level)))
    return np.array(found)


def fit_detector(groups, rest, droop):
    """Follower gain and slope voltage from [(waves, period, levels)], rest level and droop fixed."""
    for _, _, levels in groups:
        finite("a held level", np.asarray(levels))

    def residual(x):
        return np.concatenate([held_level(waves, period, rest, math.exp(x[0]), math.exp(x[1]), droop) - levels
                               for waves, period, levels in groups])

    x, error = least_squares(residual, [math.log(0.8), math.log(0.03)])
    return {"follower": math.exp(x[0]), "slope": math.exp(x[1]), "error_v": float(np.max(np.abs(error)))}
