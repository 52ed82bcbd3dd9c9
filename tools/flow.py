#!/usr/bin/env python3
# ============================================================================
# flow.py  as_logic through the stock OpenROAD flow
# ============================================================================
"""Run flow/config.mk through the stock flow at $FLOW_HOME and print its figures.

Usage: flow.py [--reports-only]

Everything is written under $SIGNOFF_DIR, or build/flow when that is unset. The figures are
route_violations, from the detailed router's DRC report, and worst_slack_ns, the worst setup
or hold slack at the slow and fast corners with the derate, from OpenSTA on 6_final.odb.
--reports-only reads the reports of the last run again.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


# ---- report parsers ----------------------------------------------------------
def route_violations(report, log):
    """Violations in the DRC report, which must agree with the router's last count."""
    if not Path(report).is_file():
        raise FlowError(f"no DRC report {report}")
    if not Path(log).is_file():
        raise FlowError(f"no detailed routing log {log}")
    listed = sum(1 for line in Path(report).read_text(errors="replace").splitlines()
                 if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", Path(log).read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log} gives no count of violations")
    if listed != int(counts[-1]):
        raise FlowError(f"{report} lists {listed} violations, the router counted {counts[-1]}")
    return listed


SLACK_LINE = re.compile(r"^slack (\w+) (\w+) = (\S+)\s*$")


def worst_slack(text):
    """Worst of the setup and hold slacks at each corner, from the lines that sta.tcl prints."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        try:
            found[(check, corner)] = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line.strip()}") from None
    missing = [f"{check} {corner}" for corner in CORNERS for check in CHECKS
               if (check, corner) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    values = [found[(check, corner)] for corner in CORNERS for check in CHECKS]
    if any(value != value or abs(value) > 1e6 for value in values):
        raise FlowError("a slack is not a number (an unconstrained path)")
    return min(values), found


# ---- flow --------------------------------------------------------------------
def paths(out):
    work = out / "work"
    tail = Path("sky130hd") / "as_logic" / "base"
    return {
        "work":    work,
        "results": work / "results" / tail,
        "reports": work / "reports" / tail,
        "logs":    work / "logs" / tail,
    }


def run_flow(out, where):
    where["work"].mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")

    # The flow runs from its own work folder, so nothing is written under FLOW_HOME.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={where['work']}",
               f"ALARMSENSE_ROOT={ROOT}", "NUM_CORES=1", "finish"]
    with open(out / "flow_make.log", "w") as log:
        done = subprocess.run(command, cwd=where["work"], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped (exit {done.returncode}), see {out / 'flow_make.log'}")


def run_sta(out, where):
    final = where["results"] / "6_final.odb"
    spef = where["results"] / "6_final.spef"
    sdc = where["results"] / "6_final.sdc"
    for needed in (final, spef, sdc):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    environment = dict(os.environ, FINAL_ODB=str(final), FINAL_SPEF=str(spef), FINAL_SDC=str(sdc),
                       SLOW_LIB=str(kit / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
                       FAST_LIB=str(kit / "sky130_fd_sc_hd__ff_100C_1v95.lib"))
    with open(out / "sta.log", "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(ROOT / "flow" / "sta.tcl")],
                              env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA stopped (exit {done.returncode}), see {out / 'sta.log'}")
    return (out / "sta.log").read_text(errors="replace")


def main(argv):
    reports_only = argv == ["--reports-only"]
    if argv and not reports_only:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    where = paths(out)

    try:
        if not reports_only:
            run_flow(out, where)
            sta = run_sta(out, where)
        else:
            sta = (out / "sta.log").read_text(errors="replace") if (out / "sta.log").is_file() else ""
        violations = route_violations(where["reports"] / "5_route_drc.rpt",
                                      where["logs"] / "5_2_route.log")
        slack, found = worst_slack(sta)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        print(f"flow: {corner} setup {found[('setup', corner)]:.3f} ns, hold {found[('hold', corner)]:.3f} ns")
    print(f"flow: {(used.ru_utime + used.ru_stime) / 60:.1f} CPU minutes")
    print(f"route_violations = {violations}")
    print(f"worst_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
