#!/usr/bin/env python3
# ============================================================================
# decision_map.py  model decision map over C-I and carrier
# ============================================================================
"""Sweeps the fitted model over a grid of C-I, carrier level and gain and writes MODE_HI as a table.

Each point holds its tones for 16 us from rest with HYS low, so the map is the decision
from MODE_LO, with the idle and saturation flags included. The model holds GAIN where it is
set, so each point also says whether the logic keeps that gain there: low gain goes up when
the idle flag is set, and high gain comes down when SAT_S is.
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CI_DB = [-20 + step for step in range(21)]
CARRIER_MV = [0.5, 0.7, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 14, 20, 28, 40]
GAINS = (0, 1)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def sweep(parameters, folder):
    model.compile_model(ROOT, folder)
    rows = []
    for gain in GAINS:
        for carrier_mv in CARRIER_MV:
            for ci_db in CI_DB:
                found = model.model_trial(ROOT, folder, parameters, carrier_mv * 1e-3, ci_db, ci_db, gain)
                for name in ("trial_idle", "trial_sat_s"):
                    if name not in found:
                        raise MeasureError(f"the model trial printed no {name}")
                leaving = found["trial_sat_s"] if gain else found["trial_idle"]
                rows.append((carrier_mv, ci_db, gain, int(found["trial_mode_hi"] > 0.5), int(leaving <= 0.5)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fit", required=True, help="fit.json of a model bench run")
    parser.add_argument("--run", required=True, help="the command that made the fit, for the table's header")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--work", default="build/decision_map")
    arguments = parser.parse_args()

    try:
        fit = json.loads(Path(arguments.fit).read_text())
        parameters = fit["parameters"]
        rows = sweep(parameters, Path(arguments.work).resolve())
    except (OSError, KeyError, ValueError, MeasureError) as error:
        print(f"decision_map: error: {error}", file=sys.stderr)
        return 1

    lines = [f"# decision map of model/alarmsense.va, written by tools/decision_map.py",
             f"# fit from `{arguments.run}` at corner {fit.get('corner', '?')}, commit {commit()}, schematic with the extracted core",
             "# mode_hi is the model's MODE_HI after 16 us of both tones from rest with HYS low and GAIN held at gain;",
             "# kept is 1 where the logic keeps that gain (low: idle flag clear; high: SAT_S clear)",
             "carrier_mv,ci_db,gain,mode_hi,kept"]
    lines += [f"{carrier_mv:g},{ci_db:g},{gain},{mode_hi},{kept}" for carrier_mv, ci_db, gain, mode_hi, kept in rows]
    Path(arguments.csv).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
