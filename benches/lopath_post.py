"""LO path bench figures from the transient"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, gates, measure, runlog  # noqa: E402

F_LO_INPUT = 867.84e6
T_END = 30e-9
PERIODS = 4


def lopath_figures(data):
    """Gate timing, divider duty, header droop and currents of the LO path, by name."""
    t = data["time"]
    vdd = float(data["supply"][-1])

    # Place the window on the last divided periods
    t0 = T_END - PERIODS * 2 / F_LO_INPUT
    figures = {"window_start_ns": t0 * 1e9}

    # Time the gates against the switch threshold
    threshold = measure.mean_over(t, data["threshold"], t0, T_END)
    figures.update(gates.gate_timing(data, threshold, t0, T_END))
    if figures["gate_high_v"] < 0.8 * vdd:
        raise measure.MeasureError(f"switch gates reach only {figures['gate_high_v']:.3f} V")
    figures["threshold_fraction"] = threshold / figures["gate_high_v"]

    # Check the divider clock and the quadrature outputs
    figures["clk_duty_error_ps"] = edges.duty_error(t, data["clk"], vdd / 2, t0, T_END) * 1e12
    figures["divider_duty_error_ps"] = 1e12 * max(abs(edges.duty_error(t, data[name], vdd / 2, t0, T_END))
                                                  for name in ("di", "dib", "dq", "dqb"))

    # Take the header drop and the currents
    rail = data["rail"]
    inside = (t >= t0) & (t <= T_END)
    figures["header_droop_mv"] = (vdd - measure.mean_over(t, rail, t0, T_END)) * 1e3
    figures["header_droop_peak_mv"] = (vdd - float(np.min(rail[inside]))) * 1e3
    figures["lo_path_ma"] = measure.mean_over(t, data["i_lo"], t0, T_END) * 1e3
    figures["divider_ma"] = measure.mean_over(t, data["i_div"], t0, T_END) * 1e3
    figures["driver_ma"] = figures["lo_path_ma"] - figures["divider_ma"]
    return figures


if __name__ == "__main__":
    runlog.post(runlog.table_figures("lopath.dat", lopath_figures, 3))
