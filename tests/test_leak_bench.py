"""Tests of the leak command's windows, trim steps and ngspice session"""

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix import measure, model  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

import leak  # noqa: E402

VDD = 1.2
MID = (16, 16, 16, 16)
T_END = 60e-9


def leak_table(amplitude=200e-6, offsets=(1e-3, 0, -0.5e-3, 0), gate_stop=None, current=8e-3,
               codes=MID, t_end=T_END, drop=None):
    """Four quarter-period gates, an LO tone at the port beside its second harmonic, and the pins."""
    t = np.arange(0, t_end + 1e-12, 5e-12)
    omega = 2 * math.pi * leak.F_LO
    table = {"time": t, "vdd": np.full_like(t, VDD), "supply": np.full_like(t, -current),
             "rf": amplitude * np.cos(omega * t + 0.7) + 1e-3 * np.sin(2 * omega * t)}
    for index in range(4):
        local = np.mod(t - index * leak.PERIOD / 4, leak.PERIOD)
        wave = VDD * (local < leak.PERIOD / 4)
        table[f"ph{index}"] = np.where(t < (gate_stop or 1), wave, 0.0)
    for path, offset in zip(model.PATHS, offsets):
        table[f"bb_{path}"] = 0.3 + offset + 50e-3 * np.cos(omega * t)
    for path, code in zip(model.PATHS, codes):
        for bit in range(leak.BITS):
            table[f"code_{path}{bit}"] = np.full_like(t, VDD if code >> bit & 1 else 0.0)
    if drop:
        del table[drop]
    return measure.Table(table)


def last_window(periods=8):
    return T_END - periods * leak.PERIOD, T_END


# windows

def test_window_of_a_known_tone():
    print("a 200 uV tone at 0.7 rad, offsets of 1 and -0.5 mV and 8 mA")
    figures = leak.window(leak_table(), *last_window(), MID)
    assert figures["leak"] == pytest.approx(200e-6 * cmath.exp(0.7j), abs=0.5e-6)
    assert figures["offsets"] == pytest.approx([0.301, 0.3, 0.2995, 0.3], abs=1e-6)
    assert figures["current"] == pytest.approx(8e-3, rel=1e-9)
    phases = model.gate_phases(figures["gates"])
    assert np.angle(phases[1] / phases[0]) == pytest.approx(-math.pi / 2, abs=5e-3)
    assert np.angle(phases[3] / phases[0]) == pytest.approx(math.pi / 2, abs=5e-3)

    print("half the tone reads 6 dB lower")
    half = leak.window(leak_table(amplitude=100e-6), *last_window(), MID)
    assert measure.dbm(abs(half["leak"])) == pytest.approx(measure.dbm(abs(figures["leak"])) - 6.02, abs=0.02)


def test_window_of_a_dead_or_sleeping_core():
    print("still gates, 3 mA of supply current or a short run give no figure")
    with pytest.raises(MeasureError):
        leak.window(leak_table(gate_stop=30e-9), *last_window(), MID)
    with pytest.raises(MeasureError):
        leak.window(leak_table(current=3e-3), *last_window(), MID)
    with pytest.raises(MeasureError):
        leak.window(leak_table(t_end=T_END - 5e-9), *last_window(), MID)
    print("4.5 mA passes, since half the typical current is 3.9 mA")
    leak.window(leak_table(current=4.5e-3), *last_window(), MID)


def test_window_checks_every_code_pin():
    print("pins at 16 read against codes of 16 and of 17, then a missing pin and a missing column")
    leak.window(leak_table(codes=(16, 3, 31, 0)), *last_window(), (16, 3, 31, 0))
    with pytest.raises(MeasureError):
        leak.window(leak_table(), *last_window(), (16, 16, 17, 16))
    for column in ("code_qp0", "rf", "ph2", "bb_in", "supply", "vdd"):
        with pytest.raises(MeasureError):
            leak.window(leak_table(drop=column), *last_window(), MID)


def test_window_needs_whole_periods():
    print("a window of 7.5 periods gives no figure")
    with pytest.raises(MeasureError):
        leak.window(leak_table(), T_END - 7.5 * leak.PERIOD, T_END, MID)


def test_timeline():
    print("windows of whole periods after the TIA reset, apart by the settle, inside the transient")
    windows, t_stop = leak.timeline()
    assert len(windows) == 3
    assert windows[0][0] > 50e-9
    for start, end in windows:
        assert (end - start) / leak.PERIOD == pytest.approx(leak.WINDOW_PERIODS, abs=1e-6)
        assert start / leak.PERIOD == pytest.approx(round(start / leak.PERIOD), abs=1e-6)
    for before, after in zip(windows, windows[1:]):
        assert after[0] - before[1] == pytest.approx(leak.SETTLE_PERIODS * leak.PERIOD, rel=1e-9)
    assert t_stop >= windows[-1][1] + leak.PERIOD * 0.999


# trim steps

