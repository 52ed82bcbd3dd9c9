#!/usr/bin/env python3
# ============================================================================
# results_table.py  README results table from a sign-off report
# ============================================================================
"""Print the Markdown table of results from the spec folder of a signoff run.

Usage: results_table.py FOLDER [CONFIG ...]

FOLDER holds spec/table.md and spec/values.csv. The limits and statuses are copied from
table.md, whose rows are found by the about text of the configurations (default: the
locked limits and signoff/alarmsense.toml).

Each row gets its worst figure at each corner; a row judged over mismatch samples gets the
two ends of its statistic in the tt column. The From column adds "extracted core" where the
bench's runs read Magic's extraction of a drawn block.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# The stability bench probes the core's loop in the schematic of as_preamp, so its figure is
# schematic even though the extracted core is in its runs' cells.
SCHEMATIC_PROBES = {"stability"}


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec = Path(argv[0]) / "spec"
    configs = argv[1:] or ["signoff/alarmsense.limits.toml", "signoff/alarmsense.toml"]
    try:
        table = (spec / "table.md").read_text().splitlines()
        values = list(csv.DictReader(open(spec / "values.csv")))
        rows_of = [row for path in configs for row in tomllib.loads(Path(path).read_text()).get("spec", [])]
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    header = [cell.strip() for cell in table[0].strip("|").split("|")]
    rows = [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in table[2:] if line.startswith("|")]
    names = list(dict.fromkeys(value["row"] for value in values))
    text = {row["name"]: row.get("about", "") for row in rows_of}
    bench_of = {row["name"]: row.get("figure", "").split(".")[0] for row in rows_of}
    about = {name: next((row for row in rows if row["Row"] == text.get(name)), {}) for name in names}

    print("| Row | Limit | " + " | ".join(CORNERS) + " | Unit | From | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for name in names:
        mine = [value for value in values if value["row"] == name]
        cells = []
        for corner in CORNERS:
            found = [float(value["value"]) for value in mine if value["where"].split(",")[0].split()[0] == corner]
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g}")
        row = about.get(name, {})
        bench = bench_of.get(name, "")
        core = bench not in SCHEMATIC_PROBES and extracted(spec / bench)
        source = mine[0]["netlist"] + (", extracted core" if core else "")
        print(f"| {name} | {row.get('Limit', '')} | " + " | ".join(cells) +
              f" | {mine[0]['unit']} | {source} | {row.get('Status', '')} |")
    return 0


def extracted(bench):
    """True where a run of the bench read a netlist that Magic extracted."""
    return any("extracted by Magic" in cells.read_text(errors="replace") for cells in bench.glob("*/cells.spice"))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
