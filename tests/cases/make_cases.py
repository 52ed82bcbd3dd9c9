#!/usr/bin/env python3
# ============================================================================
# make_cases.py  writes the measurement test waveforms
# ============================================================================
"""Writes the wrdata-style tables in this folder. Run from anywhere; output lands beside it."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.8


def write(name, header, rows):
    lines = [" ".join(f"{word:<16}" for word in header)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    (HERE / name).write_text(f"{chr(10).join(lines)}\n")


def step_table(name, mode_of_time, sat_i_of_time=lambda time: 0.0, steps=((30e-6, -15.0), (55e-6, -3.0))):
    rows, time = [], 0.0
    while time <= 80e-6 + 1e-12:
        ci_db = -3.0
        for when, level in steps:
            if time >= when:
                ci_db = level
        vdda = min(VDD, VDD * time / 1e-6)
        rows.append((time, ci_db, VDD * mode_of_time(time), 0.0, VDD * sat_i_of_time(time), vdda))
        time += 50e-9
    write(name, ["time", "v(ci_db)", "v(mode_hi)", "v(sat_s)", "v(sat_i)", "v(vdda)"], rows)


def window(low, high):
    return lambda time: 1.0 if low <= time < high else 0.0


def threshold_table(name, falling, switch_db, swapped=False):
    """A trace of the bisection controller on an ideal channel that switches at switch_db."""
    rows, time, low, high = [], 0.0, -15.0, -3.0
    home = -15.0 if falling else -3.0

    def mode(ci_db):
        return (ci_db > switch_db) if swapped else (ci_db < switch_db)

    trials = [home]
    while high - low > 0.25:
        middle = 0.5 * (low + high)
        trials.append(middle)
        if mode(middle):
            low = middle
        else:
            high = middle
    for ci_db in trials:
        for step in range(40):
            strobe = VDD if step == 30 else 0.0
            rows.append((time, ci_db, VDD if mode(ci_db) else 0.0, strobe, VDD))
            time += 100e-9
    write(name, ["time", "v(ci_db)", "v(mode_hi)", "v(strobe)", "v(vdda)"], rows)


def sensitivity_table(name, passes_above_db, drop_last=False):
    """A trace of the carrier bisection on an ideal channel that decides right above a level."""
    rows, time, low, high = [], 0.0, -10.0, 14.0
    while high - low > 0.25:
        level = 0.5 * (low + high)
        passed = level > passes_above_db
        for ci_db, mode in ((-15.0, passed), (-3.0, not passed)):
            for step in range(40):
                strobe = VDD if step == 30 else 0.0
                rows.append((time, level, ci_db, VDD if mode else 0.0, strobe, VDD))
                time += 100e-9
        if passed:
            high = level
        else:
            low = level
    if drop_last:
        rows = rows[:-40]
    write(name, ["time", "v(level_db)", "v(ci_db)", "v(mode_hi)", "v(strobe)", "v(vdda)"], rows)


def saturation_table(name, sat_s, sat_i, mode, carrier_step=True):
    rows, time = [], 0.0
    while time <= 50e-6 + 1e-12:
        carrier = 0.04 if carrier_step and time >= 30e-6 else 0.02
        rows.append((time, carrier, VDD * mode(time), VDD * sat_s(time), VDD * sat_i(time), 0.0, VDD))
        time += 50e-9
    write(name, ["time", "v(carrier)", "v(mode_hi)", "v(sat_s)", "v(sat_i)", "v(cmp)", "v(vdda)"], rows)


def idle_table(name, mode, stretch_us=(40, 30, 30, 30), hys=lambda time: 1.0):
    rows, time, start = [], 0.0, 0.0
    bounds = []
    for number, length in enumerate(stretch_us, start=1):
        bounds.append((number, start, start + length * 1e-6))
        start += length * 1e-6
    while time <= start + 1e-12:
        number = next((each for each, low, high in bounds if low <= time < high), bounds[-1][0])
        rows.append((time, float(number), VDD * mode(time), VDD * hys(time), VDD * float(number == 4), 0.0, 0.0, VDD))
        time += 50e-9
    write(name, ["time", "v(stretch)", "v(mode_hi)", "v(hys)", "v(sat_s)", "v(sat_i)", "v(cmp)", "v(vdda)"], rows)


def main():
    # MODE_HI: reset until 15 us, high 4 us after the step to -15 dB, low 7 us after the step back
    step_table("step_good.txt", lambda t: 1.0 if t < 15e-6 or 34e-6 <= t < 62e-6 else 0.0)
    # the same with the slower step first
    step_table("step_slow_rise.txt", lambda t: 1.0 if t < 15e-6 or 42e-6 <= t < 58e-6 else 0.0)
    # two extra MODE_HI pulses in the first -3 dB segment after reset
    step_table("step_chatter.txt", lambda t: 1.0 if t < 15e-6 or 20e-6 <= t < 20.3e-6 or 34e-6 <= t < 62e-6 else 0.0)
    # the paths swapped: high at -3 dB, low at -15 dB
    step_table("step_swapped.txt", lambda t: 0.0 if 34e-6 <= t < 62e-6 else 1.0)
    # MODE_HI never rises: a dead detector
    step_table("step_dead.txt", lambda t: 1.0 if t < 15e-6 else 0.0)
    # MODE_HI with a saturation flag during the -15 dB segment
    step_table("step_sat.txt", lambda t: 1.0 if t < 15e-6 or 34e-6 <= t < 62e-6 else 0.0, window(33e-6, 50e-6))
    (HERE / "step_garbled.txt").write_text((HERE / "step_good.txt").read_text().replace("e-06", "e-O6", 3))
    write("step_flat.txt", ["time", "v(ci_db)", "v(mode_hi)", "v(sat_s)", "v(sat_i)", "v(vdda)"],
          [(t * 1e-6, -3.0, 0.0, 0.0, 0.0, VDD) for t in range(10)])

    threshold_table("threshold_rise.txt", falling=False, switch_db=-9.3)
    threshold_table("threshold_fall.txt", falling=True, switch_db=-7.8)
    threshold_table("threshold_swapped.txt", falling=False, switch_db=-9.3, swapped=True)

    sensitivity_table("sensitivity_good.txt", passes_above_db=6.4)
    sensitivity_table("sensitivity_cut.txt", passes_above_db=6.4, drop_last=True)

    # flags low at 20 mV; high from 31 us and 32 us at 40 mV, MODE_HI from 31.5 us
    saturation_table("saturation_good.txt", lambda t: float(t >= 31e-6), lambda t: float(t >= 32e-6),
                     lambda t: float(t < 15e-6 or t >= 31.5e-6))
    # the saturation detector never fires
    saturation_table("saturation_dead.txt", lambda t: 0.0, lambda t: 0.0, lambda t: float(t < 15e-6))
    # SAT_I set at 20 mV too
    saturation_table("saturation_early.txt", lambda t: float(t >= 31e-6), lambda t: float(t >= 10e-6),
                     lambda t: float(t < 15e-6 or t >= 31.5e-6))
    saturation_table("saturation_flat.txt", lambda t: 0.0, lambda t: 0.0, lambda t: 0.0, carrier_step=False)

    # MODE_HI high throughout
    idle_table("idle_good.txt", lambda t: 1.0)
    # one low pulse in stretch 2 (two edges), and one in stretch 1 before its first 10 us
    idle_table("idle_edge.txt", lambda t: 0.0 if 5e-6 <= t < 6e-6 or 60e-6 <= t < 60.5e-6 else 1.0)
    # MODE_HI falls early in stretch 3 and stays low with no edge in the judged part
    idle_table("idle_low.txt", lambda t: 0.0 if 75e-6 <= t < 100e-6 else 1.0)
    # the same as a run that oscillates in stretch 1: an edge every 1.2 us
    idle_table("idle_chatter.txt", lambda t: float(t < 15e-6 or t >= 40e-6 or int(t / 1.2e-6) % 2 == 0))
    # MODE_HI held high while HYS toggles every 2 us in stretch 3, and once in stretch 1
    # before its first 10 us
    idle_table("idle_hys.txt", lambda t: 1.0,
               hys=lambda t: float(not (3e-6 <= t < 4e-6 or (80e-6 <= t < 100e-6 and int(t / 2e-6) % 2))))
    # HYS falls once in stretch 2 and stays low
    idle_table("idle_hys_step.txt", lambda t: 1.0, hys=lambda t: float(t < 55e-6))
    # stretch 4 cut to 20 us
    idle_table("idle_short.txt", lambda t: 1.0, stretch_us=(40, 30, 30, 20))
    (HERE / "idle_garbled.txt").write_text((HERE / "idle_good.txt").read_text().replace("e-05", "e+0S", 2))

    # AC sweep: flat filter at -0.5 dB, falling 40 dB/decade above 6 MHz; Amp_S adds 28 dB
    rows = []
    for point in range(61):
        frequency = 1e5 * 10 ** (point / 20)
        roll = -40 * math.log10(frequency / 6e6) if frequency > 6e6 else 0.0
        rows.append((frequency, -0.5 + roll, 27.5 + roll))
    write("rejection_ladder.txt", ["frequency", "lpf_db", "path_db"], rows)


if __name__ == "__main__":
    main()
