#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py  synthesised logic to a SPICE subcircuit
# ============================================================================
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

Usage: netlist_spice.py NETLIST.json KIT_CELLS.spice TOP OUT.spice

Each cell's port order is taken from the kit's SPICE. The supplies of every cell are tied to
the subcircuit's VDDD and VSS. A bus bit A[2] becomes the port A_2.
"""

import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(path).read_text(errors="replace")):
        ports[match[1]] = match[2].split()
    return ports


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    netlist, kit, top, out = argv
    design = json.loads(Path(netlist).read_text())
    if top not in design.get("modules", {}):
        print(f"netlist_spice: {netlist} has no module {top}", file=sys.stderr)
        return 1
    module, ports = design["modules"][top], kit_ports(kit)

    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            names.setdefault(bit, re.sub(r"[^\w]", "_", label))

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError(f"a constant {bit} reaches a cell pin; map constants to tie cells first")
        return names.get(bit, f"n{bit}")

    pins = []
    for name, port in module["ports"].items():
        pins += [name if len(port["bits"]) == 1 else f"{name}_{index}" for index in reversed(range(len(port["bits"])))]
    lines = [f"* Written by tools/netlist_spice.py from {Path(netlist).name}; do not edit.",
             f".subckt {top} {' '.join(pins)} VDDD VSS"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in ports:
            print(f"netlist_spice: cell type {cell['type']} is not in {kit}", file=sys.stderr)
            return 1
        nodes = []
        for pin in ports[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                print(f"netlist_spice: pin {pin} of {name} ({cell['type']}) is unconnected", file=sys.stderr)
                return 1
        lines.append(f"X{number} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {top}")
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
