"""LO path bench figures from the transient"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, gates, measure, runlog  # noqa: E402

F_LO_INPUT = 867.84e6
T_END = 30e-9
PERIODS = 4


def main(folder):
    print(f"reading {folder}/lopath.dat")
    data = measure.read_table(os.path.join(folder, "lopath.dat"))
    t = data["time"]
    vdd = float(data["supply"][-1])

    # Place the window on the last divided periods
    t1 = T_END
    t0 = t1 - PERIODS * 2 / F_LO_INPUT
    print(f"window_start_ns = {t0 * 1e9:.3f}")

    # Time the four gates against the switch threshold
    threshold = measure.mean_over(t, data["threshold"], t0, t1)
    figures = gates.gate_timing(data, threshold, t0, t1)
    if figures["gate_high_v"] < 0.8 * vdd:
        raise measure.MeasureError(f"switch gates reach only {figures['gate_high_v']:.3f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"threshold_fraction = {threshold / figures['gate_high_v']:.4f}")

    # Take the gaps at half swing, which the gating logic sets
    at_half = []
    for index, name in enumerate(gates.PHASES):
        following = gates.PHASES[(index + 1) % 4]
        low, high = edges.plateaus(t, data[name], threshold, t0, t1)
        half = (low + high) / 2
        at_half.extend(edges.gaps(t, data[name], data[following], half, t0, t1))
    print(f"half_gap_max_ps = {max(at_half) * 1e12:.1f}")
    print(f"half_gap_min_ps = {min(at_half) * 1e12:.1f}")

    # Check the divider clock and the quadrature outputs
    clock_error = edges.duty_error(t, data["clk"], vdd / 2, t0, t1)
    print(f"clk_duty_error_ps = {clock_error * 1e12:.1f}")
    output_error = max(abs(edges.duty_error(t, data[name], vdd / 2, t0, t1)) for name in ("di", "dib", "dq", "dqb"))
    print(f"divider_duty_error_ps = {output_error * 1e12:.1f}")

    # Take the header drop and the currents
    rail = data["rail"]
    droop = vdd - measure.mean_over(t, rail, t0, t1)
    inside = (t >= t0) & (t <= t1)
    print(f"header_droop_mv = {droop * 1e3:.2f}")
    print(f"header_droop_peak_mv = {(vdd - float(np.min(rail[inside]))) * 1e3:.2f}")
    i_lo = measure.mean_over(t, data["i_lo"], t0, t1)
    i_div = measure.mean_over(t, data["i_div"], t0, t1)
    print(f"lo_path_ma = {i_lo * 1e3:.4f}")
    print(f"divider_ma = {i_div * 1e3:.4f}")
    print(f"driver_ma = {(i_lo - i_div) * 1e3:.4f}")


if __name__ == "__main__":
    runlog.post(main)
