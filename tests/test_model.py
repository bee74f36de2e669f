"""Tests of the four-path model and its benches"""

import cmath
import itertools
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import fourpath  # noqa: E402
import model as model_bench  # noqa: E402
import tone  # noqa: E402
from alpmix import model  # noqa: E402
from alpmix.measure import MeasureError, Table  # noqa: E402

RA = 50.0
F_IF = 4e6


def db(value):
    return 10 * math.log10(value)


# Noise factor

def test_ideal_switches_and_quiet_baseband_give_091_db():
    print("ideal switches, noiseless amplifier and RFB")
    terms = model.noise_terms(RA, 0.0, 1e15, 0.0, model.T0)
    assert model.noise_figure_db(terms) == pytest.approx(0.912, abs=0.002)
    assert terms["harmonic"] == pytest.approx(math.pi ** 2 / 8 - 1, rel=1e-9)

    # Brute force with a held node and near-ideal switches
    net = fourpath.Network(rsw=1e-2, rfb=1e12, cbb=1e-9, vn=0.0, noisy={"source": True, "switch": True})
    factor, _ = fourpath.noise_factor(net)
    assert db(factor) == pytest.approx(0.912, abs=0.005)


def test_constants_come_from_the_four_path_gain():
    print("kR, kA and the harmonic shunt")
    assert model.K_FEEDBACK == pytest.approx(4.93, abs=0.01)
    assert model.K_AMPLIFIER == pytest.approx(0.308, abs=0.001)
    assert model.HARMONIC_SHUNT == pytest.approx(4.28, abs=0.01)


def test_each_term_matches_the_brute_force_split():
    print("terms against the brute-force groups, held node")
    rsw, rfb, vn, temp = 10.0, 5e3, 1.5e-9, 350.0
    net = fourpath.Network(rsw=rsw, rfb=rfb, vn=vn, temp=temp, cbb=2e-9, cfb=0.0, a0=200.0, poles_hz=(100e6,))
    _, groups = fourpath.noise_factor(net, f_if=2e6)
    terms = model.noise_terms(RA, rsw, rfb, vn, temp, c_node=2e-9, f_if=2e6)
    ratio = temp / model.T0

    # The harmonic term holds the source's folded noise and the switch's
    folded_switch = ratio * rsw / (model.HARMONIC_SHUNT * RA)
    assert groups["source"] - 1 == pytest.approx(terms["harmonic"] - folded_switch, rel=0.01)
    assert groups["switch"] == pytest.approx(terms["switch"] + folded_switch, rel=0.01)
    assert groups["feedback"] == pytest.approx(terms["feedback"], rel=0.02)
    assert groups["amplifier"] == pytest.approx(terms["amplifier"], rel=0.02)


def test_lift_term_matches_the_brute_force_split():
    print("lift resistor term against the brute-force group, held node")
    rsw, rfb, r_lift, vn, temp = 10.0, 6e3, 6e3, 1.5e-9, 350.0
    net = fourpath.Network(rsw=rsw, rfb=rfb, r_lift=r_lift, vn=vn, temp=temp, cbb=2e-9, cfb=0.0, a0=200.0,
                           poles_hz=(100e6,))
    _, groups = fourpath.noise_factor(net, f_if=2e6)
    terms = model.noise_terms(RA, rsw, rfb, vn, temp, c_node=2e-9, f_if=2e6, r_lift=r_lift)
    assert terms["lift"] == pytest.approx(terms["feedback"], rel=1e-9)
    assert groups["lift"] == pytest.approx(terms["lift"], rel=0.02)
    assert groups["amplifier"] == pytest.approx(terms["amplifier"], rel=0.02)


