"""LO leakage at the RF port, untrimmed"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import gates, measure, runlog  # noqa: E402

F_LO = 867.84e6 / 2
T_END = 180e-9
PERIODS = 22


def leak_figures(data):
    """Leakage figures, by name, from the bench's table."""
    t = data["time"]
    vdd = float(data["supply"][-1])

    # Window whole LO periods at the end of the run, once the switching has settled
    # The bench wakes the core by sources (benches/awake.inc), with no ready to read, so the gates
    # must be seen to swing.
    t0 = T_END - PERIODS / F_LO
    if t[-1] < T_END - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window does")
    gates.check_swing(data, vdd, t0)

    # Take the LO fundamental at the port
    leak = measure.phasor(t, data["rf"], F_LO, t0, T_END)
    return {"window_start_ns": t0 * 1e9,
            "leak_amplitude_uv": abs(leak) * 1e6,
            "untrimmed_dbm": measure.dbm(abs(leak))}


if __name__ == "__main__":
    runlog.post(runlog.table_figures("leak.dat", leak_figures, 3))
