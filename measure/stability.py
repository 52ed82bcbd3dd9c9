# ============================================================================
# stability.py  least phase margin over every feedback loop
# ============================================================================
"""The stability bench: each block's loop-gain deck, a few at a time, then the least margin.

Each deck prints its block's least margin under the name in DECKS.
"""

import math
import os
import sys
from pathlib import Path

from measure import ngspice
from measure.waves import MeasureError

DECKS = {"stab_lpf": "pm_lpf_deg", "stab_amp": "pm_amp_deg", "stab_core": "pm_core_deg",
         "stab_satdet": "pm_satdet_deg"}

# decks running at once
WORKERS = 3


def least(margins):
    """The smallest margin; every one must be a finite number."""
    if not margins:
        raise MeasureError("no loop was measured")
    for name, value in margins.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    return min(margins.values())


def main():
    root = Path(__file__).resolve().parent.parent
    try:
        folder, header, netlist = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        decks = list(DECKS)
        jobs = {}
        margins = {}
        for index, (deck, figure) in enumerate(DECKS.items()):
            for waiting in decks[:index + WORKERS]:
                if waiting not in jobs:
                    jobs[waiting] = ngspice.start(folder / waiting, f"{waiting} in the stability bench", header,
                                                  netlist, ngspice.body(root, root / "bench" / f"{waiting}.sp"))
            found = ngspice.values(ngspice.finish(jobs[deck], folder / deck))
            if figure not in found:
                raise MeasureError(f"{deck} printed no {figure}; see {folder / deck / 'run.log'}")
            margins[figure] = found[figure]
        figures = {**margins, "pm_min_deg": least(margins)}
    except (KeyError, MeasureError) as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
