"""Tone bench figures from the transient"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, gates, measure, runlog  # noqa: E402

F_LO = 867.84e6 / 2
F_RF = 437.92e6
F_IF = F_RF - F_LO
T_END = 460e-9
R_SOURCE = 50.0

# The core is woken by sources at 1 ns (benches/awake.inc)
T_WAKE = 1e-9
I_TYPICAL = 7.8e-3


def port(data, t0):
    """Port voltage and current phasors at the RF frequency over whole RF periods before T_END."""
    t = data["time"]
    rf_periods = int((T_END - t0) * F_RF)
    t0_rf = T_END - rf_periods / F_RF
    v_port = measure.phasor(t, data["rf"], F_RF, t0_rf, T_END)
    v_source = measure.phasor(t, data["rf_src"], F_RF, t0_rf, T_END)
    return v_port, (v_source - v_port) / R_SOURCE


def tone_figures(data):
    """Figures of the tone bench, by name, from its table."""
    t = data["time"]
    vdd = float(data["supply"][-1])
    figures = {}

    # Place the window on the last IF period, after the outputs have settled
    t0 = measure.window_start(T_END, F_IF)
    figures["window_start_ns"] = t0 * 1e9
    gates.check_swing(data, vdd, t0)
    out_cm = (data["out_ip"] + data["out_in"] + data["out_qp"] + data["out_qn"]) / 4
    settled = measure.settled_before(t, out_cm, data["idd"], T_WAKE, t0, I_TYPICAL, 1 / F_LO)
    figures["settled_ns"] = settled * 1e9

    # Time the four gates against the switch threshold
    threshold = measure.mean_over(t, data["threshold"], t0, T_END)
    figures.update(gates.gate_timing(data, threshold, t0, T_END))

    # Match from the port phasors
    v_port, i_port = port(data, t0)
    z_in = measure.zin(v_port, i_port)
    figures["port_amplitude_mv"] = abs(v_port) * 1e3
    figures["zin_ohm"] = abs(z_in)
    figures["zin_re_ohm"] = z_in.real
    figures["zin_im_ohm"] = z_in.imag
    figures["s11_db"] = measure.s11_db(v_port, i_port)

    # Gain and image rejection over the IF period
    i_out = data["out_ip"] - data["out_in"]
    q_out = data["out_qp"] - data["out_qn"]
    i_amp = measure.phasor(t, i_out, F_IF, t0, T_END)
    upper, lower = measure.sidebands(t, i_out, q_out, F_IF, t0, T_END)
    figures["gain_db"] = measure.gain_db(abs(i_amp), abs(v_port))
    figures["irr_db"] = measure.irr_db(upper, lower)

    # Take the power over the same window
    figures["power_mw"] = measure.mean_over(t, data["idd"], t0, T_END) * vdd * 1e3
    return figures


if __name__ == "__main__":
    runlog.post(runlog.table_figures("tone.dat", tone_figures, 4))
