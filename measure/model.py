# ============================================================================
# model.py  model fit and threshold bisections
# ============================================================================
"""The model bench: block runs of the channel as instantiated, the fit of model/alarmsense.va,
the rising threshold bisected on the model, then on the transistors within 1 dB of it.

Both bisections step C-I in the controller's codes (ci_db = -16 + code / 32) and stop at one
code, 1/32 dB. The figures are the midpoints of the last brackets.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_fit, ngspice, search, threshold
from measure.waves import MeasureError, read_table

CODE_STEP_DB = 1 / 32
HOME_CODE = 416
LOW_CODE = 32
MODEL_WIDTH = 1
TRANSISTOR_SPAN = 64
CARRIER_V = 0.02

STEP_ENDS_US = [20, 24, 28, 32, 36, 40, 44, 48, 52]
REST_US = (15, 16)
DROOP_US = (52.3, 52.8)
WINDOW_US = 1
STEP_COLUMNS = ["level", "xch.fop", "xch.fon", "xch.asp", "xch.asn", "xch.aip", "xch.ain",
                "xch.hold_s", "xch.hold_i", "xch.xsat.vsat", "xch.xsat.vmin"]
AC_COLUMNS = ["filter_re", "filter_im", "amp_s_re", "amp_s_im", "amp_i_re", "amp_i_im"]
TONES = {"model_carrier": (model_fit.CARRIER_HZ, 0.1), "model_interferer": (model_fit.INTERFERER_HZ, 0.2)}


def code_db(code):
    return -16 + code / 32


# ---- bisection in codes -------------------------------------------------------------

def bisect_codes(decide, low, high, width):
    """Rising threshold by the controller's rule: decide(code) is True for MODE_HI, which
    puts the threshold above the trial. Returns the last bracket and the trials."""
    trials = []
    while high - low > width:
        code = (low + high) // 2
        answer = decide(code)
        trials.append((code, answer))
        if answer:
            low = code
        else:
            high = code
    return low, high, trials


def inside(low, high, start_low, start_high):
    """The bracket's midpoint in dB, or an error if it closed on an end of its start."""
    if low == start_low:
        raise MeasureError(f"every trial gave MODE_LO: the threshold lies below {code_db(start_low):.3f} dB")
    if high == start_high:
        raise MeasureError(f"every trial gave MODE_HI: the threshold lies above {code_db(start_high):.3f} dB")
    return code_db(0.5 * (low + high))


# ---- fit ----------------------------------------------------------------------------

def windows(table, columns, ends_us, length_us=WINDOW_US):
    """For each end, each named column resampled over the window before it."""
    scale = np.asarray(table["scale"])
    return [{name: model_fit.uniform(scale, np.asarray(table[name]), (end - length_us) * 1e-6, end * 1e-6)
             for name in columns} for end in ends_us]


def droop(table, name):
    """Falling slope (V/s) of a hold node after the tone is removed."""
    scale = np.asarray(table["scale"])
    kept = (scale > DROOP_US[0] * 1e-6) & (scale < DROOP_US[1] * 1e-6)
    if kept.sum() < 10:
        raise MeasureError("too few points after the tone is removed")
    slope = -np.polyfit(scale[kept], np.asarray(table[name])[kept], 1)[0]
    if slope <= 0:
        raise MeasureError(f"{name} does not droop after the tone is removed")
    return float(slope)


def gain_step(frequency, low, high, hertz, name):
    """Ratio of an amplifier's gain with GAIN high to its gain with GAIN low, at one frequency."""
    step = model_fit.magnitude_at(frequency, high, hertz) / model_fit.magnitude_at(frequency, low, hertz)
    if not math.isfinite(step) or step <= 1:
        raise MeasureError(f"{name}'s gain does not rise with GAIN high (ratio {step:.3g})")
    return float(step)


