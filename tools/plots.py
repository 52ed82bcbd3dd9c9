#!/usr/bin/env python3
# ============================================================================
# plots.py  datasheet plots from the committed tables
# ============================================================================
"""Draw doc/filter_response.png, doc/threshold.png and doc/step_levels.png (needs matplotlib)."""

import csv
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.4, 3.6)


def rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    return list(csv.DictReader(io.StringIO("\n".join(lines))))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(Path("doc") / name, dpi=90)
    plt.close(figure)


# ---- filter response ----------------------------------------------------------------------

def filter_response():
    data = rows("doc/data/filter_response.csv")
    frequency = [float(row["frequency_hz"]) / 1e6 for row in data]
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        axis.semilogx(frequency, [float(row[f"lpf_{corner}_db"]) for row in data], "C0" + style,
                      label=f"filter, {corner}")
        axis.semilogx(frequency, [float(row[f"path_{corner}_db"]) for row in data], "C1" + style,
                      label=f"filter and Amp_S, {corner}")
    for marker in (5, 20):
        axis.axvline(marker, color="grey", linewidth=0.6)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_ylim(-60, 40)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "filter_response.png")


# ---- threshold over corners and mismatch --------------------------------------------------------

def threshold():
    text = Path("doc/corners.md").read_text().splitlines()
    header = next(line for line in text if line.startswith("| Figure | tt |"))
    rise = next(line for line in text if line.startswith("| rise_db |"))
    names = [cell.strip() for cell in header.strip("|").split("|")][1:]
    values = [float(cell) for cell in rise.strip("|").split("|")[1:]]
    mismatch = Path("doc/mismatch.md").read_text()
    match = re.search(r"^\| threshold at tt \| rise_db \| [^|]+\| ([-\d.]+) \| ([\d.]+) \|", mismatch, re.M)
    if not match:
        raise SystemExit("plots: doc/mismatch.md has no rise_db line of the threshold at tt")
    mean, sigma = float(match[1]), float(match[2])

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(range(len(names)), values, "o", color="C0", label="corners and crossings (nominal)")
    axis.errorbar([len(names)], [mean], yerr=[3 * sigma], fmt="s", color="C1", capsize=4,
                  label="10 mismatch samples at tt, mean and 3 sigma")
    for limit in (-11, -7):
        axis.axhline(limit, color="C3", linewidth=0.8)
    axis.set_xticks(range(len(names) + 1), names + ["tt, mismatch"], rotation=30, fontsize=7)
    axis.set_ylabel("Threshold, C-I (dB)")
    axis.set_ylim(-12, -6)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "threshold.png")


# ---- held levels ----------------------------------------------------------------------------------

def step_levels():
    data = rows("doc/data/step_levels.csv")
    time = [float(row["time_us"]) for row in data]
    figure, (levels, mode) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    levels.plot(time, [float(row["hold_s_v"]) for row in data], label="HOLD_S")
    levels.plot(time, [float(row["hold_i_v"]) for row in data], label="HOLD_I")
    levels.set_ylabel("Held level (V)")
    levels.grid(True, linewidth=0.3)
    levels.legend(fontsize=7)
    mode.step(time, [int(row["mode_hi"]) for row in data], where="post", color="C2", label="MODE_HI")
    ci = mode.twinx()
    ci.step(time, [float(row["ci_db"]) for row in data], where="post", color="grey", linewidth=0.8)
    ci.set_ylabel("C-I (dB)", fontsize=7)
    mode.set_ylabel("MODE_HI")
    mode.set_xlabel("Time (us)")
    save(figure, "step_levels.png")


def main():
    for draw in (filter_response, threshold, step_levels):
        draw()
    return 0


if __name__ == "__main__":
    sys.exit(main())
