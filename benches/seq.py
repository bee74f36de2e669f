"""Sequencer logic bench"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = "rtl/alpmix_sequencer.sv"
BENCHES = {
    "bench": ("sim/alpmix_sequencer_tb.sv", ("checks", "failures")),
    "reset": ("sim/alpmix_sequencer_reset_tb.sv", ("samples", "wrong", "unknowns")),
}
TOP = "alpmix_sequencer"
OUTPUTS = ("bias_en", "drv_en", "tia_rst", "ready")
FLOP = re.compile(r"sg13g2_s?df")
PASS_THROUGH = re.compile(r"sg13g2_(inv|buf)_\d+$")


class BenchError(RuntimeError):
    """The bench could not give its figures."""


def summary(text, name):
    """Return the count that a bench printed once as 'name = N' on a line of its own."""
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one summary line for {name}, found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"garbled summary line for {name}: {found[0]!r}")
    return int(found[0])


def drivers(module):
    """Map each net bit to the cells that drive it, from the netlist's pin directions."""
    driven = {}
    for name, cell in module["cells"].items():
        directions = cell.get("port_directions")
        if not directions:
            raise BenchError(f"cell {name} ({cell['type']}) has no pin directions")
        for pin, bits in cell["connections"].items():
            if directions.get(pin) == "output":
                for bit in bits:
                    driven.setdefault(bit, []).append(cell)
    return driven


def unregistered_outputs(netlist, top=TOP, outputs=OUTPUTS):
    """Return the outputs not driven by a flop, either directly or through one inverter or buffer."""
    module = netlist["modules"][top]
    driven = drivers(module)
    failing = []
    for port in outputs:
        if port not in module["ports"]:
            raise BenchError(f"output {port} is missing from the netlist")
        for bit in module["ports"][port]["bits"]:
            cells = driven.get(bit, [])
            if len(cells) != 1:
                failing.append(port)
                continue
            cell = cells[0]
            if PASS_THROUGH.match(cell["type"]):
                inputs = [bits for pin, bits in cell["connections"].items()
                          if cell["port_directions"][pin] == "input"]
                sources = driven.get(inputs[0][0], []) if len(inputs) == 1 else []
                cell = sources[0] if len(sources) == 1 else None
            if cell is None or not FLOP.match(cell["type"]):
                failing.append(port)
    return failing


def run(command, log_path, **options):
    """Run a tool with its output in a log; fail the bench when it does not finish cleanly."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT, **options)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        sys.stderr.write(text[-2000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "seq")))
    os.makedirs(folder, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")

        # Compile and run both Icarus benches
        counts = {}
        for name, (source, keys) in BENCHES.items():
            image = os.path.join(folder, f"{name}.vvp")
            print(f"compiling the {name} testbench")
            run(["iverilog", "-g2012", "-o", image, RTL, source], os.path.join(folder, f"{name}_compile.log"))
            print(f"running the {name} testbench")
            text = run(["vvp", "-n", image], os.path.join(folder, f"{name}.log"))
            for key in keys:
                counts[f"{name}_{key}"] = summary(text, key)
        if counts["bench_checks"] == 0 or counts["reset_samples"] == 0:
            raise BenchError("a testbench made no checks")

        # Check that a flop drives every output of the kit-cell netlist
        print("synthesising to kit cells")
        netlist_path = os.path.join(folder, "alpmix_sequencer.json")
        run(["yosys", "-q", "-c", "scripts/synth_sequencer.tcl"], os.path.join(folder, "synth.log"),
            env=dict(os.environ, SEQUENCER_JSON=netlist_path))
        with open(netlist_path) as source:
            failing = unregistered_outputs(json.load(source))
        for port in failing:
            print(f"output {port} is not driven by a flop")
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"no figure: {error}")
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"checks = {counts['bench_checks'] + counts['reset_samples']}")
    print(f"bench_failures = {counts['bench_failures']}")
    print(f"reset_wrong = {counts['reset_wrong']}")
    print(f"unregistered_outputs = {len(failing)}")
    print(f"failures = {counts['bench_failures'] + counts['reset_wrong'] + len(failing)}")
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()
