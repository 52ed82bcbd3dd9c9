# ============================================================================
# ngspice.py  running decks for the command benches
# ============================================================================
"""Decks that a command bench builds: the sign-off header and netlist first, then the body.

A body's relative includes are taken from the deck's folder, and $ROOT is the root. ngspice
keeps the first definition of a subcircuit, so the netlist's cells win over a body's own copies.
"""

import re
import subprocess
from pathlib import Path

from measure.waves import MeasureError

FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                    r"could not find a valid modelname|unable to open", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def body(root, deck):
    """The deck without its title, with $ROOT and its relative includes made absolute."""
    deck = Path(deck)
    text = "\n".join(deck.read_text().split("\n")[1:]).replace("$ROOT", str(root))

    def absolute(match):
        return f"{match[1]}{(deck.parent / match[2]).resolve()}"

    return re.sub(r"(?im)^(\.include\s+['\"]?)([^/'\"\s][^'\"\s]*)", absolute, text)


def start(folder, title, header, netlist, text, links=()):
    """Write run.sp in folder and start ngspice on it. links maps a name in folder to a file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, target in dict(links).items():
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(target)
    (folder / "run.sp").write_text(f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{text}\n")
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(job, folder):
    """Wait for a started run; return its log text, or raise if ngspice failed."""
    process, log = job
    code = process.wait()
    log.close()
    text = (Path(folder) / "run.log").read_text(errors="replace")
    if code != 0 or FAILED.search(text):
        raise MeasureError(f"ngspice failed; see {Path(folder) / 'run.log'}")
    return text


def values(text):
    """{name: last value} of the 'name = number' lines of a log."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    return found
