"""Power-down bench figures"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

T_SLEEP = 230e-9
SHUTDOWN_LIMIT = 100e-6
BLOCKS = ("lo", "tia", "bias", "logic", "ibias", "seq")


def sleep_states(folder):
    """Return the currents of each solved sleeping state, in uA, by LO level."""
    with open(os.path.join(folder, "run.log")) as log:
        lines = [line for line in log if line.startswith("sleep ")]
    states = {}
    for line in lines:
        words = line.split()
        if len(words) != 16:
            raise measure.MeasureError(f"garbled sleep line: {line.strip()}")
        try:
            values = dict(zip(words[2::2], (float(word) for word in words[3::2])))
        except ValueError as error:
            raise measure.MeasureError(f"garbled sleep line: {line.strip()}") from error
        states[words[1]] = values
    if set(states) != {"lo_low", "lo_high"}:
        raise measure.MeasureError(f"sleeping states found: {sorted(states)}")
    return states


def main(folder):
    print(f"reading {folder}/pdn.dat")
    data = measure.read_table(os.path.join(folder, "pdn.dat"))
    t = data["time"]
    vdd = float(data["supply"][0])

    # Show the active state before sleep
    if edges.crossings(t, data["ready"], vdd / 2, True, 0, T_SLEEP).size == 0:
        raise measure.MeasureError("ready never rose before sleep")
    active = measure.mean_over(t, data["idd"], T_SLEEP - 20e-9, T_SLEEP)
    print(f"active_ma = {active * 1e3:.4f}")

    # Show that every block turned off after en fell
    tail = t[-1] - 20e-9
    for block in BLOCKS:
        current = measure.mean_over(t, data[f"i_{block}"], tail, t[-1])
        print(f"shutdown_{block}_ua = {current * 1e6:.4f}")
    shutdown = measure.mean_over(t, data["idd"], tail, t[-1])
    print(f"shutdown_ua = {shutdown * 1e6:.4f}")
    if shutdown > SHUTDOWN_LIMIT:
        raise measure.MeasureError(f"{shutdown * 1e6:.1f} uA still flows 50 ns after en fell")

    # Take the worst solved sleeping state
    states = sleep_states(folder)
    for level, values in sorted(states.items()):
        for block in BLOCKS:
            print(f"sleep_{level}_{block}_ua = {values[block + '_ua']:.4f}")
    worst = measure.worst([values["total_ua"] for values in states.values()], "max")
    print(f"off_current_ua = {worst:.4f}")


if __name__ == "__main__":
    runlog.post(main)
