#!/usr/bin/env python3
# ============================================================================
# plot_data.py  small data tables for the datasheet plots
# ============================================================================
"""Run the filter response and the held levels, and write doc/data/*.csv.

Usage: plot_data.py [--only filter|levels] [--no-run]

filter_response.csv is the rejection bench's .ac of the filter and Amp_S at the three corners.
step_levels.csv is the step bench at tt with HOLD_S and HOLD_I saved as well, averaged over
0.2 us bins. Each table starts with '#' lines that name its run.
"""

import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.waves import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/plot_data")
OUT = Path("doc/data")
BIN = 0.2e-6
LEVEL_NODES = "v(ci_db) v(mode_hi) v(xch.hold_s) v(xch.hold_i) v(vdda)"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def run(command):
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise MeasureError(f"{' '.join(command)} exited {done.returncode}")
    return done.stdout


# ---- filter response -----------------------------------------------------------------

def filter_response(simulate):
    folder = RUNS / "rejection"
    command = ["signoff", "sim", "signoff/alarmsense.toml", "rejection", "--corner", ",".join(CORNERS),
               "-j", "1", "--out", str(folder)]
    if simulate:
        run(command)
    tables = {corner: read_table(folder / "spec" / "rejection" / corner / "rejection.txt", ["lpf_db", "path_db"])
              for corner in CORNERS}
    scale = tables["tt"]["scale"]
    if any(table["scale"] != scale for table in tables.values()):
        raise MeasureError("the corners' frequency points differ")
    lines = [f"# {' '.join(command)}, commit {commit()}, {date.today().isoformat()}",
             "# schematic of the filter and Amp_S in the whole channel; gain from the source's open-circuit voltage",
             "frequency_hz," + ",".join(f"lpf_{corner}_db" for corner in CORNERS) + "," +
             ",".join(f"path_{corner}_db" for corner in CORNERS)]
    for index, frequency in enumerate(scale):
        values = [tables[corner]["lpf_db"][index] for corner in CORNERS] + \
                 [tables[corner]["path_db"][index] for corner in CORNERS]
        lines.append(f"{frequency:.6g}," + ",".join(f"{value:.4f}" for value in values))
    (OUT / "filter_response.csv").write_text("\n".join(lines) + "\n")


# ---- held levels ---------------------------------------------------------------------------

def levels_deck(folder):
    """The step bench with the held levels saved too."""
    text = Path("bench/step.sp").read_text()
    include = ".include channel_fixture.sp"
    if include not in text:
        raise MeasureError("bench/step.sp no longer includes channel_fixture.sp")
    text = text.replace(include, f".include {Path('bench/channel_fixture.sp').resolve()}")
    kept = []
    for line in text.splitlines():
        if line.startswith("save "):
            line = f"save {LEVEL_NODES}"
        elif line.startswith("wrdata "):
            line = f"wrdata levels.txt {LEVEL_NODES}"
        kept.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step_levels.sp").write_text("\n".join(kept) + "\n")
    (folder / "levels.toml").write_text(
        'include = "signoff/tester.toml"\n\n[[bench]]\nname    = "levels"\n'
        f'deck    = "{folder / "step_levels.sp"}"\nminutes = 30\n')


def step_levels(simulate):
    folder = RUNS / "levels"
    command = ["signoff", "sim", str(folder / "levels.toml"), "levels", "--corner", "tt", "-j", "1",
               "--out", str(folder / "run")]
    if simulate:
        levels_deck(folder)
        run(command)
    table = read_table(folder / "run" / "spec" / "levels" / "tt" / "levels.txt",
                       ["ci_db", "mode_hi", "xch.hold_s", "xch.hold_i"])
    scale = table["scale"]
    lines = [f"# make plot-data: bench/step.sp at tt with HOLD_S and HOLD_I saved (signoff sim, extracted core, "
             f"other blocks schematic), commit {commit()}, {date.today().isoformat()}",
             "# 20 mV carrier; held levels averaged over 0.2 us, C-I and MODE_HI at the end of each bin",
             "time_us,ci_db,hold_s_v,hold_i_v,mode_hi"]
    start, index = 0.0, 0
    while start < scale[-1]:
        first = index
        while index < len(scale) and scale[index] < start + BIN:
            index += 1
        if index > first:
            count = index - first
            hold_s = sum(table["xch.hold_s"][first:index]) / count
            hold_i = sum(table["xch.hold_i"][first:index]) / count
            mode = int(table["mode_hi"][index - 1] > 0.9)
            lines.append(f"{(start + BIN) * 1e6:.2f},{table['ci_db'][index - 1]:.2f},{hold_s:.5f},{hold_i:.5f},{mode}")
        start += BIN
    (OUT / "step_levels.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", choices=["filter", "levels"])
    parser.add_argument("--no-run", action="store_true", help="write the tables again from the last runs")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if args.only in (None, "filter"):
            filter_response(not args.no_run)
        if args.only in (None, "levels"):
            step_levels(not args.no_run)
    except MeasureError as error:
        print(f"plot_data: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
