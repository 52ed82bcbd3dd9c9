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


HEADER = "carrier_mv,ci_db,gain,mode_hi,kept"


def read(path):
    rows = []
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != HEADER:
        raise ValueError(f"{path}: no header {HEADER}")
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 5 or any(field not in ("0", "1") for field in fields[2:]):
            raise ValueError(f"{path}: row {number} is not carrier_mv,ci_db,0|1,0|1,0|1")
        rows.append((float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4])))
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

    # points where the logic leaves that gain are drawn hollow
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.8), dpi=110, sharey=True)
    for gain, axes in zip((0, 1), panels):
        for level, colour, label in ((1, "tab:red", "MODE_HI"), (0, "tab:blue", "MODE_LO")):
            for kept, fill in ((1, colour), (0, "none")):
                points = [row for row in rows if row[2] == gain and row[3] == level and row[4] == kept]
                axes.scatter([row[1] for row in points], [row[0] for row in points], s=14, marker="s",
                             facecolors=fill, edgecolors=colour, linewidths=0.6,
                             label=label if kept else f"{label}, gain left")
        axes.set_yscale("log")
        axes.set_xlabel("C-I (dB)")
        axes.axvline(-9, color="grey", linewidth=0.8, linestyle="--")
        axes.set_title(f"GAIN {'high' if gain else 'low'}", fontsize=9)
    panels[0].set_ylabel("carrier (mV peak)")
    handles, labels = panels[1].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=4, fontsize=7)
    figure.suptitle("alarmsense model: MODE_HI from MODE_LO", fontsize=9)
    figure.tight_layout(rect=(0, 0.08, 1, 0.96))
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
