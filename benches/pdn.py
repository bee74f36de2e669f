"""Power-down bench: a sleeping operating point and a wake-and-sleep transient"""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
T_SLEEP = 210e-9
SHUTDOWN_LIMIT = 100e-6
WAKING = ("lo", "tia", "bias", "logic", "ibias")
SLEEPING = ("lo", "tia", "bias", "logic", "seq", "ibias")


def expand(path):
    """Return a deck's text with $ROOT set and the project's includes inlined."""
    lines = []
    with open(path) as deck:
        for line in deck:
            line = line.replace("$ROOT", ROOT)
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1).startswith(ROOT):
                lines.append(expand(match.group(1)))
            else:
                lines.append(line)
    return "".join(lines)


def simulate(folder, name):
    """Run one deck of the bench on the netlist and models that signoff supplies."""
    text = expand(os.path.join(ROOT, "benches", f"{name}.sp"))
    title, body = text.split("\n", 1)
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
              f".include {KIT_CELLS}"]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as out:
        out.write("\n".join([title, *header, body]))
    log = os.path.join(folder, f"{name}.log")
    print(f"running ngspice on {deck}")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        raise measure.MeasureError(f"ngspice failed on {deck}; see {log}")
    return text


def printed(text, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"{name} is not a number: {found[0]}") from error


def sleep_current(text, level):
    """Currents of the sleeping copy with the LO pin at this level, in A."""
    currents = {block: printed(text, f"{level}_{block}") for block in SLEEPING}
    currents["total"] = sum(currents.values())
    return currents


def shutdown(folder):
    """Check the waking copy: ready, then every block off after en falls."""
    data = measure.read_table(os.path.join(folder, "pdn_wake.dat"))
    t = data["time"]
    vdd = float(data["supply"][0])
    if edges.crossings(t, data["ready"], vdd / 2, True, 0, T_SLEEP).size == 0:
        raise measure.MeasureError("ready never rose before sleep")
    active = sum(measure.mean_over(t, data[f"i_{block}"], T_SLEEP - 20e-9, T_SLEEP) for block in WAKING)
    print(f"active_ma = {active * 1e3:.4f}")
    tail = t[-1] - 10e-9
    total = 0.0
    for block in WAKING:
        current = measure.mean_over(t, data[f"i_{block}"], tail, t[-1])
        total += current
        print(f"shutdown_{block}_ua = {current * 1e6:.4f}")
    print(f"shutdown_ua = {total * 1e6:.4f}")
    if total > SHUTDOWN_LIMIT:
        raise measure.MeasureError(f"{total * 1e6:.1f} uA still flows 20 ns after en fell")


def main():
    folder = runlog.run_folder()
    try:
        # Sleep from the operating point
        text = simulate(folder, "pdn_sleep")
        totals = []
        for level in ("high", "low"):
            currents = sleep_current(text, level)
            for block, current in currents.items():
                print(f"sleep_lo_{level}_{block}_ua = {current * 1e6:.4f}")
            totals.append(currents["total"])

        # Wake, then sleep again
        wake_text = simulate(folder, "pdn_wake")
        shutdown(folder)
        seconds = [float(value) for value in
                   re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text + wake_text)]
        print(f"off_current_ua = {measure.worst(totals, 'max') * 1e6:.4f}")
        print(f"ngspice_s = {sum(seconds):.1f}")
    except measure.MeasureError as error:
        print(f"no figure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
