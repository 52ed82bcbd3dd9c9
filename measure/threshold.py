# ============================================================================
# threshold.py  MODE_HI threshold by in-run bisection
# ============================================================================
"""The threshold bench: two ngspice runs, rising trials from MODE_LO and falling trials from
MODE_HI, each with the bisection controller in the run. This module builds and starts both
decks, reads the trials back and recomputes the bisection from them.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waves import MeasureError, crossings, read_table, value_at

LOW_END_DB = -15.0
HIGH_END_DB = -3.0
RESOLUTION_DB = 0.25
CODE_STEP_DB = 1 / 32
LOOK_BACK = 20e-9


def trials(table):
    """[(C-I, MODE_HI high)] read just before each rising edge of the controller's strobe."""
    scale = table["scale"]
    level = 0.5 * max(table["vdda"])
    found = []
    for time, sense in crossings(scale, table["strobe"], level):
        if sense > 0:
            when = max(scale[0], time - LOOK_BACK)
            found.append((value_at(scale, table["ci_db"], when), value_at(scale, table["mode_hi"], when) > level))
    return found


def bisect(found, falling):
    """Midpoint of the last bracket, after checking that each trial is the bracket's middle."""
    if not found:
        raise MeasureError("the controller made no trial")
    home_db, home_high = (LOW_END_DB, True) if falling else (HIGH_END_DB, False)
    (start_db, start_high), rest = found[0], found[1:]
    if abs(start_db - home_db) > CODE_STEP_DB:
        raise MeasureError(f"the first trial is at {start_db:.3f} dB, not at {home_db:g} dB")
    if start_high != home_high:
        raise MeasureError(f"MODE_HI is {'high' if start_high else 'low'} at {home_db:g} dB before any trial; "
                           "the two paths may be swapped")
    low, high = LOW_END_DB, HIGH_END_DB
    for ci_db, mode_high in rest:
        if high - low <= RESOLUTION_DB:
            raise MeasureError("the controller went on after the bracket was narrow enough")
        middle = 0.5 * (low + high)
        if abs(ci_db - middle) > CODE_STEP_DB:
            raise MeasureError(f"a trial at {ci_db:.3f} dB is not the middle of [{low:.3f}, {high:.3f}]")
        if mode_high:
            low = middle
        else:
            high = middle
    if high - low > RESOLUTION_DB:
        raise MeasureError(f"the bisection stopped at a bracket of {high - low:.3f} dB")
    return 0.5 * (low + high)


def analyse(rise_table, fall_table):
    rise = bisect(trials(rise_table), falling=False)
    fall = bisect(trials(fall_table), falling=True)
    return {"rise_db": rise, "fall_db": fall, "hysteresis_db": fall - rise}


# ---- running the two decks --------------------------------------------------

COLUMNS = ["ci_db", "mode_hi", "strobe", "vdda"]
FAILED = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command", re.I | re.M)


def deck(root, direction, header, netlist):
    body = (root / "bench" / "threshold.sp").read_text()
    body = body.replace("threshold_DIRECTION.vvp", f"threshold_{direction}.vvp")
    lines = body.split("\n")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]).replace("$ROOT", str(root))


def run(root, folder, header, netlist):
    jobs = {}
    for direction in ("rise", "fall"):
        place = folder / direction
        place.mkdir(parents=True, exist_ok=True)
        # ngspice lowers the case of a sim_args path, so the controller is linked in lower case.
        link = place / f"threshold_{direction}.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(root / "build" / f"threshold_{direction}.vvp")
        (place / "run.sp").write_text(deck(root, direction, header, netlist).replace(
            f"$ROOT/build/threshold_{direction}.vvp", f"threshold_{direction}.vvp"))
        log = open(place / "run.log", "w")
        jobs[direction] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT), log)
    tables = {}
    for direction, (process, log) in jobs.items():
        code = process.wait()
        log.close()
        text = (folder / direction / "run.log").read_text(errors="replace")
        if code != 0 or FAILED.search(text):
            raise MeasureError(f"ngspice failed in the {direction} run; see {folder / direction / 'run.log'}")
        tables[direction] = read_table(folder / direction / "threshold.txt", COLUMNS)
    return tables


def main():
    root = Path(__file__).resolve().parent.parent
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        tables = run(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        figures = analyse(tables["rise"], tables["fall"])
    except (KeyError, MeasureError) as error:
        print(f"threshold: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
