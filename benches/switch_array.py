"""Switch array wiring and on-resistance, one path at a time"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog, wiring  # noqa: E402
from alpmix.decks import simulate  # noqa: E402

CELL = "alpmix_switch_array"
PATHS = ("ip", "qn", "in", "qp")
PORTS = (["rf_node"] + [f"ph{index}" for index in range(4)] + [f"bb_{path}" for path in PATHS]
         + [f"code_{path}{bit}" for path in PATHS for bit in range(4, -1, -1)] + ["vss"])
CHANNEL = {"rf_node"} | {f"bb_{path}" for path in PATHS}
STEP_AT = 1e-12


def prepare(netlist, folder):
    """Write the shorted copy and the probed copies of the cell; return each phase's farthest gate and its resistance."""
    cell = wiring.read_cell(netlist, CELL)
    if cell.ports != PORTS:
        raise measure.MeasureError(f"{CELL} has ports {' '.join(cell.ports)}")
    parts = [wiring.copy(cell, f"{CELL}_bare")]
    gates = {}
    for index in range(4):
        node, ohms = wiring.farthest_gate(cell, f"ph{index}", CHANNEL)
        gates[index] = (node, ohms)
        parts.append(wiring.copy(cell, f"{CELL}_far{index}", kept=[f"ph{index}"], probe=node))
    with open(os.path.join(folder, "array_cells.spice"), "w") as out:
        out.write("* Copies of the extracted switch array\n" + "".join(parts))
    return gates


def path_figures(text):
    """On-resistance of each path and the part of it in the wiring."""
    names = [f"{kind}_{path}" for kind in ("ext", "bare") for path in PATHS]
    values = wiring.log_figures(text, names)
    figures = {}
    for path in PATHS:
        extracted, shorted = values[f"ext_{path}"], values[f"bare_{path}"]
        if not (0 < shorted < 1e6 and 0 < extracted < 1e6):
            raise measure.MeasureError(f"path {path} does not conduct ({extracted:.4g} and {shorted:.4g} ohm)")
        figures[f"rsw_{path}_ohm"] = extracted
        figures[f"wiring_{path}_ohm"] = extracted - shorted
    return figures


def delays(table, vdd, start=STEP_AT):
    """Half-swing delay from each phase pin to its probed gate, in ps."""
    result = {}
    for index in range(4):
        pin = edges.crossings(table["time"], table[f"pin{index}"], vdd / 2, True)
        far = edges.crossings(table["time"], table[f"far{index}"], vdd / 2, True)
        if len(pin) != 1 or len(far) != 1:
            raise measure.MeasureError(f"ph{index}: the step and its gate must each cross half swing once")
        if pin[0] < start:
            raise measure.MeasureError(f"ph{index}: the pin crosses half swing before its step")
        if far[0] < pin[0]:
            raise measure.MeasureError(f"ph{index}: the gate crosses half swing before its pin")
        result[index] = (far[0] - pin[0]) * 1e12
    return result


def worst(figures):
    """The worst path and the worst phase of each figure."""
    return {"rsw_worst_ohm": measure.worst([figures[f"rsw_{path}_ohm"] for path in PATHS]),
            "wiring_worst_ohm": measure.worst([figures[f"wiring_{path}_ohm"] for path in PATHS]),
            "gate_worst_ohm": measure.worst([figures[f"gate_ph{index}_ohm"] for index in range(4)]),
            "gate_delay_worst_ps": measure.worst([figures[f"gate_delay_ph{index}_ps"] for index in range(4)])}


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"SIGNOFF_VDD is {text!r}, not a supply") from None


def main():
    folder = runlog.run_folder()
    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise measure.MeasureError("SIGNOFF_NETLIST is not set")
        vdd = supply()
        print(f"reading the wiring of {CELL} from {netlist}")
        gates = prepare(netlist, folder)

        # Paths: as extracted, then with every wiring resistor shorted
        figures = path_figures(simulate(folder, "array_dc"))

        # The farthest gate is the main-switch gate with the most wiring resistance from its phase pin, and its
        # delay is the half-swing delay of a 0.1 ps step at the pin, with the other nets' wiring shorted.
        simulate(folder, "array_delay")
        steps = delays(measure.read_table(os.path.join(folder, "array_delay.dat")), vdd)
        for index, (node, ohms) in gates.items():
            print(f"ph{index} farthest main gate {node}")
            figures[f"gate_ph{index}_ohm"] = ohms
            figures[f"gate_delay_ph{index}_ps"] = steps[index]

        figures.update(worst(figures))
    except measure.MeasureError as error:
        print(f"no figure: {error}")
        sys.exit(1)
    print("figures of the extracted array")
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")


if __name__ == "__main__":
    main()