def fit(ac, ac_hys, ac_gain, carrier, interferer, comparator):
    """Model parameters from the tables of the block runs and the offset run's figures."""
    for name in ("decision_mv", "window_mv"):
        if name not in comparator:
            raise MeasureError(f"the offset run printed no {name}")
    if comparator["window_mv"] <= 0:
        raise MeasureError("the comparator's window is not positive")

    frequency = np.asarray(ac["scale"])
    response = {name: np.asarray(ac[f"{name}_re"]) + 1j * np.asarray(ac[f"{name}_im"]) for name in ("filter", "amp_s", "amp_i")}
    hys = np.asarray(ac_hys["amp_i_re"]) + 1j * np.asarray(ac_hys["amp_i_im"])
    high = {name: np.asarray(ac_gain[f"{name}_re"]) + 1j * np.asarray(ac_gain[f"{name}_im"]) for name in ("amp_s", "amp_i")}
    for table in (ac_hys, ac_gain):
        if not np.allclose(np.asarray(table["scale"]), frequency):
            raise MeasureError("the .ac runs have different frequencies")

    parameters = model_fit.fit_filter(frequency, response["filter"])

    # ---- amplifiers: gain and pole from 5 and 20 MHz ----
    def gains(values):
        return model_fit.single_pole(model_fit.magnitude_at(frequency, values, model_fit.CARRIER_HZ),
                                     model_fit.magnitude_at(frequency, values, model_fit.INTERFERER_HZ))

    amps_gain, amps_pole = gains(response["amp_s"])
    ampi_gain, ampi_pole = gains(response["amp_i"])
    ampi_hys_20 = model_fit.magnitude_at(frequency, hys, model_fit.INTERFERER_HZ)
    ampi_gain_hys = ampi_hys_20 * math.sqrt(1 + (model_fit.INTERFERER_HZ / ampi_pole) ** 2)

    # each gain step at its own path's tone
    amps_gain_step = gain_step(frequency, response["amp_s"], high["amp_s"], model_fit.CARRIER_HZ, "Amp_S")
    ampi_gain_step = gain_step(frequency, response["amp_i"], high["amp_i"], model_fit.INTERFERER_HZ, "Amp_I")

    columns = STEP_COLUMNS[1:] + ["level"]
    steps_s = windows(carrier, columns, STEP_ENDS_US)
    steps_i = windows(interferer, columns, STEP_ENDS_US)
    period = WINDOW_US * 1e-6

    # Amp_S from the filter's output, Amp_I from the source's open-circuit voltage
    filter_out = [step["xch.fop"] - step["xch.fon"] for step in steps_s]
    amps_out = [step["xch.asp"] - step["xch.asn"] for step in steps_s]
    times = np.arange(filter_out[0].size) / filter_out[0].size * period
    full = TONES["model_interferer"][1]
    source_i = [full * np.mean(step["level"]) * np.sin(2 * math.pi * model_fit.INTERFERER_HZ * ((end - WINDOW_US) * 1e-6 + times))
                for step, end in zip(steps_i, STEP_ENDS_US)]
    ampi_out = [step["xch.aip"] - step["xch.ain"] for step in steps_i]

    def peak(waves):
        return [0.5 * (wave.max() - wave.min()) for wave in waves]

    amps = model_fit.fit_stage(filter_out, period, peak(amps_out), amps_gain, amps_pole)
    ampi = model_fit.fit_stage(source_i, period, peak(ampi_out), ampi_gain, ampi_pole)

    # ---- detectors ----
    rest = windows(carrier, ["xch.hold_s", "xch.hold_i", "xch.xsat.vsat", "xch.xsat.vmin"], [REST_US[1]],
                   REST_US[1] - REST_US[0])[0]
    pds_rest, pdi_rest = float(np.mean(rest["xch.hold_s"])), float(np.mean(rest["xch.hold_i"]))
    pds_droop, pdi_droop = droop(carrier, "xch.hold_s"), droop(interferer, "xch.hold_i")
    pds = model_fit.fit_detector([(amps_out, period, np.array([np.mean(step["xch.hold_s"]) for step in steps_s]))],
                                 pds_rest, pds_droop)
    pdi = model_fit.fit_detector([(ampi_out, period, np.array([np.mean(step["xch.hold_i"]) for step in steps_i])),
                                  ([step["xch.aip"] - step["xch.ain"] for step in steps_s], period,
                                   np.array([np.mean(step["xch.hold_i"]) for step in steps_s]))],
                                 pdi_rest, pdi_droop)

    parameters.update({
        "amps_gain": amps_gain, "amps_pole": amps_pole, "amps_limit": amps["limit"], "amps_degen": amps["degeneration"],
        "ampi_gain": ampi_gain, "ampi_gain_hys": ampi_gain_hys, "ampi_pole": ampi_pole,
        "ampi_limit": ampi["limit"], "ampi_degen": ampi["degeneration"],
        "amps_gain_step": amps_gain_step, "ampi_gain_step": ampi_gain_step,
        "pds_rest": pds_rest, "pds_follower": pds["follower"], "pds_slope": pds["slope"], "pds_droop": pds_droop,
        "pdi_rest": pdi_rest, "pdi_follower": pdi["follower"], "pdi_slope": pdi["slope"], "pdi_droop": pdi_droop,
        "cmp_offset": 1e-3 * comparator["decision_mv"], "cmp_window": 1e-3 * comparator["window_mv"],
        "vsat": float(np.mean(rest["xch.xsat.vsat"])), "vmin": float(np.mean(rest["xch.xsat.vmin"])),
    })
    errors = {"amps_error_db": amps["error_db"], "ampi_error_db": ampi["error_db"],
              "pds_error_mv": 1e3 * pds["error_v"], "pdi_error_mv": 1e3 * pdi["error_v"]}
    return {name: float(value) for name, value in parameters.items()}, errors


