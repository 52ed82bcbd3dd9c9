#!/usr/bin/env python3
# ============================================================================
# tester.py  tester sequence runs and their table
# ============================================================================
"""Run the tester benches through signoff sim and write doc/tester.md.

Usage: tester.py [--step tm|lo|hi|sweep|all] [--corners tt,ss_cold,ff_hot] [--jobs N]
                 [--out FILE] [--runs FOLDER] [--no-run]

Every step at every corner is one row of the table, failures too. The script exits 1 when a
step fails, when a run or its measure fails, or when the TM-edge wait that a corner needs is
longer than the wait that the decks use.
"""

import argparse
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.tester import judge  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CONFIG = "signoff/tester.toml"
FIXTURE = Path("bench/tester_fixture.sp")
STEPS = ("tm", "lo", "hi", "sweep")
CORNERS = ("tt", "ss_cold", "ff_hot")
WAIT_PARAM = re.compile(r"^\.param\s+tm_wait\s*=\s*([\d.]+)u\s*$", re.M)
SINGLE_DECK = Path("bench/tester_lo.sp")
SWEEP_DECK = Path("bench/tester_sweep.sp")


class RunError(Exception):
    """A run that can't give the table."""


def sequence_wait_us():
    """The wait after TM rises that the step decks use, from the fixture."""
    match = WAIT_PARAM.search(FIXTURE.read_text()) if FIXTURE.is_file() else None
    if not match:
        raise RunError(f"{FIXTURE} sets no tm_wait in us")
    return float(match[1])


def deck_us(path, name):
    """A time that a deck's .param lines give in us, such as t_hold=18u."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(rf"^\.param\b.*?\s{name}\s*=\s*([\d.]+)u\b", text, re.M)
    if not match:
        raise RunError(f"{path} sets no {name} in us")
    return float(match[1])


def sequence_times():
    """The holds and judged windows of the step decks, in us."""
    return {"hold": deck_us(SINGLE_DECK, "t_hold"), "judged": deck_us(SINGLE_DECK, "t_judged"),
            "set": deck_us(SWEEP_DECK, "t_set"), "release": deck_us(SWEEP_DECK, "t_release"),
            "set_judged": deck_us(SWEEP_DECK, "set_judged"), "release_judged": deck_us(SWEEP_DECK, "release_judged")}


def commit():
    """Short commit of the work tree, marked when files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "bench", "ip",
                              "rtl", "measure", "signoff"], capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes to the circuit or benches" if changed else "")


def simulate(steps, corners, jobs, runs):
    """Run the benches; return signoff sim's output."""
    command = ["signoff", "sim", CONFIG, *[f"tester_{step}" for step in steps], "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(runs)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (Path(runs) / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(runs) / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode


def collect(steps, corners, runs):
    """{(step, corner): figures or an error string} from the run folders."""
    results = {}
    for step in steps:
        for corner in corners:
            folder = Path(runs) / "spec" / f"tester_{step}" / corner
            try:
                results[(step, corner)] = judge(step, folder)
            except MeasureError as error:
                results[(step, corner)] = f"no result: {error}"
    return results


# ---- verdicts ----------------------------------------------------------------------

def verdict(step, figures, wait_us):
    """(passed, reason) of one step at one corner."""
    if isinstance(figures, str):
        return False, figures
    if step == "tm":
        if figures["test_out_idle_ok"] != 1:
            return False, "TEST_OUT is not 0 while TM is low"
        if figures["mode_rise_final"] or figures["mode_fall_final"] or figures["cmp_rise_final"] or \
                figures["cmp_fall_final"]:
            return False, "MODE_HI or CMP does not return low at C-I = -3 dB"
        if figures["wait_us"] > wait_us:
            return False, f"the wait of {figures['wait_us']:.2f} us exceeds the sequence's {wait_us:g} us"
        return True, ""
    if figures["step_ok"] == 1:
        return True, ""
    if step == "sweep":
        reasons = []
        if figures["set_ok"] != 1:
            reasons.append("a 20 MHz set did not give MODE_HI with CMP")
        if math.isnan(figures["sensitivity_mv"]):
            reasons.append("the highest level did not release")
        if figures["monotonic"] != 1:
            reasons.append("a level under the sensitivity released")
        if figures["test_out_ok"] != 1 or figures["test_out_idle_ok"] != 1:
            reasons.append("TEST_OUT disagrees with the flags")
        return False, "; ".join(reasons) or "the sweep failed"
    wanted = 0 if step == "lo" else 1
    if figures["mode_hi"] != wanted:
        return False, f"MODE_HI is {state_text(figures['mode_hi'])}, not {wanted}"
    if figures["cmp_bit"] != wanted:
        return False, f"TEST_OUT's CMP bit is {state_text(figures['cmp_bit'])}, not {wanted}"
    if figures["sat_s_bit"] != 0 or figures["sat_i_bit"] != 0:
        return False, "a saturation bit of TEST_OUT is set"
    return False, "TEST_OUT disagrees with the flags"


def state_text(value):
    return "moving" if value == -1 else str(value)


# ---- table ------------------------------------------------------------------------

def number(value, digits=2):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.{digits}f}"


