#!/usr/bin/env python3
# ============================================================================
# mismatch.py  fixed-seed mismatch runs of the whole channel
# ============================================================================
"""Run the whole channel over fixed-seed mismatch samples and write the table.

Usage: mismatch.py [--seed N] [--samples N] [--jobs N] [--output FILE] [--no-run] [--only SET ...]

Each set is one `signoff sim` call with --samples and --seed, which gives every sample
its own run folder under build/mismatch/. --samples replaces the count of every set, for
a short run, and --no-run writes the table again from the folders of the last run. --only
runs the named sets and reads the others from their last run; each set keeps the command and
commit that made it. A sample whose figures are missing counts as a failure.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/alarmsense.toml"
LIMITS = "signoff/alarmsense.limits.toml"
FOLDER = Path("build/mismatch")
THRESHOLD_LIMITS = (-11.0, -7.0)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MismatchError(Exception):
    pass


@dataclass
class Set:
    name: str
    bench: str
    corner: str
    samples: int
    carrier: str = ""
    title: str = ""

    def label(self):
        if self.title:
            return self.title
        carrier = f", {float(self.carrier) * 1e3:g} mV carrier" if self.carrier else ""
        return f"{self.bench} at {self.corner}{carrier}"


SETS = [
    Set("threshold_tt", "threshold", "tt", 10),
    Set("step_5mv_tt", "step", "tt", 20, "0.005"),
    Set("step_5mv_ff_hot", "step", "ff_hot", 20, "0.005"),
    Set("step_2p5mv_tt", "step", "tt", 10, "0.0025"),
    Set("idle_tt", "idle", "tt", 10, title="idle flag at tt"),
    Set("idle_ss_cold", "idle", "ss_cold", 10, title="idle flag at ss_cold"),
]
IDLE_STRETCHES = 4

# Every other row at tt. The whole-channel benches take 3 to 5 CPU minutes a sample, so
# they get fewer samples than the block benches.
ROW_SETS = [
    Set("rows_step_tt", "step", "tt", 6, "0.02"),
    Set("rows_saturation_tt", "saturation", "tt", 6),
    Set("rows_idle_tt", "idle", "tt", 6),
    Set("rows_power_tt", "power", "tt", 4),
    Set("rows_rejection_tt", "rejection", "tt", 10),
    Set("rows_stability_tt", "stability", "tt", 10),
    Set("rows_startup_tt", "startup", "tt", 10),
    Set("rows_amp_ac_tt", "amp_ac", "tt", 10),
    Set("rows_satdet_tt", "satdet", "tt", 10),
]


# ---- rows and limits -------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    least: float = None
    most: float = None


def spec_rows(files=(LIMITS, CONFIG)):
    """Every [[spec]] row of the configuration, locked ones first."""
    rows = []
    for name in files:
        try:
            rows += tomllib.loads(Path(name).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MismatchError(f"{name}: {error}") from None
    return rows


def rows_of(item, rows):
    """The rows that a set's bench judges at its corner and carrier, without their own samples."""
    found = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench != item.bench or "samples" in row or item.corner not in row.get("corners", [item.corner]):
            continue
        carrier = row.get("at", {}).get("carrier")
        if carrier is not None and (not item.carrier or not math.isclose(float(item.carrier), carrier)):
            continue
        found.append(Row(row["name"], figure, row.get("min"), row.get("max")))
    if not found:
        raise MismatchError(f"no row judges {item.label()}")
    return found


def meets(row, value):
    return (row.least is None or value >= row.least) and (row.most is None or value <= row.most)


# ---- reading the runs ----------------------------------------------------------