def card(parameters):
    """The .model card of the fitted parameters."""
    lines = [".model channel alarmsense_model"]
    for name, value in parameters.items():
        lines.append(f"+ {name:<14} = {value:.9g}")
    return "\n".join(lines) + "\n"


# ---- model trials ---------------------------------------------------------------------

def compile_model(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(root / "model" / "alarmsense.va"), "-o", str(folder / "alarmsense.osdi")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "alarmsense.osdi").is_file():
        raise MeasureError(f"openvaf failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    return folder / "alarmsense.osdi"


def model_trial(root, folder, parameters, carrier_v, home_db, trial_db, gain=0):
    """One rising trial on the model: MODE_HI (0 to 1) at the trial, from the home state, GAIN 0 or 1."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_card.sp").write_text(card(parameters))
    text = (root / "bench" / "model_trial.sp").read_text()
    text, count = re.subn(r"^\.param .*$", f".param carrier={carrier_v:.9g} home_db={home_db:.9g} trial_db={trial_db:.9g} gain={gain:d}",
                          text, count=1, flags=re.M)
    if count != 1:
        raise MeasureError("bench/model_trial.sp has no .param line")
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (folder / "run.log").read_text(errors="replace")
    if code != 0 or ngspice.FAILED.search(output):
        raise MeasureError(f"ngspice failed on the model; see {folder / 'run.log'}")
    found = ngspice.values(output)
    for name in ("trial_mode_hi", "home_mode_hi"):
        if name not in found:
            raise MeasureError(f"the model trial printed no {name}; see {folder / 'run.log'}")
    return found


def model_threshold(root, folder, parameters):
    """Rising threshold of the model, bisected from -15 and -3 dB to one code."""
    def decide(code):
        found = model_trial(root, folder, parameters, CARRIER_V, code_db(HOME_CODE), code_db(code))
        if found["home_mode_hi"] > 0.5:
            raise MeasureError(f"the model gives MODE_HI at {code_db(HOME_CODE):g} dB before any trial; "
                               "the two paths may be swapped")
        return found["trial_mode_hi"] > 0.5

    low, high, trials = bisect_codes(decide, LOW_CODE, HOME_CODE, MODEL_WIDTH)
    return inside(low, high, LOW_CODE, HOME_CODE), trials


# ---- transistor trials -----------------------------------------------------------------

def transistor_bracket(model_db):
    """Codes of a bracket of 2 dB about the model's threshold, kept inside -15 to -3 dB."""
    centre = round((model_db + 16) * 32)
    low = min(max(centre - TRANSISTOR_SPAN // 2, LOW_CODE), HOME_CODE - TRANSISTOR_SPAN)
    return low, low + TRANSISTOR_SPAN


def compile_controller(root, folder, low, high):
    """The threshold controller with the model's bracket, in lower case for d_cosim."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "threshold_model.vvp"
    sources = [root / "bench" / "search_top.sv", root / "bench" / "threshold_ctl.sv",
               root / "bench" / "sensitivity_ctl.sv", root / "rtl" / "as_logic.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "search_top", "-P", "search_top.SEARCH=0",
                           "-P", f"search_top.LOW_END={low}", "-P", f"search_top.HIGH_END={high}",
                           "-P", f"search_top.WIDTH={MODEL_WIDTH}", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {done.stderr[-400:]}")
    return target


def transistor_threshold(table, low, high):
    """Midpoint of the last bracket of the in-run trials, each checked to be its bracket's middle."""
    found = threshold.trials(table)
    if not found:
        raise MeasureError("the controller made no trial")
    (home_db, home_high), rest = found[0], found[1:]
    if abs(home_db - code_db(HOME_CODE)) > CODE_STEP_DB / 2:
        raise MeasureError(f"the first strobe is at {home_db:.3f} dB, not at {code_db(HOME_CODE):g} dB")
    if home_high:
        raise MeasureError(f"MODE_HI is high at {code_db(HOME_CODE):g} dB before any trial")
    if not rest:
        raise MeasureError("the controller made no trial after the home state")
    bracket = search.narrow(rest, code_db(low), code_db(high), MODEL_WIDTH * CODE_STEP_DB, CODE_STEP_DB / 2)
    ends = [round((value + 16) * 32) for value in bracket]
    return inside(ends[0], ends[1], low, high)


# ---- the bench ------------------------------------------------------------------------

def block_runs(root, folder, header, netlist):
    """The four block runs, at most three at once; returns their tables and the offset figures."""
    def begin(deck):
        return ngspice.start(folder / deck, f"{deck} in the model bench", header, netlist,
                             ngspice.body(root, root / "bench" / f"{deck}.sp"))

    long_runs = {deck: begin(deck) for deck in TONES}
    short = {}
    for deck in ("model_ac", "offset"):
        short[deck] = ngspice.finish(begin(deck), folder / deck)
    for deck, job in long_runs.items():
        ngspice.finish(job, folder / deck)

    tables = {deck: read_table(folder / deck / "steps.txt", STEP_COLUMNS) for deck in TONES}
    tables["ac"] = read_table(folder / "model_ac" / "model_ac.txt", AC_COLUMNS)
    tables["ac_hys"] = read_table(folder / "model_ac" / "model_ac_hys.txt", ["amp_i_re", "amp_i_im"])
    tables["ac_gain"] = read_table(folder / "model_ac" / "model_ac_gain.txt", ["amp_s_re", "amp_s_im", "amp_i_re", "amp_i_im"])
    return tables, ngspice.values(short["offset"])


def main():
    root = Path(__file__).resolve().parent.parent
    try:
        folder, header, netlist = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

        # ---- block runs and fit ----
        tables, comparator = block_runs(root, folder, header, netlist)
        parameters, errors = fit(tables["ac"], tables["ac_hys"], tables["ac_gain"], tables["model_carrier"], tables["model_interferer"],
                                 comparator)
        (folder / "fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                                     "parameters": parameters, "errors": errors}, indent=1) + "\n")

        # ---- model ----
        compile_model(root, folder / "model")
        model_db, _ = model_threshold(root, folder / "model", parameters)

        # ---- transistors within 1 dB of the model ----
        low, high = transistor_bracket(model_db)
        controller = compile_controller(root, folder / "transistors", low, high)
        text = ngspice.body(root, root / "bench" / "threshold.sp").replace(f"{root}/build/SEARCH.vvp", controller.name)
        if ".tran 1n 170u 0 2n" not in text:
            raise MeasureError("bench/threshold.sp no longer has the .tran line that the model bench lengthens")
        # Six trials of 1/32 dB each end in a restore, so the run is given 20 us more.
        text = text.replace(".tran 1n 170u 0 2n", ".tran 1n 190u 0 2n")
        job = ngspice.start(folder / "transistors", "threshold on transistors in the model bench", header, netlist, text)
        ngspice.finish(job, folder / "transistors")
        table = read_table(folder / "transistors" / "threshold.txt", threshold.COLUMNS)
        transistor_db = transistor_threshold(table, low, high)
    except (KeyError, MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    figures = {"threshold_db": model_db, "transistor_db": transistor_db, "agreement_db": abs(model_db - transistor_db),
               "lpf_gain_5m_db": 20 * math.log10(abs(model_fit.filter_response(parameters, [model_fit.CARRIER_HZ])[0])),
               "amp_s_gain": parameters["amps_gain"], "amp_i_gain": parameters["ampi_gain"],
               "amp_s_limit_v": parameters["amps_limit"], "amp_i_limit_v": parameters["ampi_limit"],
               "follower_gain": parameters["pds_follower"],
               "amp_s_gain_step_db": 20 * math.log10(parameters["amps_gain_step"]),
               "amp_i_gain_step_db": 20 * math.log10(parameters["ampi_gain_step"]), **errors}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
