"""Tests of the sequencer bench's read-out"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import seq  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def netlist(cells, outputs=("q",)):
    """A one-module netlist whose outputs are nets 10, 11 and so on."""
    ports = {"clk": {"direction": "input", "bits": [2]}, "d": {"direction": "input", "bits": [3]}}
    for index, name in enumerate(outputs):
        ports[name] = {"direction": "output", "bits": [10 + index]}
    return {"modules": {"top": {"ports": ports, "cells": dict(enumerate(cells))}}}


def flop(d, q, kind="sg13g2_dfrbpq_1"):
    return {"type": kind, "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
            "connections": {"CLK": [2], "D": [d], "RESET_B": [3], "Q": [q]}}


def gate(kind, inputs, y, out_pin="Y"):
    pins = {chr(ord("A") + index): [bit] for index, bit in enumerate(inputs)}
    directions = {pin: "input" for pin in pins}
    directions[out_pin] = "output"
    return {"type": kind, "port_directions": directions, "connections": dict(pins, **{out_pin: [y]})}


def test_summary_reads_its_line():
    text = "running\nchecks = 120\nfailures = 3\nunknowns = 0\n"
    assert seq.summary(text, "failures") == 3
    assert seq.summary(text, "checks") == 120
    assert seq.summary(text, "unknowns") == 0


@pytest.mark.parametrize("text", [
    "checks = 5\n",
    "failures = 1\nfailures = 0\n",
    "failures = many\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "FAIL something, failures = 0\n",
])
def test_summary_refuses_missing_or_garbled(text):
    with pytest.raises(seq.BenchError):
        seq.summary(text, "failures")


def test_flop_driven_output_passes():
    assert seq.unregistered_outputs(netlist([flop(3, 10)]), "top", ("q",)) == []


def test_inverted_flop_output_passes():
    cells = [flop(3, 20), gate("sg13g2_inv_1", [20], 10)]
    assert seq.unregistered_outputs(netlist(cells), "top", ("q",)) == []


def test_buffered_flop_output_passes():
    cells = [flop(3, 20), gate("sg13g2_buf_2", [20], 10, out_pin="X")]
    assert seq.unregistered_outputs(netlist(cells), "top", ("q",)) == []


def test_decoded_output_fails():
    cells = [flop(3, 20), flop(3, 21), gate("sg13g2_nand2_1", [20, 21], 10)]
    assert seq.unregistered_outputs(netlist(cells), "top", ("q",)) == ["q"]


def test_inverted_gate_output_fails():
    cells = [flop(3, 20), flop(3, 21), gate("sg13g2_nor2_1", [20, 21], 22), gate("sg13g2_inv_1", [22], 10)]
    assert seq.unregistered_outputs(netlist(cells), "top", ("q",)) == ["q"]


def test_two_inverters_fail():
    cells = [flop(3, 20), gate("sg13g2_inv_1", [20], 21), gate("sg13g2_inv_1", [21], 10)]
    assert seq.unregistered_outputs(netlist(cells), "top", ("q",)) == ["q"]


def test_each_output_judged_on_its_own():
    cells = [flop(3, 10), gate("sg13g2_and2_1", [10, 3], 11, out_pin="X")]
    assert seq.unregistered_outputs(netlist(cells, ("a", "b")), "top", ("a", "b")) == ["b"]
    cells = [gate("sg13g2_and2_1", [2, 3], 10, out_pin="X"), flop(3, 11)]
    assert seq.unregistered_outputs(netlist(cells, ("a", "b")), "top", ("a", "b")) == ["a"]


def test_undriven_output_fails():
    assert seq.unregistered_outputs(netlist([flop(3, 20)]), "top", ("q",)) == ["q"]


def test_missing_output_or_directions_raise():
    with pytest.raises(seq.BenchError):
        seq.unregistered_outputs(netlist([flop(3, 10)]), "top", ("q", "ready"))
    cell = flop(3, 10)
    del cell["port_directions"]
    with pytest.raises(seq.BenchError):
        seq.unregistered_outputs(netlist([cell]), "top", ("q",))


def run_bench(tmp_path, monkeypatch, **changes):
    """Run the bench's main in tmp_path; return its exit status and what it printed."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in changes.items():
        monkeypatch.setattr(seq, name, value)
    with pytest.raises(SystemExit) as stop:
        seq.main()
    return stop.value.code


def test_compile_error_gives_no_figure(tmp_path, monkeypatch, capsys):
    code = run_bench(tmp_path, monkeypatch, RTL=os.path.join(CASES, "seq_garbled.sv"))
    printed = capsys.readouterr().out
    assert code == 1
    assert "no figure" in printed
    assert " = " not in printed


def test_garbled_summary_gives_no_figure(tmp_path, monkeypatch, capsys):
    benches = {"bench": (os.path.join(CASES, "seq_silent_tb.sv"), ("checks", "failures"))}
    code = run_bench(tmp_path, monkeypatch, BENCHES=benches)
    printed = capsys.readouterr().out
    assert code == 1
    assert "garbled" in printed
    assert " = " not in printed


def test_missing_tool_gives_no_figure(tmp_path):
    script = os.path.join(os.path.dirname(CASES), "..", "benches", "seq.py")
    result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert "iverilog is not on the path" in result.stdout
    assert " = " not in result.stdout
