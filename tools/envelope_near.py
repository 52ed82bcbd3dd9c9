#!/usr/bin/env python3
# ============================================================================
# envelope_near.py  MODE_HI edges near the threshold on multi-tone signals
# ============================================================================
"""Run bench/envelope_near.sp for each case at tt and write doc/envelope.md.

Usage: envelope_near.py [--jobs N] [--out FILE] [--no-run] [CASE ...]

A case is CARRIER_MV/CI_DB, for example 5/-6. Every case runs in its own folder under
build/envelope through `signoff sim` with the carrier and C-I set by --at. A run that fails
is a failed row of the table, and the script then exits 1 after writing it.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import envelope  # noqa: E402
from measure.waves import MeasureError, read_table  # noqa: E402

FOLDER = Path("build/envelope")
CONFIG = FOLDER / "near.toml"
CORNER = "tt"
CASES = ["5/-6", "5/-12", "10/-6", "10/-12", "8/-3", "8/-6", "20/-3"]
# A 20 mV carrier of equal RMS peaks past the top of the specified tone range.
RECORDED_ONLY = {"20/-3"}

BENCH = """\
# Written by tools/envelope_near.py; the envelope_near bench is run by make envelope alone.
include = "signoff/alarmsense.toml"

[[bench]]
name    = "envelope_near"
deck    = "bench/envelope_near.sp"
post    = "python3 -m measure.envelope --near"
minutes = 60
"""


class Case:
    def __init__(self, text):
        try:
            carrier, ci_db = text.split("/")
            self.carrier_mv, self.ci_db = float(carrier), float(ci_db)
        except ValueError:
            raise ValueError(f"case {text!r} is not CARRIER_MV/CI_DB") from None
        if self.carrier_mv <= 0:
            raise ValueError(f"case {text!r} has no carrier")
        self.text = text
        self.name = f"c{carrier}mv_ci{ci_db.replace('-', 'm')}db"

    @property
    def folder(self):
        return FOLDER / self.name

    def command(self):
        return ["signoff", "sim", str(CONFIG), "envelope_near", "--corner", CORNER, "-j", "1",
                "--at", f"carrier={self.carrier_mv / 1e3:g}", "--at", f"ci_db={self.ci_db:g}",
                "--out", str(self.folder)]


# ---- running -----------------------------------------------------------------------------
def simulate(case):
    print(" ".join(case.command()), flush=True)
    done = subprocess.run(case.command(), capture_output=True, text=True)
    case.folder.mkdir(parents=True, exist_ok=True)
    (case.folder / "sim.log").write_text(done.stdout + done.stderr)
    (case.folder / "exit.txt").write_text(f"{done.returncode}\n")


def result(case):
    """(figures, None) of a finished run, or (None, why it failed)."""
    exit_file = case.folder / "exit.txt"
    if not exit_file.is_file():
        return None, "no run"
    code = exit_file.read_text().strip()
    if code != "0":
        return None, f"signoff sim exited {code}"
    tables = sorted(case.folder.glob("spec/envelope_near/*/near.txt"))
    if len(tables) != 1:
        return None, f"{len(tables)} near.txt tables in the run folder"
    try:
        return envelope.judge_near(read_table(tables[0], envelope.NEAR_COLUMNS)), None
    except MeasureError as error:
        return None, str(error)


# ---- table -------------------------------------------------------------------------------
def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    name = done.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def document(cases, results, made):
    lines = ["# alarmsense MODE_HI on multi-tone signals near the threshold", "",
             "## 1. Runs", "",
             "The table was written by tools/envelope_near.py (`make envelope`)",
             f"{made}.",
             f"Each case is one run of bench/envelope_near.sp at {CORNER} through `signoff sim`, on the schematic",
             "with the extracted core. The carrier and the interferer are the 16-tone sums of bench/envelope_tones.sp, and a",
             "carrier level is the peak of a single tone of equal RMS. MODE_HI is counted from the end of",
             "a 20 us lead-in or from its first fall after reset, whichever is later, to the end of the",
             "120 us run, so the window lasts 98 to 100 us.", "",
             "## 2. Figures", "",
             "The figures of each case are below. The flags are read at the rising clock edges, as the",
             "logic reads them, and a run is the number of high samples in a row. A failed run is",
             "listed as failed.", "",
             "| Carrier (mV) | C-I (dB) | Window (us) | MODE_HI edges | MODE_HI high (us) | CMP edges | "
             "Longest IDLE run | SAT_S events | Longest SAT_S run | SAT_I events | Status |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for case in cases:
        figures, why = results[case.text]
        cells = [f"{case.carrier_mv:g}", f"{case.ci_db:g}"]
        if figures is None:
            failed = True
            lines.append("| " + " | ".join(cells + [""] * 8 + [f"failed: {why}"]) + " |")
            continue
        status = "recorded" if case.text in RECORDED_ONLY else "run"
        cells += [f"{figures['window_us']:.1f}", str(figures["edges"]), f"{figures['high_us']:.1f}", str(figures["cmp_edges"]),
                  str(figures["idle_run"]), str(figures["sat_s_events"]), str(figures["sat_s_run"]),
                  str(figures["sat_i_events"]), status]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "A 20 mV carrier of equal RMS peaks near 38 mV, past the top of the specified tone range, so",
              "its case is recorded and not judged."]
    return "\n".join(lines) + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=Path("doc/envelope.md"))
    parser.add_argument("--no-run", action="store_true", help="write the table again from the last runs")
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args(argv)
    try:
        cases = [Case(text) for text in args.cases or CASES]
    except ValueError as error:
        print(f"envelope_near: {error}", file=sys.stderr)
        return 2

    FOLDER.mkdir(parents=True, exist_ok=True)
    record = FOLDER / "run.txt"
    if args.no_run:
        if not record.is_file():
            print(f"envelope_near: {record} is missing; run make envelope first", file=sys.stderr)
            return 1
        made = record.read_text().strip() + f", read again from its folders at commit {commit()}"
    else:
        made = f"on {date.today()} from commit {commit()}"
        record.write_text(made + "\n")
        CONFIG.write_text(BENCH)
        for case in cases:
            (case.folder / "exit.txt").unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            list(pool.map(simulate, cases))

    results = {case.text: result(case) for case in cases}
    text, failed = document(cases, results, made)
    args.out.write_text(text)
    print(f"envelope_near: wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
