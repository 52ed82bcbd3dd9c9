#!/usr/bin/env python3
# ============================================================================
# corners.py  sign-off benches over corners and crossings
# ============================================================================
"""Run every sign-off bench at the corners of a configuration and write a Markdown table.

Usage: corners.py [--jobs N] [--out FILE] [--config CONFIG] [--leave-out BENCH=REASON ...] [BENCH ...]

Each bench is run once by `signoff sim CONFIG BENCH --corner ALL --samples 0`, so rows over
mismatch give their nominal figure. The table lists every figure a bench printed at every
corner, then the row lines that signoff sim printed. A bench whose run failed is listed as
failed, and the script then exits 1 after writing the table.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

FIGURE_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<where>[^:]+): (?P<figures>\w+=\S+(?:, \w+=\S+)*)$")
ROW_LINE = re.compile(r"^row \w+, .+$")
# signoff sim shortens a long line of figures with " and N more"
SHORTENED = re.compile(r" and \d+ more$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
KEPT = 5


class RunError(Exception):
    """A bench's output that can't be read."""


def configuration(path):
    """({corner name: entry}, bench names) of a configuration and the files it includes."""
    corners, benches, seen = {}, [], set()

    def read(name):
        if name in seen:
            raise RunError(f"{name} includes itself")
        seen.add(name)
        try:
            data = tomllib.loads(Path(name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{name}: {error}") from error
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            read(included)
        corners.update((corner["name"], corner) for corner in data.get("corner", []))
        benches.extend(bench["name"] for bench in data.get("bench", []))

    read(path)
    return corners, list(dict.fromkeys(benches))


def parse(bench, text):
    """({(corner, point): {figure: value}}, [row lines]) from the output of one bench."""
    figures, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        if ROW_LINE.match(line):
            rows.append(line)
            continue
        match = FIGURE_LINE.match(SHORTENED.sub("", line))
        if not match or match["bench"] != bench:
            continue
        where = match["where"].split()
        found = {}
        for pair in match["figures"].split(", "):
            name, value = pair.split("=", 1)
            if not NUMBER.match(value):
                raise RunError(f"{bench}: figure {name} is not a number in: {line}")
            found[name] = float(value)
        figures[(where[0], " ".join(where[1:]))] = found
    if not figures:
        raise RunError(f"{bench}: the run printed no figure")
    return figures, rows


def run(config, bench, corners, jobs, folder, again=False):
    if again:
        try:
            return parse(bench, (folder / f"{bench}.log").read_text())
        except OSError as error:
            raise RunError(f"{bench}: {error}") from error
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(folder / bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"{bench}: signoff sim exited {done.returncode}; see {folder / bench}.log")
    return parse(bench, done.stdout)


def table(bench, figures, corners):
    points = list(dict.fromkeys(point for _, point in figures))
    lines = []
    for point in points:
        names = list(dict.fromkeys(name for (corner, at), found in figures.items() if at == point for name in found))
        title = f"{bench} at {point}" if point else bench
        lines += [f"The figures of {title} are below.", "",
                  "| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in names:
            cells = []
            for corner in corners:
                value = figures.get((corner, point), {}).get(name)
                cells.append("" if value is None else f"{value:.{KEPT}g}")
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    name = done.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def stamp(folder, out, again):
    """'DATE from commit HASH' of the runs: a new one's, or with again the last one's."""
    record = folder / "run.txt"
    if not again:
        made = f"{date.today()} from commit {commit()}"
        record.write_text(made + "\n")
        return made
    if not record.is_file():
        raise RunError(f"{record} is missing, so there is no run to read again; run make corners first")
    return record.read_text().strip() + ", read again from its logs"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="doc/corners.md")
    parser.add_argument("--folder", default="build/corners")
    parser.add_argument("--no-run", action="store_true", help="read the logs of the last run again")
    parser.add_argument("--leave-out", action="append", default=[], metavar="BENCH=REASON")
    parser.add_argument("benches", nargs="*")
    options = parser.parse_args(argv)
    try:
        entries, benches = configuration(options.config)
    except RunError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    left = dict(item.split("=", 1) for item in options.leave_out if "=" in item)
    if len(left) != len(options.leave_out):
        print("corners: --leave-out takes BENCH=REASON", file=sys.stderr)
        return 2
    unknown = [bench for bench in [*options.benches, *left] if bench not in benches]
    if unknown:
        print(f"corners: no bench {' '.join(unknown)} in {options.config}", file=sys.stderr)
        return 2
    corners = list(entries)
    folder = Path(options.folder)
    if options.no_run and not folder.is_dir():
        print(f"corners: {folder} does not exist, so there is no run to read again; run make corners first", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)

    try:
        made = stamp(folder, options.out, options.no_run)
    except RunError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    text = ["# alarmsense corners and crossings", "",
            f"Written by tools/corners.py (make corners) on {made}.",
            f"Each bench ran once at every corner of {options.config} with `signoff sim --samples 0`,",
            "so the rows judged over mismatch show their nominal figure here. The figures are from the",
            "netlists that signoff sim names in its last line for each bench (below each table).", "",
            "## 1. Corners", "", "The corners are below.", "",
            "| Corner | Process | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for name, corner in entries.items():
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        text.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    text += ["", "## 2. Figures", ""]
    if left:
        text += ["The benches below were not run here.", ""] + [f"- {bench}: {reason}" for bench, reason in left.items()] + [""]
    failed, rows = [], []
    for bench in [bench for bench in options.benches or benches if bench not in left]:
        print(f"corners: {bench}", flush=True)
        try:
            figures, found = run(options.config, bench, corners, options.jobs, folder, options.no_run)
        except RunError as error:
            failed.append(str(error))
            text += [f"The run of {bench} failed: {error}.", ""]
            continue
        text += table(bench, figures, corners)
        notes = [line for line in (folder / f"{bench}.log").read_text().splitlines() if line.startswith("Not a sign-off")]
        text += [f"Netlists: {line}" for line in notes[-1:]] + [""]
        rows += found
    text += ["## 3. Rows", "", "The row lines that signoff sim printed are below, worst corner first.", ""]
    text += [f"- {line}" for line in rows] or ["- none"]
    if failed:
        text += ["", "## 4. Failed runs", ""] + [f"- {line}" for line in failed]
    Path(options.out).write_text("\n".join(text) + "\n")
    print(f"corners: wrote {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
