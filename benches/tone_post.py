"""Tone bench figures from the transient"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

F_LO = 867.84e6 / 2
F_RF = 437.92e6
F_IF = F_RF - F_LO
T_END = 550e-9


def main(folder):
    print(f"reading {folder}/tone.dat")
    data = measure.read_table(os.path.join(folder, "tone.dat"))
    t = data["time"]
    vdd = float(data["supply"][-1])

    # Place the window on the last IF period
    t0 = measure.window_start(T_END, F_IF)
    ready_at = edges.crossings(t, data["ready"], vdd / 2, True)
    if ready_at.size == 0:
        raise measure.MeasureError("ready never rose")
    if ready_at[0] >= t0:
        raise measure.MeasureError("ready rose inside the measurement window")
    print(f"ready_ns = {ready_at[0] * 1e9:.2f}")
    print(f"window_start_ns = {t0 * 1e9:.2f}")

    # Find the RF phasors over whole RF periods
    rf_periods = int((T_END - t0) * F_RF)
    t0_rf = T_END - rf_periods / F_RF
    v_port = measure.phasor(t, data["rf"], F_RF, t0_rf, T_END)
    v_source = measure.phasor(t, data["rf_src"], F_RF, t0_rf, T_END)
    i_port = (v_source - v_port) / 50.0

    # Find the baseband phasors over the IF period
    i_out = data["out_ip"] - data["out_in"]
    q_out = data["out_qp"] - data["out_qn"]
    i_amp = measure.phasor(t, i_out, F_IF, t0, T_END)
    upper, lower = measure.sidebands(t, i_out, q_out, F_IF, t0, T_END)

    # Take the power over the same window
    idd = measure.mean_over(t, data["idd"], t0, T_END)

    # Time the four phases
    for index in range(4):
        name = f"ph{index}"
        width = edges.pulse_width(t, data[name], vdd / 2, t0, T_END)
        print(f"{name}_width_ps = {width * 1e12:.1f}")
    gate_high = min(edges.high_level(t, data[f"ph{k}"], vdd / 2, t0, T_END) for k in range(4))
    print(f"gate_high_v = {gate_high:.4f}")

    print(f"port_amplitude_mv = {abs(v_port) * 1e3:.4f}")
    print(f"zin_ohm = {abs(measure.zin(v_port, i_port)):.2f}")
    print(f"gain_db = {measure.gain_db(abs(i_amp), abs(v_port)):.3f}")
    print(f"s11_db = {measure.s11_db(v_port, i_port):.3f}")
    print(f"irr_db = {measure.irr_db(upper, lower):.3f}")
    print(f"power_mw = {idd * vdd * 1e3:.4f}")


if __name__ == "__main__":
    runlog.post(main)