@pytest.mark.parametrize("term", ["switch", "harmonic", "feedback", "lift", "amplifier"])
def test_known_terms_at_t0(term):
    print(f"known value of the {term} term")
    rsw, rfb, vn = 10.0, 6e3, 1e-9
    expected = {
        "switch": 0.2,
        "harmonic": 60 / (model.HARMONIC_SHUNT * RA),
        "feedback": model.K_FEEDBACK * 3600 / (RA * rfb),
        "lift": model.K_FEEDBACK * 3600 / (RA * 2 * rfb),
        "amplifier": model.K_AMPLIFIER * vn ** 2 / (4 * model.BOLTZMANN * model.T0 * RA) * (1 + 240 * 1.5 / rfb) ** 2,
    }
    assert model.noise_terms(RA, rsw, rfb, vn, model.T0, r_lift=2 * rfb)[term] == pytest.approx(expected[term], rel=1e-9)


def test_equation_stays_near_brute_force_over_the_review_range():
    print("equation against brute force, Rsw 0..13, RFB 4.5..6k, vn 0..5.4 nV, -40..105 C")
    worst = 0.0
    worst_plain = 0.0
    for rsw, rfb, vn_diff, temp in itertools.product((0.0, 13.0), (4.5e3, 6e3), (0.0, 5.4e-9), (233.15, 378.15)):
        vn = vn_diff / math.sqrt(2)
        net = fourpath.Network(rsw=max(rsw, 1e-2), rfb=rfb, vn=vn, temp=temp, cbb=15e-12, cfb=1e-12)
        brute = db(fourpath.noise_factor(net)[0])
        equation = model.noise_figure_db(model.noise_terms(RA, rsw, rfb, vn, temp, c_node=15e-12))
        plain = db(1 + rsw / RA + (RA + rsw) / (4.28 * RA) + 4 * (RA + rsw) ** 2 / (RA * rfb)
                   + 0.25 * vn ** 2 / (4 * model.BOLTZMANN * model.T0 * RA) * (1 + 4 * (RA + rsw) / rfb) ** 2)
        worst = max(worst, abs(equation - brute))
        worst_plain = max(worst_plain, brute - plain)
    print(f"worst error {worst:.3f} dB, eight-path constants {worst_plain:.3f} dB low")
    assert worst < 0.15
    assert worst_plain > 0.6


def test_equation_with_lift_resistor_stays_near_brute_force():
    print("equation against brute force with the lift resistor, Rsw 0..13, -40..105 C")
    worst = 0.0
    for rsw, temp in itertools.product((0.0, 13.0), (233.15, 378.15)):
        vn = 2.5e-9 / math.sqrt(2)
        net = fourpath.Network(rsw=max(rsw, 1e-2), rfb=6e3, r_lift=6e3, vn=vn, temp=temp, cbb=15e-12, cfb=1e-12)
        brute = db(fourpath.noise_factor(net)[0])
        equation = model.noise_figure_db(model.noise_terms(RA, rsw, 6e3, vn, temp, c_node=15e-12, r_lift=6e3))
        worst = max(worst, abs(equation - brute))
    print(f"worst error {worst:.3f} dB")
    assert worst < 0.15


def test_noise_terms_reject_bad_inputs():
    print("noise terms with missing or garbled parameters")
    with pytest.raises(ValueError):
        model.noise_terms(RA, 8.0, 0.0, 1e-9, 300.0)
    with pytest.raises(ValueError):
        model.noise_terms(RA, -1.0, 6e3, 1e-9, 300.0)
    with pytest.raises(ValueError):
        model.noise_terms(RA, 8.0, 6e3, float("nan"), 300.0)
    with pytest.raises(ValueError):
        model.noise_terms(RA, 8.0, 6e3, None, 300.0)
    with pytest.raises(ValueError):
        model.noise_terms(RA, 8.0, 6e3, 1e-9, 300.0, r_lift=0.0)
    with pytest.raises(ValueError):
        model.noise_terms(RA, 8.0, 6e3, 1e-9, 300.0, r_lift=float("nan"))


# Gain and input impedance

