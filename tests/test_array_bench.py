"""Tests of the array bench's path arithmetic, with resistors for the paths"""

import itertools
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATHS = ("bb_ip", "bb_qn", "bb_in", "bb_qp")


def run_bench(tmp_path, resistances):
    """Run the bench's own deck with one resistor a path; None leaves a path open."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    with open(os.path.join(ROOT, "benches", "array.sp")) as deck:
        title, body = deck.read().split("\n", 1)
    stand_in = [".param vdd=1.2",
                ".subckt alpmix_switch_array rf_node ph0 ph1 ph2 ph3 " + " ".join(PATHS)
                + " " + " ".join(f"c{index}" for index in range(20)) + " vss"]
    for number, (path, value) in enumerate(zip(PATHS, resistances)):
        if value is not None:
            stand_in.append(f"r{number} rf_node {path} {value}")
    stand_in.append(".ends")
    path = tmp_path / "array.sp"
    path.write_text("\n".join([title, *stand_in, body]))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+_ohm) = ([-+0-9.eE]+)", done.stdout)}


@pytest.mark.parametrize("order", list(itertools.permutations((7.0, 9.0, 6.0, 8.0)))[::5])
def test_worst_path_in_any_order(tmp_path, order):
    print(f"paths of {order} ohm")
    figures = run_bench(tmp_path, order)
    assert figures["rsw_worst_ohm"] == pytest.approx(9.0, rel=1e-6)
    assert figures["rsw_spread_ohm"] == pytest.approx(3.0, rel=1e-6)
    for path, value in zip(PATHS, order):
        assert figures[f"rsw_{path[3:]}_ohm"] == pytest.approx(value, rel=1e-6)


def test_open_path_gives_no_figure(tmp_path):
    print("one open path leaves no worst figure")
    figures = run_bench(tmp_path, (7.0, 9.0, 6.0, None))
    assert "rsw_worst_ohm" not in figures
    assert "rsw_spread_ohm" not in figures