def write_table(path, steps, corners, results, wait_us, times, command, source):
    lines = ["# alarmsense tester sequence", "",
             f"Written by tools/tester.py on {date.today().isoformat()} from commit {commit()}, {source}.",
             f"The command was `{command}`. Every figure is from the transistor-level channel with its logic",
             "in d_cosim, the core as extracted from its layout and the other blocks as schematics,",
             "run by `signoff sim signoff/tester.toml`.", ""]

    hold_from = times["hold"] - times["judged"]
    lines += ["## 1. Sequence", "",
              "Each step starts from a supply ramp and reset, with INP and INN idle at 0.9 V and TEST_INP",
              "and TEST_INN driven from a 1 kOhm source at 0.9 V common mode. The sequence below is applied.", "",
              "| Time | Action |", "|---|---|",
              "| 0 | supplies ramp up in 1 us, RST_N low |",
              "| 2 us | RST_N released; MODE_HI is held high through the hold-off (132 clocks) and the release dwell "
              "after it (64 clocks) |",
              "| 16 us | TM raised |",
              f"| 16 us + {wait_us:g} us | TM-edge wait over; the step's first tone is applied |", "",
              f"The single-tone steps hold their tone for {times['hold']:g} us and judge the outputs from "
              f"{hold_from:g} us to {times['hold']:g} us after",
              f"it starts. Each sweep level is a 20 MHz tone of 20 mV for {times['set']:g} us, judged over its last "
              f"{times['set_judged']:g} us, then",
              f"the 5 MHz tone at the level for {times['release']:g} us, judged over its last "
              f"{times['release_judged']:g} us. MODE_HI falls only after",
              "every cause has been clear for 64 samples, so each tone is held for the detectors to settle and",
              "for that release dwell to end before its judged window. In a judged window MODE_HI and the three",
              "TEST_OUT bits must not move, and each TEST_OUT bit must equal its flag (CMP, SAT_S, SAT_I) two",
              "clocks earlier wherever that flag is steady. TEST_OUT must stay 0 before TM rises.", ""]

    section = 2
    if "tm" in steps:
        lines += [f"## {section}. Wait after a TM edge", "",
                  "With the same 20 mV carrier at C-I = -3 dB on both input pairs, TM rises at 20 us and falls at",
                  "40 us. Each figure is the time from the TM edge to the last edge of CMP or MODE_HI, which",
                  "both end low. The sequence must wait at least the longest of them.", "",
                  "| Corner | TSEL after TM (ns) | CMP rise (us) | MODE_HI rise (us) | CMP fall (us) | MODE_HI fall (us) | Wait (us) | Sequence wait (us) | Result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            figures = results[("tm", corner)]
            passed, reason = verdict("tm", figures, wait_us)
            if isinstance(figures, str):
                lines.append(f"| {corner} |  |  |  |  |  |  | {wait_us:g} | FAIL: {reason} |")
                continue
            lines.append(f"| {corner} | {number(figures['tsel_rise_ns'], 0)} | {number(figures['cmp_rise_us'])} | "
                         f"{number(figures['mode_rise_us'])} | {number(figures['cmp_fall_us'])} | "
                         f"{number(figures['mode_fall_us'])} | {number(figures['wait_us'])} | {wait_us:g} | "
                         f"{'PASS' if passed else 'FAIL: ' + reason} |")
        lines.append("")
        section += 1

    singles = [step for step in ("lo", "hi") if step in steps]
    if singles:
        lines += [f"## {section}. Single tones", "",
                  "A 5 MHz tone of 20 mV must give MODE_LO and a 20 MHz tone of 20 mV MODE_HI, each with",
                  "TEST_OUT's CMP bit equal to the decision and both saturation bits low.", "",
                  "| Step | Corner | MODE_HI | TEST_OUT (SAT_I SAT_S CMP) | Bits compared | Result |",
                  "|---|---|---|---|---|---|"]
        for step in singles:
            for corner in corners:
                figures = results[(step, corner)]
                passed, reason = verdict(step, figures, wait_us)
                name = "lo (5 MHz)" if step == "lo" else "hi (20 MHz)"
                if isinstance(figures, str):
                    lines.append(f"| {name} | {corner} |  |  |  | FAIL: {reason} |")
                    continue
                bits = " ".join(state_text(figures[key]) for key in ("sat_i_bit", "sat_s_bit", "cmp_bit"))
                lines.append(f"| {name} | {corner} | {state_text(figures['mode_hi'])} | {bits} | "
                             f"{figures['test_out_compared']}, {figures['test_out_mismatched']} wrong | "
                             f"{'PASS' if passed else 'FAIL: ' + reason} |")
        lines.append("")
        section += 1

    if "sweep" in steps:
        lines += [f"## {section}. Carrier sweep", "",
                  "Each level releases when MODE_HI and TEST_OUT's CMP bit are both low and steady with no",
                  "saturation bit, after a 20 MHz tone has set MODE_HI with CMP high. A level under the idle",
                  "flag's carrier floor keeps MODE_HI high, the safe state. The sensitivity is the smallest level",
                  "from which every higher level releases.", ""]
        levels = []
        for corner in corners:
            figures = results[("sweep", corner)]
            if not isinstance(figures, str):
                levels = [figures[f"level_{index}_mv"] for index in range(1, figures["levels"] + 1)]
                break
        header = "| Corner | " + " | ".join(f"{level:g} mV" for level in levels) + " | Sets | Sensitivity (mV) | Result |"
        lines += [header, "|" + "---|" * (len(levels) + 4)]
        for corner in corners:
            figures = results[("sweep", corner)]
            passed, reason = verdict("sweep", figures, wait_us)
            if isinstance(figures, str):
                lines.append(f"| {corner} |" + " |" * len(levels) + f"  |  | FAIL: {reason} |")
                continue
            cells = ["released" if figures[f"release_{index}"] else "held"
                     for index in range(1, figures["levels"] + 1)]
            sets = sum(figures[f"set_{index}"] for index in range(1, figures["levels"] + 1))
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {sets} of {figures['levels']} | "
                         f"{number(figures['sensitivity_mv'], 1)} | {'PASS' if passed else 'FAIL: ' + reason} |")
        lines.append("")
        section += 1

    failed = [(step, corner, verdict(step, results[(step, corner)], wait_us)[1])
              for step in steps for corner in corners if not verdict(step, results[(step, corner)], wait_us)[0]]
    lines += [f"## {section}. Failures", ""]
    if failed:
        lines += ["The steps below failed.", ""]
        lines += [f"- FAIL {step} at {corner}: {reason}" for step, corner, reason in failed]
    else:
        lines.append("Every step passed at every corner that was run.")
    Path(path).write_text("\n".join(lines) + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--step", default="all", choices=[*STEPS, "all"])
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="doc/tester.md")
    parser.add_argument("--runs", default="build/tester")
    parser.add_argument("--no-run", action="store_true", help="write the table again from the last runs")
    args = parser.parse_args(argv)

    steps = list(STEPS) if args.step == "all" else [args.step]
    corners = [corner.strip() for corner in args.corners.split(",") if corner.strip()]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        print(f"tester: unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    try:
        wait_us = sequence_wait_us()
        times = sequence_times()
    except RunError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    if args.no_run and not Path(args.runs).is_dir():
        print(f"tester: {args.runs} does not exist, so there is no run to read again; run make tester first",
              file=sys.stderr)
        return 1

    command = f"make tester STEP={args.step} CORNERS={','.join(corners)}"
    source = "read again from the logs of its last run" if args.no_run else "from the run it started"
    code = 0 if args.no_run else simulate(steps, corners, args.jobs, args.runs)
    results = collect(steps, corners, args.runs)
    failed = write_table(args.out, steps, corners, results, wait_us, times, command, source)
    for step, corner, reason in failed:
        print(f"FAIL {step} at {corner}: {reason}", file=sys.stderr)
    if code != 0:
        print(f"tester: signoff sim exited {code}; see {Path(args.runs) / 'sim.log'}", file=sys.stderr)
    print(f"tester: wrote {args.out}")
    return 1 if failed or code != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