def test_worked_tia_impedance():
    print("RFB 5k, both poles at 8 MHz, A0 27")
    cfb = 1 / (2 * math.pi * 8e6 * 5e3)
    zbb = model.tia_impedance(F_IF, 5e3, cfb, 27.0, (8e6,))
    assert abs(zbb) == pytest.approx(179, abs=1)
    assert math.degrees(cmath.phase(zbb)) == pytest.approx(-1.0, abs=0.1)


def test_small_zbb_gives_045_rfb_over_zin():
    print("Zbb to zero")
    rsw, zfb, a_if = 8.0, 5e3, 1e7
    result = model.front_end(RA, rsw, 0.25, zfb / (1 + a_if), a_if)
    assert result["z_mixer"] == pytest.approx(rsw, abs=1e-3)
    expected = 20 * math.log10(0.4502 * zfb / rsw)
    assert result["gain_db"] == pytest.approx(expected, abs=0.01)


def test_large_zbb_gives_rsw_plus_rsh():
    print("Zbb to infinity")
    rsw = 8.0
    result = model.front_end(RA, rsw, 0.25, 1e12, 1.0)
    assert result["z_mixer"].real == pytest.approx(rsw + 4.28 * (RA + rsw), rel=2e-3)
    assert abs(result["z_mixer"].imag) < 1e-6


def brute_and_model(cbb, window=0.25, rsw=8.0):
    cfb, a0, poles, rfb = 1e-12, 27.0, (8e6,), 6e3
    net = fourpath.Network(rsw=rsw, window=window, cbb=cbb, cfb=cfb, rfb=rfb, a0=a0, poles_hz=poles)
    gain, zin = fourpath.conversion(net, f_if=F_IF)
    z_node = model.parallel(model.tia_impedance(F_IF, rfb, cfb, a0, poles), 1 / (2j * math.pi * F_IF * cbb))
    a_if = model.amplifier_gain(F_IF, a0, poles)
    exact = model.front_end(RA, rsw, window, z_node, a_if, c_node=cbb + cfb)
    held = model.front_end(RA, rsw, window, z_node, a_if)
    return 20 * math.log10(gain), zin, exact, held


@pytest.mark.parametrize("cbb, window", [(15e-12, 0.25), (34e-12, 0.25), (34e-12, 0.22)])
def test_rippling_node_matches_brute_force(cbb, window):
    print(f"CBB {cbb * 1e12:.0f} pF, window {window}")
    gain, zin, exact, held = brute_and_model(cbb, window)
    assert exact["gain_db"] == pytest.approx(gain, abs=0.05)
    assert abs(exact["zin"] - zin) < 1.0
    # The held node misses the ripple, mostly in the reactance
    assert abs(held["zin"] - zin) > 2.0


def test_held_node_is_the_limit_of_a_large_capacitance():
    print("exact path against the held node at 10 nF")
    gain, zin, exact, held = brute_and_model(10e-9)
    assert exact["gain_db"] == pytest.approx(held["gain_db"], abs=0.01)
    assert abs(exact["zin"] - held["zin"]) < 0.2


def test_gain_tracks_window_and_switch_resistance():
    print("a narrower window or a larger Rsw lowers the gain")
    base = brute_and_model(34e-12)[2]["gain_db"]
    assert brute_and_model(34e-12, window=0.2)[2]["gain_db"] < base - 0.3
    assert brute_and_model(34e-12, rsw=16.0)[2]["gain_db"] < base - 0.3


def test_front_end_rejects_overlapping_windows():
    print("window beyond a quarter period")
    with pytest.raises(ValueError):
        model.front_end(RA, 8.0, 0.3, 200.0, 20.0)
    with pytest.raises(ValueError):
        model.front_end(RA, 8.0, 0.0, 200.0, 20.0)


# Bench measurements

PERIOD = 1 / model.F_LO


