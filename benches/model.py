"""Noise figure of the four-path model from block runs"""

import math
import os
import re
import sys

# Keep numpy on one thread, as ngspice is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, gates, measure, model, runlog  # noqa: E402
from alpmix.decks import simulate  # noqa: E402

RA = 50.0
F_LO = model.F_LO
T_END = 20e-9
PERIODS = 3
DELTA = 20e-3
F_NOISE = 2e6
F_IF = 4e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DC_FIGURES = tuple(f"dc_{name}_{step}" for step in (0, 1) for name in ("across", "node", "current"))
TIA_FIGURES = ("tail_ma", "input_cm_v", "a0", "vn_diff_nv", "znode_re_ohm",
               "znode_im_ohm", "a_if_re", "a_if_im", "c_lo_pf") + DC_FIGURES
RF_FIGURES = tuple(f"{name}_{part}" for name in ("y11", "y12", "y21", "y22") for part in ("re", "im"))
SWITCHES = (("ip", "ph0"), ("qn", "ph1"), ("in", "ph2"), ("qp", "ph3"))


def log_figures(text, names):
    """Last value printed as 'name = number' in an ngspice log, for each of names."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise measure.MeasureError(f"the log prints no {name}")
        if not re.fullmatch(NUMBER, values[-1]):
            raise measure.MeasureError(f"{name} = {values[-1]} is not a number")
        value = float(values[-1])
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
        found[name] = value
    return found


def switch_figures(data, delta=DELTA, t_end=T_END, periods=PERIODS, f_lo=F_LO):
    """Rsw and conduction window of each path, from its current with delta across it.

    Rsw is taken in the middle third of each pulse, where the gate is flat and no overlap
    current flows. The window is the period's mean conductance over that plateau, so that
    the gate coupling, which nets to zero over whole periods, drops out.
    """
    t = data["time"]
    vdd = float(data["supply"][-1])
    t0 = t_end - periods / f_lo
    gates.check_swing(data, vdd, t0)
    figures = {}
    for path, gate in SWITCHES:
        conductance = data[f"i_{path}"] / delta
        plateau = []
        for rise, fall in edges.pulses(t, data[gate], vdd / 2, t0, t_end):
            third = (fall - rise) / 3
            plateau.append(measure.mean_over(t, conductance, rise + third, fall - third))
        on = sum(plateau) / len(plateau)
        if not on > 0:
            raise measure.MeasureError(f"switch {path} does not conduct on its plateau")
        figures[f"rsw_{path}_ohm"] = 1 / on
        figures[f"window_{path}"] = measure.mean_over(t, conductance, t0, t_end) / on
    figures["rsw_ohm"] = sum(figures[f"rsw_{path}_ohm"] for path, _ in SWITCHES) / 4
    figures["window"] = sum(figures[f"window_{path}"] for path, _ in SWITCHES) / 4
    if not 0.1 < figures["window"] <= 0.26:
        raise measure.MeasureError(f"conduction window {figures['window']:.3f} of a period is implausible")
    return figures


def input_resistances(values):
    """RFB and the lift resistor of one input from its DC current at two differential steps.

    The input's only DC paths are RFB, across which the step puts v_across, and the lift resistor
    to ground, across which it puts v_node, so each step gives i = v_across / RFB + v_node / Rlift.
    """
    rows = [(values[f"dc_across_{step}"], values[f"dc_node_{step}"]) for step in (0, 1)]
    currents = [values[f"dc_current_{step}"] for step in (0, 1)]
    det = rows[0][0] * rows[1][1] - rows[1][0] * rows[0][1]
    scale = max(abs(value) for row in rows for value in row) ** 2
    if not abs(det) > 1e-9 * scale:
        raise measure.MeasureError("the two DC steps do not tell RFB from the lift resistor")
    g_feedback = (currents[0] * rows[1][1] - currents[1] * rows[0][1]) / det
    g_lift = (rows[0][0] * currents[1] - rows[1][0] * currents[0]) / det
    if not (g_feedback > 0 and g_lift > 0):
        raise measure.MeasureError(f"RFB {_ohms(g_feedback)} and the lift resistor {_ohms(g_lift)} must both be positive")
    return 1 / g_feedback, 1 / g_lift


def _ohms(conductance):
    return f"{1 / conductance:.4g} ohm" if conductance else "open"


def tia_parameters(values):
    """RFB, the lift resistor, CFB, the node capacitance and the gain at the IF from the TIA's figures.

    The node admittance at the IF is (1 + A)(1/RFB + jw CFB) + 1/Rlift + jw Cin. With RFB and Rlift
    from the DC steps and A from the same AC run, its real and imaginary parts give CFB and Cin.
    """
    omega = 2 * math.pi * F_IF
    a_if = complex(values["a_if_re"], values["a_if_im"])
    z_node = complex(values["znode_re_ohm"], values["znode_im_ohm"])
    rfb, r_lift = input_resistances(values)
    if abs(a_if.imag) < 1e-3 * abs(a_if):
        raise measure.MeasureError("the TIA's gain at the IF has no phase, so CFB can't be split from Cin")
    rest = (1 / z_node - (1 + a_if) / rfb - 1 / r_lift) / (1j * omega)
    cfb = rest.imag / a_if.imag
    c_in = rest.real - cfb * (1 + a_if.real)
    if not (cfb > 0 and c_in > 0):
        raise measure.MeasureError(f"CFB {cfb * 1e12:.3g} pF and Cin {c_in * 1e12:.3g} pF must both be positive")
    return {"rfb_ohm": rfb, "rlift_ohm": r_lift, "cfb_pf": cfb * 1e12, "cin_pf": c_in * 1e12, "a0": values["a0"],
            "pole_mhz": values["amp_pole_hz"] / 1e6 if "amp_pole_hz" in values else None,
            "a_if": a_if, "z_node": z_node,
            "zbb": model.parallel(z_node, -1 / (1j * omega * c_in)),
            "c_lo_pf": values["c_lo_pf"], "vn_diff_nv": values["vn_diff_nv"]}


def port_admittances(values):
    """Admittances y11, y12, y21, y22 between the port and rf_node."""
    port = tuple(complex(values[f"{name}_re"], values[f"{name}_im"]) for name in ("y11", "y12", "y21", "y22"))
    if abs(port[2]) == 0 or port[0].imag <= 0:
        raise measure.MeasureError("the RF input passes nothing to rf_node")
    return port


def run_blocks(folder):
    """Simulate the LO path with the array and one TIA; return the model's inputs and CPU seconds."""
    text = simulate(folder, "model_switch")
    switch = switch_figures(measure.read_table(os.path.join(folder, "model_switch.dat")))
    tia_text = simulate(folder, "model_tia")
    values = log_figures(tia_text, TIA_FIGURES)
    # The pole is printed for the record and feeds no equation of the model, so an amplifier
    # whose gain never falls 3 dB in the sweep still gets its noise figure
    if re.search(r"^amp_pole_hz\s*=", tia_text, re.MULTILINE):
        values.update(log_figures(tia_text, ("amp_pole_hz",)))
    tia = tia_parameters(values)
    rf_text = simulate(folder, "model_rf")
    tia["port"] = port_admittances(log_figures(rf_text, RF_FIGURES))
    seconds = sum(float(value) for value in
                  re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text + tia_text + rf_text))
    return switch, tia, seconds


