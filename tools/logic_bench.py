#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Icarus testbench of as_logic
# ============================================================================
"""Compile and run bench/logic_tb.sv in Icarus and print its figures.

Usage: logic_bench.py

Everything is written under $SIGNOFF_DIR, or build/logic when that is unset. The figures are
failures and unknown_outputs. The bench's own failures are figures, not an error, but a failed
compilation or simulation, or a log without its counts, exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/as_logic.sv", "bench/logic_channel.sv", "bench/logic_tb.sv"]


class BenchError(Exception):
    pass


def figures(text):
    """failures and unknown_outputs from the testbench's log, with its count of checks."""
    counts = re.search(r"^logic_tb: (\d+) checks, (\d+) unknown-output checks$", text, re.M)
    if not counts:
        raise BenchError("the log has no count of checks")
    checks, unknown_checks = int(counts[1]), int(counts[2])
    if checks == 0 or unknown_checks == 0:
        raise BenchError("no check ran")
    found = {}
    for name in ("failures", "unknown_outputs"):
        lines = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the log has {len(lines)} lines of {name}, not one")
        if not lines[0].isdigit():
            raise BenchError(f"unreadable {name}: {lines[0]}")
        found[name] = int(lines[0])
    if found["failures"] > checks or found["unknown_outputs"] > unknown_checks:
        raise BenchError("more failures than checks")
    return found


def main(argv):
    if argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    image, log = out / "logic_tb.vvp", out / "logic_tb.log"

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_tb",
                                   *[str(ROOT / source) for source in SOURCES]],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
        with open(log, "w") as stream:
            ran = subprocess.run(["vvp", "-n", str(image)], stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if ran.returncode != 0:
            raise BenchError(f"vvp failed (exit {ran.returncode}), see {log}")
        found = figures(text)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