def figures(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise MismatchError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MismatchError("no figure " + ", ".join(missing))
    return found


# A deck prints into run.log and its post script into post.log; a command bench prints
# into command.log. Later files win where a name repeats.
LOGS = ("run.log", "post.log", "command.log")


def sample_logs(folder, bench):
    """The logs of each sample, joined, by sample folder name; the nominal run is left out."""
    runs = sorted(path for path in (folder / "spec" / bench).glob("*_sample_*") if path.is_dir())
    return {run.name: "\n".join((run / name).read_text(errors="replace") for name in LOGS if (run / name).is_file())
            for run in runs}


def read_samples(logs, names):
    """[(sample, figures or None, reason)] for every sample log."""
    results = []
    for sample, text in sorted(logs.items()):
        try:
            results.append((sample, figures(text, names), ""))
        except MismatchError as error:
            results.append((sample, None, str(error)))
    return results


# ---- statistics ------------------------------------------------------------------

def spread(values):
    """(mean, sigma, 3 sigma) of two or more values."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} value(s), at least 2 are needed for a sigma")
    sigma = statistics.stdev(values)
    return statistics.mean(values), sigma, 3 * sigma


def threshold_summary(results):
    good = [found for _, found, _ in results if found is not None]
    summary = {"runs": len(results), "failed": len(results) - len(good)}
    for name in ("rise_db", "fall_db"):
        values = [found[name] for found in good]
        mean, sigma, three = spread(values)
        summary[name] = {"mean": mean, "sigma": sigma, "three_sigma": three,
                         "least": min(values), "greatest": max(values)}
    rise = summary["rise_db"]
    rise["inside"] = THRESHOLD_LIMITS[0] <= rise["mean"] - rise["three_sigma"] and \
        rise["mean"] + rise["three_sigma"] <= THRESHOLD_LIMITS[1]
    return summary


def rows_summary(rows, results):
    """Per row: samples read, mean, sigma, least, greatest and the count that meets it."""
    good = [found for _, found, _ in results if found is not None]
    summary = {"runs": len(results), "failed": len(results) - len(good), "rows": {}}
    for row in rows:
        values = [found[row.figure] for found in good]
        mean, sigma, _ = spread(values)
        summary["rows"][row.name] = {"figure": row.figure, "mean": mean, "sigma": sigma, "least": min(values),
                                     "greatest": max(values), "met": sum(1 for value in values if meets(row, value)),
                                     "limit": limit_text(row)}
    return summary


def limit_text(row):
    parts = ([f"at least {row.least:g}"] if row.least is not None else []) + \
            ([f"at most {row.most:g}"] if row.most is not None else [])
    return ", ".join(parts)


def step_summary(results):
    good = [found for _, found, _ in results if found is not None]
    return {"runs": len(results), "failed": len(results) - len(good),
            "lo_ok": sum(1 for found in good if found["lo_ok"] >= 1),
            "hi_ok": sum(1 for found in good if found["hi_ok"] >= 1),
            "both": sum(1 for found in good if found["lo_ok"] >= 1 and found["hi_ok"] >= 1)}


def idle_summary(results):
    """Samples that meet the idle row, that still move late in a stretch, and that settle late."""
    good = [found for _, found, _ in results if found is not None]
    moving = [found for found in good if any(found[f"late_edges_{number}"] > 0 for number in stretches())]
    late = [found for found in good if found["idle_ok"] < 1 and found not in moving]
    return {"runs": len(results), "failed": len(results) - len(good),
            "met": sum(1 for found in good if found["idle_ok"] >= 1), "moving": len(moving), "late": len(late),
            "last_edge_us": max((found[f"last_edge_us_{number}"] for found in good for number in stretches()),
                                default=0.0)}


def stretches():
    return range(1, IDLE_STRETCHES + 1)


# ---- sets carried from an earlier table ---------------------------------------------

def sections_of(text):
    """{title: [table lines]} of a table written by this script."""
    found, title = {}, None
    for line in text.splitlines():
        heading = re.match(r"^## \d+\. (.+)$", line)
        if heading:
            title = heading.group(1).strip()
            found[title] = []
        elif title and line.startswith("| "):
            found[title].append(line)
    return found


def carried(item, sections, rows):
    """{section: [lines]} of a set in an earlier table, or None where it has no Sets line there."""
    first = lambda line: line.split("|")[1].strip()
    label = item.label()
    mine = {title: [line for line in lines if first(line) == label] for title, lines in sections.items()
            if title not in ("Every other row at tt", "Failures")}
    if not mine.get("Sets"):
        return None
    if is_rows(item):
        names = {row.name for row in rows_of(item, rows)}
        mine["Every other row at tt"] = [line for line in sections.get("Every other row at tt", [])
                                         if first(line) in names and line.split("|")[2].strip().startswith(item.bench + ".")]
    mine["Failures"] = [line for line in sections.get("Failures", []) if first(line) == item.name]
    return mine


# ---- the table -------------------------------------------------------------------

def inside(figure):
    if "inside" not in figure:
        return "no limit"
    return "yes" if figure["inside"] else "no"


def table(sets, summaries, failures, stamps, carry=None):
    carry = carry or {}
    lines = ["# Mismatch samples of the channel", "",
             "The figures below are from the schematic with the extracted core. Each sample is one",
             "ngspice run with its own mismatch draw, and the nominal run of each set is not counted.", "",
             "## 1. Sets", "",
             "The sets were made by the commands below.", "",
             "| Set | Samples | Command | Commit |", "|---|---|---|---|"]
    for item in sets:
        if item.name in carry:
            lines += carry[item.name]["Sets"]
        else:
            lines.append(f"| {item.label()} | {item.samples} | `{stamps[item.name][0]}` | {stamps[item.name][1]} |")
    lines += ["",
             "## 2. Threshold", "",
             "The threshold bench gave the figures below over its samples (dB of C-I). The limit of",
             "-11 to -7 dB holds the rising threshold; the falling one is the release after MODE_HI.", "",
             "| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |",
             "|---|---|---|---|---|---|---|---|"]

    def threshold_lines(item, summary):
        return [f"| {item.label()} | {name} | {summary['runs'] - summary['failed']} of {summary['runs']} | "
                f"{summary[name]['mean']:.2f} | {summary[name]['sigma']:.2f} | "
                f"{summary[name]['mean'] - summary[name]['three_sigma']:.2f} | "
                f"{summary[name]['mean'] + summary[name]['three_sigma']:.2f} | {inside(summary[name])} |"
                for name in ("rise_db", "fall_db")]

    def step_lines(item, summary):
        return [f"| {item.label()} | {summary['runs']} | {summary['lo_ok']} | {summary['hi_ok']} | "
                f"{summary['both']} | {summary['failed']} |"]

    def idle_lines(item, summary):
        return [f"| {item.label()} | {summary['runs']} | {summary['met']} | {summary['moving']} | "
                f"{summary['late']} | {summary['last_edge_us']:.2f} | {summary['failed']} |"]

    def row_lines(item, summary):
        read = summary["runs"] - summary["failed"]
        return [f"| {name} | {item.bench}.{row['figure']} | {row['limit']} | {read} of {summary['runs']} | "
                f"{row['mean']:.4g} | {row['sigma']:.3g} | {row['least']:.4g} | {row['greatest']:.4g} | "
                f"{row['met']} of {read} |" for name, row in summary["rows"].items()]

    def of_sets(title, wanted, render, failed):
        found = []
        for item in sets:
            if not wanted(item):
                continue
            if item.name in carry:
                found += carry[item.name].get(title, [])
                continue
            summary = summaries.get(item.name)
            found += render(item, summary) if isinstance(summary, dict) else [failed(item, summary)]
        return found

    lines += of_sets("Threshold", lambda item: item.bench == "threshold", threshold_lines,
                     lambda item, why: f"| {item.label()} | rise_db | {item.samples} | failed: {why} |  |  |  |  |")
    lines += ["", "## 3. Decisions at low carrier levels", "",
              "Each step-bench sample steps C-I through -3, -15 and -3 dB. The table counts the samples",
              "whose decisions were right (lo_ok for MODE_LO at -3 dB, hi_ok for MODE_HI at -15 dB).", "",
              "| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |",
              "|---|---|---|---|---|---|"]
    lines += of_sets("Decisions at low carrier levels", lambda item: item.bench == "step" and not is_rows(item),
                     step_lines, lambda item, why: f"| {item.label()} | {item.samples} | failed: {why} |  |  |  |")
    lines += ["", "## 4. Idle flag", "",
              "Each idle-bench sample runs no signal, a 0.1 mV carrier, a lone 30 mV interferer and a",
              "100 mV carrier, and must hold MODE_HI high with no edge after the first 10 us of each.",
              "Still moving counts the samples with a MODE_HI edge in the last 10 us of a stretch, and",
              "settled late those that miss the row only by an edge before that. The last edge is the",
              "latest over every sample and stretch, in us after the stretch starts (0 with none). The first",
              "stretch starts with the supply ramp, so MODE_HI's rise with the supply is an edge in it.", "",
              "| Set | Samples | Met | Still moving | Settled late | Last edge (us) | Runs failed |",
              "|---|---|---|---|---|---|---|"]
    lines += of_sets("Idle flag", lambda item: item.bench == "idle" and not is_rows(item), idle_lines,
                     lambda item, why: f"| {item.label()} | {item.samples} | failed: {why} |  |  |  |  |")
    lines += ["", "## 5. Every other row at tt", "",
              "The benches of the other rows gave the figures below over their samples. Met counts the",
              "samples whose figure meets the row's limit.", "",
              "| Row | Figure | Limit | Samples | Mean | Sigma | Least | Greatest | Met |",
              "|---|---|---|---|---|---|---|---|---|"]
    lines += of_sets("Every other row at tt", is_rows, row_lines,
                     lambda item, why: f"| {item.label()} |  |  | {item.samples} | failed: {why} |  |  |  |  |")
    lines += ["", "## 6. Failures", ""]
    old_failures = [line for item in sets if item.name in carry for line in carry[item.name]["Failures"]]
    if failures or old_failures:
        lines.append("The samples below failed or decided wrongly.")
        lines += ["", "| Set | Sample | Failure |", "|---|---|---|"]
        lines += [f"| {name} | {sample} | {reason} |" for name, sample, reason in failures]
        lines += old_failures
    else:
        lines.append("No sample failed or decided wrongly.")
    return "\n".join(lines) + "\n"


# ---- running ---------------------------------------------------------------------

def simulate(item, seed, jobs):
    # The threshold bench runs two ngspice processes a sample.
    cores = max(1, jobs // 2) if item.bench == "threshold" else jobs
    command = ["signoff", "sim", CONFIG, item.bench, "--corner", item.corner, "--samples", str(item.samples),
               "--seed", str(seed), "-j", str(cores), "--out", str(FOLDER / item.name)]
    if item.carrier:
        command += ["--at", f"carrier={item.carrier}"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, text=True, capture_output=True)
    (FOLDER / f"{item.name}.log").write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)


def is_rows(item):
    return item.name.startswith("rows_")


def names_of(item, rows):
    if item.bench == "threshold":
        return ["rise_db", "fall_db"]
    if is_rows(item):
        return [row.figure for row in rows_of(item, rows)]
    if item.bench == "idle":
        return ["idle_ok"] + [f"{name}_{number}" for name in ("late_edges", "last_edge_us") for number in stretches()]
    return ["lo_ok", "hi_ok"]


def judge(item, results, rows):
    """Summary of a set and its failed samples [(set, sample, reason)]."""
    failures = [(item.name, sample, reason) for sample, found, reason in results if found is None]
    if item.bench == "threshold":
        return threshold_summary(results), failures
    if is_rows(item):
        judged = rows_of(item, rows)
        for sample, found, _ in results:
            missed = [row.name for row in judged if found is not None and not meets(row, found[row.figure])]
            if missed:
                failures.append((item.name, sample, "misses " + ", ".join(missed)))
        return rows_summary(judged, results), failures
    if item.bench == "idle":
        for sample, found, _ in results:
            if found is None:
                continue
            moving = [str(number) for number in stretches() if found[f"late_edges_{number}"] > 0]
            if moving:
                failures.append((item.name, sample, "MODE_HI still moves in the last 10 us of stretch "
                                 + ", ".join(moving)))
            elif found["idle_ok"] < 1:
                last = max(found[f"last_edge_us_{number}"] for number in stretches())
                failures.append((item.name, sample, f"settles late: last MODE_HI edge {last:.2f} us into a stretch"))
        return idle_summary(results), failures
    summary = step_summary(results)
    for sample, found, _ in results:
        if found is not None and (found["lo_ok"] < 1 or found["hi_ok"] < 1):
            wrong = [name for name in ("lo_ok", "hi_ok") if found[name] < 1]
            failures.append((item.name, sample, "wrong decision: " + ", ".join(wrong)))
    return summary, failures


def commit_now():
    return subprocess.run(["git", "describe", "--always", "--dirty"], text=True,
                          capture_output=True).stdout.strip() or "unknown"


def stamp_of(item):
    """(command, commit) of a set's last run. The first sets were run before stamps were kept
    per set, and read the run.txt of that whole run."""
    for path in (FOLDER / f"{item.name}.stamp",) + (() if is_rows(item) else (FOLDER / "run.txt",)):
        if path.is_file():
            lines = path.read_text().splitlines()
            if len(lines) >= 2:
                return lines[0], lines[1]
            raise MismatchError(f"{path} is garbled")
    raise MismatchError(f"{item.name} has no run; run it once without --no-run")


def main(argv):
    parser = argparse.ArgumentParser(description="fixed-seed mismatch runs of the channel")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--samples", type=int, default=0, help="count of every set run now (default: each set's own)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default="doc/mismatch.md")
    parser.add_argument("--no-run", action="store_true", help="write the table from the last run's folders")
    parser.add_argument("--only", nargs="+", metavar="SET", help="run these sets; read the others from their last run")
    parser.add_argument("--carry-from", metavar="FILE",
                        help="a set with no run folder keeps its lines from this earlier table (default: the output as it stands)")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples must be 2 or more")
    every = SETS + ROW_SETS
    unknown = set(args.only or []) - {item.name for item in every}
    if unknown:
        parser.error("no set " + ", ".join(sorted(unknown)))
    to_run = set() if args.no_run else {item.name for item in every if not args.only or item.name in args.only}
    if args.no_run and not any((FOLDER / item.name).is_dir() for item in every):
        print(f"mismatch: {FOLDER} holds no set, so there is no run to read again; run make mismatch first",
              file=sys.stderr)
        return 1

    try:
        rows = spec_rows()
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    # The commit is taken before the runs, so a later edit cannot be credited with them.
    commit = commit_now()
    command = f"make mismatch SEED={args.seed}" + (f" SAMPLES={args.samples}" if args.samples else "") + \
        (f" SETS='{' '.join(args.only)}'" if args.only else "")
    FOLDER.mkdir(parents=True, exist_ok=True)

    earlier = Path(args.carry_from or args.output)
    sections = sections_of(earlier.read_text()) if earlier.is_file() else {}
    sets, summaries, failures, stamps, carry = [], {}, [], {}, {}
    for base in every:
        count = args.samples if args.samples and base.name in to_run else base.samples
        item = Set(base.name, base.bench, base.corner, count, base.carrier, base.title)
        if item.name in to_run:
            (FOLDER / f"{item.name}.stamp").write_text(f"{command}\n{commit}\n")
            simulate(item, args.seed, args.jobs)
        elif not (FOLDER / item.name).is_dir():
            lines = carried(item, sections, rows)
            if lines is not None:
                carry[item.name] = lines
                sets.append(item)
                continue
        try:
            stamps[item.name] = stamp_of(item)
            results = read_samples(sample_logs(FOLDER / item.name, item.bench), names_of(item, rows))
            if not results:
                raise MismatchError("no sample run found")
            if len(results) != item.samples and item.name in to_run:
                failures.append((item.name, "all", f"{len(results)} sample runs found, {item.samples} expected"))
            item.samples = len(results)
            summaries[item.name], found = judge(item, results, rows)
            failures += found
        except MismatchError as error:
            stamps.setdefault(item.name, ("none", "none"))
            summaries[item.name] = str(error)
            failures.append((item.name, "all", str(error)))
        sets.append(item)

    text = table(sets, summaries, failures, stamps, carry)
    Path(args.output).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
