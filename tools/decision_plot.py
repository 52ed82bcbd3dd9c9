#!/usr/bin/env python3
# ============================================================================
# decision_plot.py  plot of the decision map table
# ============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = []
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "carrier_mv,ci_db,mode_hi":
        raise ValueError(f"{path}: no header carrier_mv,ci_db,mode_hi")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != 3 or fields[2].strip() not in ("0", "1"):
            raise ValueError(f"{path}: row {number} is not carrier_mv,ci_db,0|1")
        rows.append((float(fields[0]), float(fields[1]), int(fields[2])))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description="plot of a decision map table")
    parser.add_argument("csv")
    parser.add_argument("png")
    arguments = parser.parse_args()
    try:
        rows = read(arguments.csv)
    except (OSError, ValueError) as error:
        print(f"decision_plot: error: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5, 3.8), dpi=110)
    for level, colour, label in ((1, "tab:red", "MODE_HI"), (0, "tab:blue", "MODE_LO")):
        kept = [row for row in rows if row[2] == level]
        axes.scatter([row[1] for row in kept], [row[0] for row in kept], s=14, c=colour, marker="s", label=label)
    axes.set_yscale("log")
    axes.set_xlabel("C-I (dB)")
    axes.set_ylabel("carrier (mV peak)")
    axes.axvline(-9, color="grey", linewidth=0.8, linestyle="--")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=2, fontsize=8)
    axes.set_title("alarmsense model: MODE_HI from MODE_LO", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
