# ============================================================================
# ngspice.py  running decks for the command benches
# ============================================================================
"""Decks that a command bench builds: the sign-off header and netlist first, then the body.

A body's relative includes are read in, and $ROOT is the root. ngspice keeps the first
definition of a subcircuit, so the netlist's cells win over a body's own copies.
"""

import re
import subprocess
from pathlib import Path

from measure.waves import MeasureError

FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|"
                    r"could not find a valid modelname|unable to open", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


INCLUDE = re.compile(r"""^\.include\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)


def body(root, deck, inside=()):
    """The deck without its title, with $ROOT made absolute and the project's own includes
    read in. ngspice resolves a nested include against the wrong folder, so each relative
    include is taken from the folder of the file that names it, as sign-off does for decks."""
    deck = Path(deck).resolve()
    if deck in inside:
        raise MeasureError(f"{deck} includes itself")
    lines = deck.read_text().replace("$ROOT", str(root)).split("\n")
    kept = []
    for line in lines if inside else lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and not match[1].startswith("/"):
            kept.append(body(root, deck.parent / match[1], (*inside, deck)))
        else:
            kept.append(line)
    return "\n".join(kept)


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
