"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit"""

import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def cell_pins(spice_path):
    """Map each kit cell to its SPICE pin order."""
    pins = {}
    with open(spice_path) as source:
        for line in source:
            match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def main(json_path, spice_path, top, out_path):
    with open(json_path) as source:
        module = json.load(source)["modules"][top]
    pins = cell_pins(spice_path)

    # Name every bit by its port, else by its number
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port if len(bits) == 1 else f"{port}_{index}"
    ports = [names[bit] for info in module["ports"].values() for bit in info["bits"]]

    def net(bit):
        if bit in ("0", "1"):
            raise SystemExit(f"constant bit {bit} left in the netlist; map it to a tie cell")
        return names.get(bit, f"n{bit}")

    # Write one instance a cell, pins in the kit's order
    lines = [f"* {top} in kit cells, written by scripts/netlist_to_spice.py from {json_path}",
             f".subckt {top}_cells {' '.join(ports)} vdd vss"]
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} is not in {spice_path}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"pin {pin} of {name} ({kind}) is unconnected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_cells")
    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"wrote {out_path}: {len(module['cells'])} cells")


if __name__ == "__main__":
    main(*sys.argv[1:5])
