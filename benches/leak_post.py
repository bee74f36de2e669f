"""LO leakage at the RF port, untrimmed"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

F_LO = 867.84e6 / 2
T_END = 260e-9
PERIODS = 22


def leak_figures(data):
    """Leakage figures, by name, from the bench's table."""
    t = data["time"]
    vdd = float(data["supply"][-1])

    # Window whole LO periods after ready
    t0 = T_END - PERIODS / F_LO
    ready_at = edges.crossings(t, data["ready"], vdd / 2, True)
    if ready_at.size == 0 or ready_at[0] >= t0:
        raise measure.MeasureError("ready did not rise before the window")
    for index in range(4):
        name = f"ph{index}"
        swing = data[name][t >= t0].max() - data[name][t >= t0].min()
        if swing < vdd / 2:
            raise measure.MeasureError(f"{name} swings only {swing:.3f} V")

    # Take the LO fundamental at the port
    leak = measure.phasor(t, data["rf"], F_LO, t0, T_END)
    return {"window_start_ns": t0 * 1e9,
            "leak_amplitude_uv": abs(leak) * 1e6,
            "untrimmed_dbm": measure.dbm(abs(leak))}


def main(folder):
    print(f"reading {folder}/leak.dat")
    data = measure.read_table(os.path.join(folder, "leak.dat"))
    for name, value in leak_figures(data).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    runlog.post(main)
