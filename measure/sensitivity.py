# ============================================================================
# sensitivity.py  smallest carrier with correct decisions
# ============================================================================
"""The sensitivity bench: one ngspice run in which a controller bisects the carrier level.

At each level the controller strobes MODE_HI after a spell at C-I = -15 dB, which must be
high, and again after a spell at -3 dB, which must be low. The figure is the smallest level
known to pass: the upper end of the last bracket.
"""

import os
import sys
from pathlib import Path

from measure import ngspice, search
from measure.waves import MeasureError, read_table

FAIL_END_DB = -10.0
PASS_END_DB = 14.0
RESOLUTION_DB = 0.25
CODE_STEP_DB = 1 / 16
HIGH_CI_DB = -15.0
LOW_CI_DB = -3.0
COLUMNS = ["level_db", "ci_db", "mode_hi", "strobe", "vdda"]


def levels(table):
    """[(level in dB re 1 mV, passed)] from the strobes, which come in pairs."""
    rows = search.strobed(table, ["level_db", "ci_db", "mode_hi"])
    if len(rows) % 2:
        raise MeasureError("a trial has only one of its two decisions")
    found = []
    for high, low in zip(rows[0::2], rows[1::2]):
        if abs(high["ci_db"] - HIGH_CI_DB) > 0.1 or abs(low["ci_db"] - LOW_CI_DB) > 0.1:
            raise MeasureError(f"a trial's decisions are at {high['ci_db']:.2f} and {low['ci_db']:.2f} dB, "
                               f"not at {HIGH_CI_DB:g} and {LOW_CI_DB:g} dB")
        if abs(high["level_db"] - low["level_db"]) > CODE_STEP_DB / 2:
            raise MeasureError("the carrier changed within a trial")
        found.append((high["level_db"], high["mode_hi"] > high["level"] and low["mode_hi"] <= low["level"]))
    return found


def smallest(found):
    """The smallest carrier in mV known to pass."""
    if not found:
        raise MeasureError("the controller made no trial")
    # A level that fails puts the smallest passing one above it.
    low, high = search.narrow([(level, not passed) for level, passed in found],
                              FAIL_END_DB, PASS_END_DB, RESOLUTION_DB, CODE_STEP_DB)
    if high >= PASS_END_DB:
        raise MeasureError(f"no level passed, up to {PASS_END_DB:g} dB re 1 mV")
    return 10 ** (high / 20)


def main():
    root = Path(__file__).resolve().parent.parent
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        job = ngspice.start(folder / "run", "sensitivity bench", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            ngspice.body(root, root / "bench" / "sensitivity.sp").replace(
                                f"{root}/build/sensitivity.vvp", "sensitivity.vvp"),
                            {"sensitivity.vvp": root / "build" / "sensitivity.vvp"})
        ngspice.finish(job, folder / "run")
        carrier_mv = smallest(levels(read_table(folder / "run" / "sensitivity.txt", COLUMNS)))
    except (KeyError, MeasureError) as error:
        print(f"sensitivity: error: {error}", file=sys.stderr)
        return 1
    print(f"carrier_mv = {carrier_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
