#!/usr/bin/env python3
# ============================================================================
# mismatch.py  fixed-seed mismatch runs of the whole channel
# ============================================================================
"""Run the whole channel over fixed-seed mismatch samples and write the table.

Usage: mismatch.py [--seed N] [--samples N] [--jobs N] [--output FILE] [--no-run]

Each set is one `signoff sim` call with --samples and --seed, which gives every sample
its own run folder under build/mismatch/. --samples replaces the count of every set, for
a short run, and --no-run writes the table again from the folders of the last run. A sample
whose figures are missing counts as a failure.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/alarmsense.toml"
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

    def label(self):
        carrier = f", {float(self.carrier) * 1e3:g} mV carrier" if self.carrier else ""
        return f"{self.bench} at {self.corner}{carrier}"


SETS = [
    Set("threshold_tt", "threshold", "tt", 10),
    Set("step_5mv_tt", "step", "tt", 20, "0.005"),
    Set("step_5mv_ff_hot", "step", "ff_hot", 20, "0.005"),
    Set("step_2p5mv_tt", "step", "tt", 10, "0.0025"),
]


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


def step_summary(results):
    good = [found for _, found, _ in results if found is not None]
    return {"runs": len(results), "failed": len(results) - len(good),
            "lo_ok": sum(1 for found in good if found["lo_ok"] >= 1),
            "hi_ok": sum(1 for found in good if found["hi_ok"] >= 1),
            "both": sum(1 for found in good if found["lo_ok"] >= 1 and found["hi_ok"] >= 1)}


# ---- the table -------------------------------------------------------------------

def inside(figure):
    if "inside" not in figure:
        return "no limit"
    return "yes" if figure["inside"] else "no"


def table(sets, summaries, failures, command, commit):
    lines = ["# Mismatch samples of the channel", "",
             f"The figures below are from the schematic, made by `{command}` at commit {commit}.",
             "Each sample is one ngspice run of the whole channel with its own mismatch draw, and the",
             "nominal run of each set is not counted.", "",
             "## 1. Threshold", "",
             "The threshold bench gave the figures below over its samples (dB of C-I). The limit of",
             "-11 to -7 dB holds the rising threshold; the falling one is the release after MODE_HI.", "",
             "| Set | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Inside -11 to -7 dB |",
             "|---|---|---|---|---|---|---|---|"]
    for item in sets:
        if item.bench != "threshold":
            continue
        summary = summaries.get(item.name)
        if not isinstance(summary, dict):
            lines.append(f"| {item.label()} | rise_db | {item.samples} | failed: {summary} |  |  |  |  |")
            continue
        for name in ("rise_db", "fall_db"):
            figure = summary[name]
            lines.append(f"| {item.label()} | {name} | {summary['runs'] - summary['failed']} of {summary['runs']} | "
                         f"{figure['mean']:.2f} | {figure['sigma']:.2f} | {figure['mean'] - figure['three_sigma']:.2f} | "
                         f"{figure['mean'] + figure['three_sigma']:.2f} | {inside(figure)} |")
    lines += ["", "## 2. Decisions at low carrier levels", "",
              "Each step-bench sample steps C-I through -3, -15 and -3 dB. The table counts the samples",
              "whose decisions were right (lo_ok for MODE_LO at -3 dB, hi_ok for MODE_HI at -15 dB).", "",
              "| Set | Samples | lo_ok right | hi_ok right | Both right | Runs failed |",
              "|---|---|---|---|---|---|"]
    for item in sets:
        if item.bench != "step":
            continue
        summary = summaries.get(item.name)
        if not isinstance(summary, dict):
            lines.append(f"| {item.label()} | {item.samples} | failed: {summary} |  |  |  |")
            continue
        lines.append(f"| {item.label()} | {summary['runs']} | {summary['lo_ok']} | {summary['hi_ok']} | "
                     f"{summary['both']} | {summary['failed']} |")
    lines += ["", "## 3. Failures", ""]
    if failures:
        lines.append("The samples below failed or decided wrongly.")
        lines += ["", "| Set | Sample | Failure |", "|---|---|---|"]
        lines += [f"| {name} | {sample} | {reason} |" for name, sample, reason in failures]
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


def judge(item, results):
    """Summary of a set and its failed samples [(set, sample, reason)]."""
    failures = [(item.name, sample, reason) for sample, found, reason in results if found is None]
    if item.bench == "threshold":
        return threshold_summary(results), failures
    summary = step_summary(results)
    for sample, found, _ in results:
        if found is not None and (found["lo_ok"] < 1 or found["hi_ok"] < 1):
            wrong = [name for name in ("lo_ok", "hi_ok") if found[name] < 1]
            failures.append((item.name, sample, "wrong decision: " + ", ".join(wrong)))
    return summary, failures


def stamp_of_run(args):
    """(command, commit, samples) of the run: a new one, or for --no-run the last one's."""
    stamp = FOLDER / "run.txt"
    if args.no_run:
        try:
            command, commit, samples = stamp.read_text().splitlines()[:3]
            return command, commit, int(samples)
        except (OSError, ValueError):
            raise MismatchError(f"{stamp} is missing or garbled; run once without --no-run") from None
    # The commit is taken before the runs, so a later edit cannot be credited with them.
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], text=True,
                            capture_output=True).stdout.strip() or "unknown"
    command = f"make mismatch SEED={args.seed}" + (f" SAMPLES={args.samples}" if args.samples else "")
    FOLDER.mkdir(parents=True, exist_ok=True)
    stamp.write_text(f"{command}\n{commit}\n{args.samples}\n")
    return command, commit, args.samples


def main(argv):
    parser = argparse.ArgumentParser(description="fixed-seed mismatch runs of the channel")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--samples", type=int, default=0, help="count of every set (default: each set's own)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--output", default="doc/mismatch.md")
    parser.add_argument("--no-run", action="store_true", help="write the table from the last run's folders")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples must be 2 or more")
    try:
        command, commit, samples = stamp_of_run(args)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    sets = [Set(item.name, item.bench, item.corner, samples or item.samples, item.carrier) for item in SETS]
    summaries, failures = {}, []
    for item in sets:
        if not args.no_run:
            simulate(item, args.seed, args.jobs)
        names = ["rise_db", "fall_db"] if item.bench == "threshold" else ["lo_ok", "hi_ok"]
        results = read_samples(sample_logs(FOLDER / item.name, item.bench), names)
        if len(results) != item.samples:
            failures.append((item.name, "all", f"{len(results)} sample runs found, {item.samples} expected"))
        try:
            summaries[item.name], found = judge(item, results)
            failures += found
        except MismatchError as error:
            summaries[item.name] = str(error)
            failures.append((item.name, "all", str(error)))

    text = table(sets, summaries, failures, command, commit)
    Path(args.output).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
