"""Tests of the switch array bench and the wiring reader"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.abspath(os.path.dirname(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from alpmix import wiring  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

import switch_array as bench  # noqa: E402

PATHS = ("ip", "qn", "in", "qp")
CHANNEL = 100.0
GATE_C = 10e-15


def stand_in(rf, bb, near, far, unit=300.0, drop=None):
    """An array cell of two main fingers and one unit switch a path, with wiring of known values.

    Finger A has rf wiring rf[p], baseband wiring bb[p] and gate wiring near[p]; finger B has twice the rf
    and baseband wiring and gate wiring far[p]. The unit switch hangs on a middle node with no code switch,
    so it carries no current, and its gate wiring is the largest of the phase.
    """
    lines = [".subckt alpmix_switch_array " + " ".join(bench.PORTS)]
    count = 0
    for p, path in enumerate(PATHS):
        base = f"bb_{path}"
        gate = f"ph{p}"
        if drop == path:
            continue
        for finger, scale, gate_ohms in (("a", 1, near[p]), ("b", 2, far[p])):
            lines.append(f"X{count} rf_node__{finger}{p} {gate}__{finger}{p} {base}__{finger}{p} vss "
                         f"sg13_lv_nmos w=16u l=0.13u")
            count += 1
            lines.append(f"Rw{count} rf_node rf_node__{finger}{p} {scale * rf[p]}")
            lines.append(f"Rw{count + 100} {base} {base}__{finger}{p} {scale * bb[p]}")
            lines.append(f"Rw{count + 200} {gate} {gate}__{finger}{p} {gate_ohms}")
        lines.append(f"X{count + 50} mid_{path}4 {gate}__u{p} {base} vss sg13_lv_nmos w=40u l=0.13u")
        lines.append(f"Rw{count + 300} {gate} {gate}__u{p} {unit}")
        lines.append(f"Cw{count} {gate}__u{p} vss 1f")
    lines.append(".ends alpmix_switch_array")
    return "\n".join(lines) + "\n"


def expected_wiring(rf, bb):
    """Path resistance less that of the two bare fingers in parallel, by hand."""
    a = rf + CHANNEL + bb
    b = 2 * rf + CHANNEL + 2 * bb
    return a * b / (a + b) - CHANNEL / 2


def run_bench(tmp_path, netlist_text):
    """Run the bench command on a stand-in netlist with a resistor and capacitor for each device."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n"
                      ".subckt sg13_lv_nmos d g s b w=1u l=1u\n"
                      f"rchannel d s {CHANNEL}\ncgate g s {GATE_C}\n.ends\n")
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "switch_array.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(done.stdout[-2000:])
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures


# netlist reader

def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return str(path)