PHASES = [cmath.exp(-1j * (math.pi / 2 * index + 0.1)) for index in range(4)]


def sample(lsb, untrimmed=500e-6 * cmath.exp(-1.1j)):
    """An untrimmed window and a confirm function of a linear sample with this LSB phasor."""
    steps = model.code_steps(lsb, PHASES)
    calls = []

    def confirm(codes):
        calls.append(codes)
        return {"leak": model.trimmed_phasor(untrimmed, MID, codes, steps)}

    return {"leak": untrimmed, "gates": [0.54 * phase for phase in PHASES]}, confirm, calls


def test_trim_stops_after_one_step_below_the_refine_level():
    print("a sample whose LSB the model knows needs one step")
    untrimmed, confirm, calls = sample(model.LSB_PHASOR)
    steps = leak.trim(untrimmed, confirm)
    assert len(steps) == 1 and calls == [steps[0]["codes"]]
    assert abs(steps[0]["window"]["leak"]) == pytest.approx(abs(steps[0]["predicted"]), rel=1e-9)
    assert abs(steps[0]["window"]["leak"]) < 0.75 * abs(model.LSB_PHASOR)


def test_trim_refines_an_lsb_off_by_a_factor_of_two():
    print("a sample with twice the model's LSB, turned by 25 degrees, is refined once")
    true_lsb = 2 * model.LSB_PHASOR * cmath.exp(0.44j)
    untrimmed, confirm, calls = sample(true_lsb)
    steps = leak.trim(untrimmed, confirm)
    assert len(steps) == 2 and len(calls) == 2
    assert measure.dbm(abs(steps[0]["window"]["leak"])) > leak.REFINE_DBM
    assert steps[1]["lsb"] == pytest.approx(true_lsb, rel=1e-9)
    assert abs(steps[1]["window"]["leak"]) == pytest.approx(abs(steps[1]["predicted"]), rel=1e-9)
    assert abs(steps[1]["window"]["leak"]) < 0.75 * abs(true_lsb)

    print("with the refine level above the first step, it stops after one")
    untrimmed, confirm, calls = sample(true_lsb)
    assert len(leak.trim(untrimmed, confirm, refine_dbm=0)) == 1


def test_trim_keeps_the_first_window_when_the_codes_stay():
    print("a refinement that keeps the codes is not confirmed again")
    untrimmed, confirm, calls = sample(model.LSB_PHASOR)
    steps = leak.trim(untrimmed, confirm, refine_dbm=-200)
    assert len(calls) == 1
    assert steps[-1]["window"] is steps[0]["window"]


def test_trim_with_a_garbled_window():
    print("a NaN leakage or three gates give no figure")
    untrimmed, confirm, calls = sample(model.LSB_PHASOR)
    with pytest.raises(ValueError):
        leak.trim({**untrimmed, "leak": complex("nan")}, confirm)
    with pytest.raises(ValueError):
        leak.trim({**untrimmed, "gates": untrimmed["gates"][:3]}, confirm)
    assert calls == []


# ngspice session

RC_DECK = """RC pause test
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1n
.option num_threads=1
.end
"""


def test_session_pauses_alters_and_resumes(tmp_path, monkeypatch):
    print("an RC circuit paused at 3 us, stepped to 1 V and resumed to 6 us")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "rc.sp").write_text(RC_DECK)
    session = leak.Ngspice(str(tmp_path), "rc.log")
    session.command("source rc.sp")
    session.run_to(3e-6, "tran 10n 10u")
    assert session.vector("v(b)")[-1] == 0
    session.command("alter v1 dc = 1")
    session.run_to(6e-6)
    data = session.table({"b": "v(b)"})
    assert data["time"][-1] == pytest.approx(6e-6, rel=1e-2)
    assert np.interp(4e-6, data["time"], data["b"]) == pytest.approx(1 - math.exp(-1), rel=2e-3)
    assert data["b"][-1] == pytest.approx(1 - math.exp(-3), rel=2e-3)

    print("a missing vector, a stop past the end and a refused command fail")
    with pytest.raises(MeasureError):
        session.vector("v(nothere)")
    with pytest.raises(MeasureError):
        session.run_to(20e-6)
    with pytest.raises(MeasureError):
        session.command("frobnicate")


def test_session_with_a_missing_deck_or_device(tmp_path, monkeypatch):
    print("sourcing a missing deck and altering a missing source fail")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with pytest.raises(MeasureError):
        leak.Ngspice(str(tmp_path), "missing.log").command("source nothere.sp")
    session = leak.Ngspice(str(tmp_path), "device.log")
    session.command("source rc.sp")
    with pytest.raises(MeasureError):
        session.command("alter vnothere dc = 1")


def test_deck_needs_signoffs_files(tmp_path, monkeypatch):
    print("a deck without signoff's header or .spiceinit fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, str(tmp_path / "x"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        leak.write_deck(str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError):
        leak.write_deck(str(tmp_path))
