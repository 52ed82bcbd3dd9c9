#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus testbench of as_logic
# ============================================================================
"""Compile and run bench/logic_tb.sv in Icarus once for each SAT_COUNT and print its figures.

Usage: logic_bench.py

Everything is written under $SIGNOFF_DIR, or build/logic when that is unset. The figures are
failures and unknown_outputs, each summed over the runs. The bench's own failures are figures,
not an error, but a failed compilation or simulation, or a log without its counts, exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/as_logic.sv", "bench/logic_channel.sv", "bench/logic_tb.sv"]
FIGURES = ("failures", "unknown_outputs")

# exceed counts compiled into the bench, the default of as_logic first
SAT_COUNTS = (1, 4)


class BenchError(Exception):
    pass


def figures(text):
    """failures, unknown_outputs and the count of checks from the testbench's log."""
    counts = re.search(r"^logic_tb: (\d+) checks, (\d+) unknown-output checks$", text, re.M)
    if not counts:
        raise BenchError("the log has no count of checks")
    checks, unknown_checks = int(counts[1]), int(counts[2])
    if checks == 0 or unknown_checks == 0:
        raise BenchError("no check ran")
    found = {"checks": checks}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the log has {len(lines)} lines of {name}, not one")
        if not lines[0].isdigit():
            raise BenchError(f"unreadable {name}: {lines[0]}")
        found[name] = int(lines[0])
    if found["failures"] > checks or found["unknown_outputs"] > unknown_checks:
        raise BenchError("more failures than checks")
    return found


def sat_count(text):
    """The SAT_COUNT that the testbench's log reports."""
    line = re.search(r"^logic_tb: IDLE_DWELL \d+, RELEASE \d+, SAT_WINDOW \d+, SAT_COUNT (\d+)$",
                     text, re.M)
    if not line:
        raise BenchError("the log gives no parameters")
    return int(line[1])


def total(runs):
    """Each figure summed over the runs, which must hold one for every SAT_COUNT."""
    missing = [count for count in SAT_COUNTS if count not in runs]
    if missing:
        raise BenchError("no run with SAT_COUNT " + ", ".join(str(count) for count in missing))
    return {name: sum(runs[count][name] for count in SAT_COUNTS) for name in FIGURES}


def run(out, count):
    image, log = out / f"logic_tb_sat{count}.vvp", out / f"logic_tb_sat{count}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_tb",
                               f"-Plogic_tb.SAT_COUNT={count}",
                               *[str(ROOT / source) for source in SOURCES]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    with open(log, "w") as stream:
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if ran.returncode != 0:
        raise BenchError(f"vvp failed (exit {ran.returncode}), see {log}")
    return text


def main(argv):
    if argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)

    runs, texts = {}, {}
    try:
        for count in SAT_COUNTS:
            texts[count] = run(out, count)
            if sat_count(texts[count]) != count:
                raise BenchError(f"the run of SAT_COUNT {count} reports SAT_COUNT {sat_count(texts[count])}")
            runs[count] = figures(texts[count])
        found = total(runs)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for count in SAT_COUNTS:
        for line in texts[count].splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"SAT_COUNT {count}: {line}")
        print(f"logic_bench: SAT_COUNT {count}, {runs[count]['checks']} checks, "
              f"{runs[count]['failures']} failures, {runs[count]['unknown_outputs']} unknown outputs")
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
