# ============================================================================
# threshold.py  MODE_HI threshold by in-run bisection
# ============================================================================
"""The threshold bench: two ngspice runs, rising trials from MODE_LO and falling trials from
MODE_HI, each with the bisection controller in the run. This module builds and starts both
decks, reads the trials back and recomputes the bisection from them.
"""

import os
import sys
from pathlib import Path

from measure import ngspice, search
from measure.waves import MeasureError, read_table

LOW_END_DB = -15.0
HIGH_END_DB = -3.0
RESOLUTION_DB = 0.25
CODE_STEP_DB = 1 / 32


def trials(table):
    """[(C-I, MODE_HI high)] read just before each rising edge of the controller's strobe."""
    return [(row["ci_db"], row["mode_hi"] > row["level"]) for row in search.strobed(table, ["ci_db", "mode_hi"])]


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
    # MODE_HI at a trial puts the switching point above it, for either direction.
    low, high = search.narrow(rest, LOW_END_DB, HIGH_END_DB, RESOLUTION_DB, CODE_STEP_DB)
    return 0.5 * (low + high)


def analyse(rise_table, fall_table):
    rise = bisect(trials(rise_table), falling=False)
    fall = bisect(trials(fall_table), falling=True)
    return {"rise_db": rise, "fall_db": fall, "hysteresis_db": fall - rise}


# ---- running the two decks --------------------------------------------------

COLUMNS = ["ci_db", "mode_hi", "strobe", "vdda"]


def run(root, folder, header, netlist):
    jobs = {}
    for direction in ("rise", "fall"):
        text = ngspice.body(root, root / "bench" / "threshold.sp")
        # ngspice lowers the case of a sim_args path, so the controller is linked in lower case.
        controller = f"threshold_{direction}.vvp"
        text = text.replace(f"{root}/build/SEARCH.vvp", controller)
        jobs[direction] = ngspice.start(folder / direction, f"threshold bench, {direction} trials", header, netlist,
                                        text, {controller: root / "build" / controller})
    tables = {}
    for direction, job in jobs.items():
        ngspice.finish(job, folder / direction)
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