def estimates(switch, tia, temp):
    """Noise terms, noise figure and conversion gain of the model, all estimates."""
    vn = tia["vn_diff_nv"] * 1e-9 / math.sqrt(2)
    terms = model.noise_terms(RA, switch["rsw_ohm"], tia["rfb_ohm"], vn, temp,
                              c_node=tia["cin_pf"] * 1e-12, f_if=F_NOISE, r_lift=tia["rlift_ohm"])
    gain = model.front_end(RA, switch["rsw_ohm"], min(switch["window"], 0.25), tia["z_node"], tia["a_if"],
                           c_node=tia["c_lo_pf"] * 1e-12, port=tia["port"], f_if=F_IF)
    return terms, gain


def corner_temperature():
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise measure.MeasureError("SIGNOFF_TEMP is not set")
    return float(temp) + 273.15


def main():
    folder = runlog.run_folder()
    try:
        temp = corner_temperature()
        switch, tia, seconds = run_blocks(folder)
        terms, gain = estimates(switch, tia, temp)
        print("estimates of the four-path model, fed by block runs at this corner")
        for name, value in switch.items():
            print(f"{name} = {value:.4f}")
        for name in ("rfb_ohm", "rlift_ohm", "cfb_pf", "cin_pf", "c_lo_pf", "a0", "pole_mhz", "vn_diff_nv"):
            if tia[name] is None:
                print(f"{name} not read: the TIA's gain never falls 3 dB below A0 in the sweep")
            else:
                print(f"{name} = {tia[name]:.4f}")
        print(f"zbb_re_ohm = {tia['zbb'].real:.4f}")
        print(f"zbb_im_ohm = {tia['zbb'].imag:.4f}")
        print(f"temp_k = {temp:.2f}")
        for name, value in terms.items():
            print(f"nf_{name}_term = {value:.5f}")
        print(f"model_gain_db = {gain['gain_db']:.4f}")
        print(f"model_zin_re_ohm = {gain['zin'].real:.4f}")
        print(f"model_zin_im_ohm = {gain['zin'].imag:.4f}")
        print(f"nf_db = {model.noise_figure_db(terms):.4f}")
        print(f"ngspice_s = {seconds:.1f}")
    except (measure.MeasureError, ValueError) as error:
        print(f"no figure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