def test_series_and_parallel_wiring(tmp_path):
    print("port, 2 ohm, then 3 ohm parallel to 6 ohm")
    path = write(tmp_path, ".subckt c p q\nRw0 p p__a 2\nRw1 p__a p__b 3\nRw2 p__a p__b 6\n"
                           "X0 q__x p__b q__y q sg13_lv_nmos w=1u l=0.13u\nRw3 q q__x 1\nRw4 q q__y 1\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    ohms = wiring.resistances(cell, "p", ["p__a", "p__b"])
    assert ohms["p__a"] == pytest.approx(2.0, rel=1e-9)
    assert ohms["p__b"] == pytest.approx(4.0, rel=1e-9)


def test_resistance_is_not_confused_across_nets(tmp_path):
    path = write(tmp_path, ".subckt c p q\nRw0 p p__a 2\nRw1 q q__a 5\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    with pytest.raises(MeasureError):
        wiring.resistances(cell, "p", ["q__a"])


def test_scale_suffixes():
    assert wiring.value("2.5m") == pytest.approx(2.5e-3)
    assert wiring.value("10f") == pytest.approx(1e-14)
    assert wiring.value("3meg") == pytest.approx(3e6)
    with pytest.raises(MeasureError):
        wiring.value("ohm")


@pytest.mark.parametrize("order", [(1.5, 4.0), (4.0, 1.5)])
def test_farthest_main_gate_in_both_orders(tmp_path, order):
    print(f"main gates at {order} ohm and a unit gate at 9 ohm")
    first, second = order
    path = write(tmp_path, ".subckt c ph rf bb mid vss\n"
                           f"Rw0 ph ph__a {first}\nRw1 ph ph__b {second}\nRw2 ph ph__u 9\n"
                           "X0 rf ph__a bb vss sg13_lv_nmos\nX1 bb ph__b rf vss sg13_lv_nmos\n"
                           "X2 mid ph__u bb vss sg13_lv_nmos\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    node, ohms = wiring.farthest_gate(cell, "ph", {"rf", "bb"})
    assert ohms == pytest.approx(4.0)
    assert node == ("ph__b" if second > first else "ph__a")


def test_phase_with_no_main_switch_fails(tmp_path):
    path = write(tmp_path, ".subckt c ph rf bb mid vss\nRw0 ph ph__u 9\nX0 mid ph__u bb vss sg13_lv_nmos\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    with pytest.raises(MeasureError):
        wiring.farthest_gate(cell, "ph", {"rf", "bb"})


def test_cut_off_wiring_fails(tmp_path):
    path = write(tmp_path, ".subckt c p\nRw0 p p__a 2\nRw1 p__b p__c 3\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    with pytest.raises(MeasureError):
        wiring.resistances(cell, "p", ["p__c"])


@pytest.mark.parametrize("text", [
    ".subckt c p\nRw0 p p__a\n.ends c\n",
    ".subckt c p\nRw0 p p__a two\n.ends c\n",
    ".subckt c p\nX0 p p__a sg13_lv_nmos w=1u\n.ends c\n",
    ".subckt c p\nL0 p p__a 1n\n.ends c\n",
    ".subckt c p\nRw0 p p__a 2\n",
    ".subckt d p\nRw0 p p__a 2\n.ends d\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    print(f"netlist {text!r}")
    with pytest.raises(MeasureError):
        wiring.read_cell(write(tmp_path, text), "c")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.read_cell(str(tmp_path / "none.spice"), "c")


def test_shorted_copy_joins_every_piece_to_its_port(tmp_path):
    path = write(tmp_path, ".subckt c p q\nRw0 p p__a 2\nRw1 p__a p__b 3\n"
                           "X0 p__b q__a q q sg13_lv_nmos w=1u\nRw2 q q__a 4\nCw0 p__a q__a 1f\n.ends c\n")
    cell = wiring.read_cell(path, "c")
    text = wiring.copy(cell, "c_bare")
    assert "X0 p q q q sg13_lv_nmos w=1u" in text
    assert "Rw" not in text and "Cw" not in text
    probed = wiring.copy(cell, "c_far", kept=["p"], probe="p__b")
    assert probed.splitlines()[0] == ".subckt c_far p q p__b"
    assert "Rw1 p__a p__b 3.0" in probed and "Rw2" not in probed
    assert "Cw0 p__a q 1f" in probed


def test_resistor_across_two_nets_fails(tmp_path):
    path = write(tmp_path, ".subckt c p q\nRw0 p q__a 2\n.ends c\n")
    with pytest.raises(MeasureError):
        wiring.copy(wiring.read_cell(path, "c"), "c_bare")


# figures of the bench

LOG = "\n".join(f"{kind}_{path} = {value}" for kind, values in
                (("ext", (7.9, 7.7, 7.8, 7.6)), ("bare", (7.5, 7.4, 7.2, 7.3))) for path, value in zip(PATHS, values))


def test_path_figures_subtract_the_shorted_run():
    figures = bench.path_figures(LOG)
    assert figures["rsw_in_ohm"] == pytest.approx(7.8)
    assert figures["wiring_ip_ohm"] == pytest.approx(0.4)
    assert figures["wiring_in_ohm"] == pytest.approx(0.6)
    assert figures["wiring_qp_ohm"] == pytest.approx(0.3)


def test_path_figures_need_every_path():
    with pytest.raises(MeasureError):
        bench.path_figures(LOG.replace("bare_qn", "bare_xx"))
    with pytest.raises(MeasureError):
        bench.path_figures(LOG.replace("ext_qp = 7.6", "ext_qp = nan"))


@pytest.mark.parametrize("shift", range(4))
def test_worst_in_every_order(shift):
    values = [0.31, 0.47, 0.22, 0.35]
    values = values[shift:] + values[:shift]
    figures = {}
    for index, (path, value) in enumerate(zip(PATHS, values)):
        figures[f"rsw_{path}_ohm"] = 7 + value
        figures[f"wiring_{path}_ohm"] = value
        figures[f"gate_ph{index}_ohm"] = 10 * value
        figures[f"gate_delay_ph{index}_ps"] = 3 * value
    worst = bench.worst(figures)
    assert worst["wiring_worst_ohm"] == pytest.approx(0.47)
    assert worst["rsw_worst_ohm"] == pytest.approx(7.47)
    assert worst["gate_worst_ohm"] == pytest.approx(4.7)
    assert worst["gate_delay_worst_ps"] == pytest.approx(1.41)


def ramp_table(delay, pins=(1.05e-12,) * 4):
    t = np.linspace(0, 8e-12, 1601)
    table = {"time": t}
    for index, pin in enumerate(pins):
        table[f"pin{index}"] = np.clip((t - pin) / 0.1e-12 + 0.5, 0, 1) * 1.2
        table[f"far{index}"] = np.clip((t - pin - delay[index]) / 1e-12 + 0.5, 0, 1) * 1.2
    return table


def test_delays_from_half_swing():
    result = bench.delays(ramp_table([0.5e-12, 1.25e-12, 0.2e-12, 2.0e-12]), 1.2)
    assert [result[index] for index in range(4)] == pytest.approx([0.5, 1.25, 0.2, 2.0], abs=0.01)


def test_gate_that_never_rises_fails():
    table = ramp_table([0.5e-12] * 4)
    table["far2"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        bench.delays(table, 1.2)


def test_gate_before_its_pin_fails():
    table = ramp_table([0.5e-12] * 4)
    table["far1"] = np.clip((table["time"] - 0.5e-12) / 0.1e-12, 0, 1) * 1.2
    with pytest.raises(MeasureError):
        bench.delays(table, 1.2)


# the whole bench on a stand-in netlist

RF = (1.0, 2.0, 0.5, 1.5)
BB = (2.0, 0.5, 3.0, 1.0)
NEAR = (2.0, 3.0, 1.0, 4.0)
FAR = (150.0, 100.0, 200.0, 50.0)


def test_bench_on_known_wiring(tmp_path):
    print("two fingers of 100 ohm a path, 10 fF gates, wiring of known values")
    code, figures = run_bench(tmp_path, stand_in(RF, BB, NEAR, FAR))
    assert code == 0
    for p, path in enumerate(PATHS):
        wiring_ohms = expected_wiring(RF[p], BB[p])
        assert figures[f"wiring_{path}_ohm"] == pytest.approx(wiring_ohms, abs=2e-3)
        assert figures[f"rsw_{path}_ohm"] == pytest.approx(wiring_ohms + CHANNEL / 2, abs=2e-3)
        assert figures[f"gate_ph{p}_ohm"] == pytest.approx(FAR[p], rel=1e-4)
        assert figures[f"gate_delay_ph{p}_ps"] == pytest.approx(math.log(2) * FAR[p] * GATE_C * 1e12, rel=0.03)
    assert figures["wiring_worst_ohm"] == pytest.approx(max(expected_wiring(r, b) for r, b in zip(RF, BB)), abs=2e-3)
    assert figures["gate_worst_ohm"] == pytest.approx(200.0, rel=1e-4)


def test_bench_fails_without_netlist(tmp_path):
    code, figures = run_bench(tmp_path, None)
    assert code != 0
    assert not figures


def test_bench_fails_when_a_path_has_no_device(tmp_path):
    code, figures = run_bench(tmp_path, stand_in(RF, BB, NEAR, FAR, drop="in"))
    assert code != 0
    assert "wiring_worst_ohm" not in figures


def test_bench_fails_on_a_garbled_line(tmp_path):
    text = stand_in(RF, BB, NEAR, FAR).replace("Rw1 ", "Rw1 broken ", 1)
    code, figures = run_bench(tmp_path, text)
    assert code != 0
    assert "wiring_worst_ohm" not in figures