def switch_table(rsw=7.0, window=0.24, delta=model_bench.DELTA, coupling=2e-13, edge=40e-12):
    """Four gates and the currents of their switches, with gate coupling spikes."""
    t = np.linspace(0, model_bench.T_END, 20001)
    table = {"time": t, "supply": np.full(t.size, 1.2)}
    for index, (path, gate) in enumerate(model_bench.SWITCHES):
        local = np.mod(t - index * PERIOD / 4, PERIOD)
        high = window * PERIOD
        rise = np.clip(local / edge + 0.5, 0, 1)
        fall = np.clip((high - local) / edge + 0.5, 0, 1)
        shape = np.minimum(rise, fall)
        shape = np.maximum(shape, np.clip((local - PERIOD) / edge + 0.5, 0, 1))
        wave = 1.2 * shape
        table[gate] = wave
        table[f"i_{path}"] = delta * shape / rsw + coupling * np.gradient(wave, t)
    return table


def test_switch_figures_recover_rsw_and_window():
    print("Rsw and window from a synthetic transient")
    figures = model_bench.switch_figures(switch_table())
    assert figures["rsw_ohm"] == pytest.approx(7.0, rel=0.01)
    assert figures["window"] == pytest.approx(0.24, abs=0.002)
    narrow = model_bench.switch_figures(switch_table(rsw=14.0, window=0.2))
    assert narrow["rsw_ohm"] == pytest.approx(14.0, rel=0.01)
    assert narrow["window"] == pytest.approx(0.2, abs=0.002)


def test_switch_figures_scale_with_delta():
    print("a current twice as large reads half the resistance")
    figures = model_bench.switch_figures(switch_table(delta=2 * model_bench.DELTA))
    assert figures["rsw_ohm"] == pytest.approx(3.5, rel=0.01)


def test_switch_figures_fail_on_missing_or_dead_data():
    print("missing column and flat gates")
    table = switch_table()
    del table["i_qp"]
    with pytest.raises(MeasureError):
        model_bench.switch_figures(Table(table))
    dead = switch_table()
    dead["ph2"] = np.zeros_like(dead["ph2"])
    with pytest.raises(MeasureError):
        model_bench.switch_figures(Table(dead))
    reversed_current = switch_table()
    for path, _ in model_bench.SWITCHES:
        reversed_current[f"i_{path}"] = -reversed_current[f"i_{path}"]
    with pytest.raises(MeasureError):
        model_bench.switch_figures(Table(reversed_current))


def test_log_figures_take_the_last_value_and_fail_on_garbage():
    print("figures from an ngspice log")
    text = "a0 = 1\nrfb_ohm = 5000\nrfb_ohm   =  6.1e3\nvn_diff_nv = nan\npole = 9.6e6x\n"
    assert model_bench.log_figures(text, ["rfb_ohm", "a0"]) == {"rfb_ohm": 6100.0, "a0": 1.0}
    with pytest.raises(MeasureError):
        model_bench.log_figures(text, ["c_lo_pf"])
    with pytest.raises(MeasureError):
        model_bench.log_figures(text, ["vn_diff_nv"])
    with pytest.raises(MeasureError):
        model_bench.log_figures(text, ["pole"])


def dc_steps(rfb, r_lift, order=(0, 1)):
    """Figures of two differential DC steps on an input with RFB and a lift resistor."""
    values = {}
    for name, step in zip(order, (-1, 1)):
        node = 0.3 + 1e-3 * step
        output = 0.6 - 20e-3 * step
        values[f"dc_across_{name}"] = node - output
        values[f"dc_node_{name}"] = node
        values[f"dc_current_{name}"] = (node - output) / rfb + node / r_lift
    return values


def test_input_resistances_from_two_steps():
    print("RFB and the lift resistor from two DC steps, in both orders")
    for order in ((0, 1), (1, 0)):
        rfb, r_lift = model_bench.input_resistances(dc_steps(6e3, 7.2e3, order))
        assert rfb == pytest.approx(6e3, rel=1e-9)
        assert r_lift == pytest.approx(7.2e3, rel=1e-9)
    rfb, r_lift = model_bench.input_resistances(dc_steps(5e3, 2.5e3))
    assert (rfb, r_lift) == (pytest.approx(5e3, rel=1e-9), pytest.approx(2.5e3, rel=1e-9))


