"""Power-down bench: a sleeping transient and a wake-and-sleep transient"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402
from alpmix.decks import simulate  # noqa: E402

T_SLEEP = 260e-9
SETTLE_REL = 0.01
SETTLE_ABS = 10e-9
SHUTDOWN_LIMIT = 100e-6
WAKING = ("lo", "tia", "bias", "logic", "ibias")
SLEEPING = ("lo", "tia", "bias", "logic", "seq", "ibias")


def sleep_current(data, level):
    """Currents of the sleeping copy with the LO pin at this level, in A, from the end of the transient.

    Each block is averaged over the last tenth of the run, and must agree with the tenth before
    within SETTLE_REL of the copy's total, so that a copy still drifting gives no figure.
    """
    t = data["time"]
    span = (t[-1] - t[0]) / 10
    currents, earlier = {}, {}
    for block in SLEEPING:
        column = data[f"{level}_{block}"]
        currents[block] = measure.mean_over(t, column, t[-1] - span, t[-1])
        earlier[block] = measure.mean_over(t, column, t[-1] - 2 * span, t[-1] - span)
    currents["total"] = sum(currents.values())
    drift = abs(currents["total"] - sum(earlier.values()))
    if drift > SETTLE_REL * abs(currents["total"]) + SETTLE_ABS:
        raise measure.MeasureError(f"the copy with the LO pin {level} still drifts by {drift * 1e9:.1f} nA")
    return currents


def off_current(data):
    """Currents of both sleeping copies by LO pin level, and the worse of their totals, in A."""
    currents = {level: sleep_current(data, level) for level in ("high", "low")}
    return currents, measure.worst([copy["total"] for copy in currents.values()], "max")


def shutdown(data):
    """Figures of the waking copy: active current before sleep, then every block off after en falls."""
    t = data["time"]
    vdd = float(data["supply"][0])
    if edges.crossings(t, data["ready"], vdd / 2, True, 0, T_SLEEP).size == 0:
        raise measure.MeasureError("ready never rose before sleep")
    figures = {"active_ma": 1e3 * sum(measure.mean_over(t, data[f"i_{block}"], T_SLEEP - 20e-9, T_SLEEP)
                                      for block in WAKING)}
    tail = t[-1] - 10e-9
    total = 0.0
    for block in WAKING:
        current = measure.mean_over(t, data[f"i_{block}"], tail, t[-1])
        total += current
        figures[f"shutdown_{block}_ua"] = current * 1e6
    figures["shutdown_ua"] = total * 1e6
    if total > SHUTDOWN_LIMIT:
        raise measure.MeasureError(f"{total * 1e6:.1f} uA still flows 20 ns after en fell")
    return figures


def main():
    folder = runlog.run_folder()
    try:
        # Sleep through a transient
        text = simulate(folder, "pdn_sleep")
        currents, worst = off_current(measure.read_table(os.path.join(folder, "pdn_sleep.dat")))
        for level, copy in currents.items():
            for block, current in copy.items():
                print(f"sleep_lo_{level}_{block}_ua = {current * 1e6:.4f}")

        # Wake, then sleep again
        wake_text = simulate(folder, "pdn_wake")
        for name, value in shutdown(measure.read_table(os.path.join(folder, "pdn_wake.dat"))).items():
            print(f"{name} = {value:.4f}")
        seconds = [float(value) for value in
                   re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text + wake_text)]
        print(f"off_current_ua = {worst * 1e6:.4f}")
        print(f"ngspice_s = {sum(seconds):.1f}")
    except measure.MeasureError as error:
        print(f"no figure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