def test_input_resistances_refuse_steps_that_cannot_be_solved():
    print("equal steps, an open input and a negative resistance")
    values = dc_steps(6e3, 6e3)
    for name in ("across", "node", "current"):
        values[f"dc_{name}_1"] = values[f"dc_{name}_0"]
    with pytest.raises(MeasureError):
        model_bench.input_resistances(values)
    with pytest.raises(MeasureError):
        model_bench.input_resistances(dc_steps(6e3, -6e3))
    open_input = dc_steps(6e3, 6e3)
    for step in (0, 1):
        open_input[f"dc_current_{step}"] = 0.0
    with pytest.raises(MeasureError):
        model_bench.input_resistances(open_input)
    with pytest.raises(KeyError):
        model_bench.input_resistances({"dc_across_0": -0.3})


def test_tia_parameters_split_cfb_from_cin():
    print("RFB, the lift resistor, CFB and Cin from the node impedance")
    rfb, r_lift, cfb, c_in = 6e3, 6e3, 1.2e-12, 27e-12
    a_if = model.amplifier_gain(F_IF, 24.0, (9.6e6,))
    z_node = model.parallel(model.feedback_impedance(F_IF, rfb, cfb) / (1 + a_if), r_lift,
                            1 / (2j * math.pi * F_IF * c_in))
    values = {"a0": 24.0, "amp_pole_hz": 9.6e6, "vn_diff_nv": 1.8, "c_lo_pf": 23.0,
              "znode_re_ohm": z_node.real, "znode_im_ohm": z_node.imag, "a_if_re": a_if.real, "a_if_im": a_if.imag,
              **dc_steps(rfb, r_lift)}
    found = model_bench.tia_parameters(values)
    assert found["rlift_ohm"] == pytest.approx(6e3, rel=1e-9)
    assert found["cfb_pf"] == pytest.approx(1.2, rel=1e-6)
    assert found["cin_pf"] == pytest.approx(27.0, rel=1e-6)
    zbb = model.parallel(model.tia_impedance(F_IF, rfb, cfb, 24.0, (9.6e6,)), r_lift)
    assert abs(found["zbb"] - zbb) < 1e-6 * abs(zbb)
    assert found["pole_mhz"] == pytest.approx(9.6, rel=1e-9)
    print("a TIA whose pole the deck could not read keeps the figures that the noise equation uses")
    without_pole = {name: value for name, value in values.items() if name != "amp_pole_hz"}
    unread = model_bench.tia_parameters(without_pole)
    assert unread["pole_mhz"] is None
    assert unread["rfb_ohm"] == pytest.approx(found["rfb_ohm"], rel=1e-12)
    assert unread["cin_pf"] == pytest.approx(found["cin_pf"], rel=1e-12)
    values["a_if_im"] = 0.0
    with pytest.raises(MeasureError):
        model_bench.tia_parameters(values)


def test_tia_parameters_refuse_a_negative_capacitance():
    print("node impedance that leaves a negative Cin")
    rfb, r_lift, cfb = 6e3, 6e3, 1.2e-12
    a_if = model.amplifier_gain(F_IF, 24.0, (9.6e6,))
    z_node = model.parallel(model.feedback_impedance(F_IF, rfb, cfb) / (1 + a_if), r_lift)
    z_node = 1 / (1 / z_node - 2j * math.pi * F_IF * 5e-12)
    values = {"a0": 24.0, "amp_pole_hz": 9.6e6, "vn_diff_nv": 1.8, "c_lo_pf": 23.0,
              "znode_re_ohm": z_node.real, "znode_im_ohm": z_node.imag, "a_if_re": a_if.real, "a_if_im": a_if.imag,
              **dc_steps(rfb, r_lift)}
    with pytest.raises(MeasureError):
        model_bench.tia_parameters(values)
