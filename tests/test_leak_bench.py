"""Tests of the leak command's windows, trim steps and ngspice session"""

import cmath
import math
import os
import re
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
    print("windows of whole periods after the TIA reset, apart by their settle, inside the transient")
    windows, t_stop = leak.timeline()
    assert len(windows) == 7
    assert windows[0][0] > 50e-9
    lengths = [leak.WINDOW_PERIODS] + [leak.STEP_WINDOW_PERIODS] * 4 + [leak.WINDOW_PERIODS] * 2
    settles = [leak.STEP_SETTLE_PERIODS] * 4 + [leak.SETTLE_PERIODS] * 2
    for (start, end), length in zip(windows, lengths):
        assert (end - start) / leak.PERIOD == pytest.approx(length, abs=1e-6)
        assert start / leak.PERIOD == pytest.approx(round(start / leak.PERIOD), abs=1e-6)
    for before, after, settle in zip(windows, windows[1:], settles):
        assert after[0] - before[1] == pytest.approx(settle * leak.PERIOD, rel=1e-9)
    assert t_stop >= windows[-1][1] + leak.PERIOD * 0.999


# trim steps

PHASES = [cmath.exp(-1j * (math.pi / 2 * index + 0.1)) for index in range(4)]
STEPPED = (31, 31, 31, 31)

# Per-path steps of a sample, none of them at the 47 uV and 73 degrees that an earlier netlist gave
LSBS = [36e-6 * cmath.exp(1.05j), 58e-6 * cmath.exp(1.35j), 41e-6 * cmath.exp(1.15j), 55e-6 * cmath.exp(1.42j)]


def sample(lsbs=LSBS, untrimmed=500e-6 * cmath.exp(-1.1j)):
    """The window after the staircase and a confirm function of a linear sample with these steps."""
    steps = np.array(lsbs) * np.array(PHASES)
    calls = []

    def leakage(codes):
        return model.trimmed_phasor(untrimmed, MID, codes, steps)

    def confirm(codes):
        calls.append(codes)
        return {"leak": leakage(codes), "codes": codes}

    return {"leak": leakage(STEPPED), "codes": STEPPED}, steps, confirm, calls


def test_trim_on_measured_steps_needs_one_step():
    print("a search on the sample's own steps needs one step")
    reference, steps, confirm, calls = sample()
    trims = leak.trim(reference, STEPPED, steps, confirm)
    assert len(trims) == 1 and calls == [trims[0]["codes"]]
    assert abs(trims[0]["window"]["leak"]) == pytest.approx(abs(trims[0]["predicted"]), rel=1e-9)
    assert abs(trims[0]["window"]["leak"]) < 0.5 * 36e-6


def test_trim_keeps_the_top_bit():
    print("a leakage that the lower codes would cancel best is trimmed with every code at 16 or above")
    reference, steps, confirm, calls = sample(untrimmed=900e-6 * cmath.exp(-1.1j))
    trims = leak.trim(reference, STEPPED, steps, confirm)
    codes = [code for step in trims for code in step["codes"]]
    assert min(codes) >= 16
    unbounded, _ = model.search_codes(reference["leak"], STEPPED, steps)
    assert min(unbounded) < 16


def test_trim_refines_steps_off_by_a_factor_of_two():
    print("steps read at half their size leave a residue above -66 dBm, which one more search mends")
    reference, steps, confirm, calls = sample()
    trims = leak.trim(reference, STEPPED, steps / 2, confirm)
    assert len(trims) == 2 and len(calls) == 2
    assert measure.dbm(abs(trims[0]["window"]["leak"])) > leak.REFINE_DBM
    assert trims[1]["scale"] == pytest.approx(2.0, rel=1e-9)
    assert abs(trims[1]["window"]["leak"]) == pytest.approx(abs(trims[1]["predicted"]), rel=1e-9)
    assert abs(trims[1]["window"]["leak"]) < 0.5 * 36e-6

    print("with the refine level above the first step, it stops after one")
    reference, steps, confirm, calls = sample()
    assert len(leak.trim(reference, STEPPED, steps / 2, confirm, refine_dbm=0)) == 1


def test_trim_keeps_the_first_window_when_the_codes_stay():
    print("a refinement that keeps the codes is not confirmed again")
    reference, steps, confirm, calls = sample()
    trims = leak.trim(reference, STEPPED, steps, confirm, refine_dbm=-200)
    assert len(calls) == 1
    assert trims[-1]["window"] is trims[0]["window"]


def test_trim_with_a_garbled_window():
    print("a NaN leakage or three steps give no figure")
    reference, steps, confirm, calls = sample()
    with pytest.raises(ValueError):
        leak.trim({**reference, "leak": complex("nan")}, STEPPED, steps, confirm)
    with pytest.raises(ValueError):
        leak.trim(reference, STEPPED, steps[:3], confirm)
    assert calls == []


# a whole session on a synthetic sample

class SyntheticSession:
    """Stands in for ngspice: each table holds the leakage of a linear sample at the codes that the
    pins were last altered to, with quarter-period gates and the core awake."""

    def __init__(self, lsbs, untrimmed):
        self.lsbs = np.array(lsbs)
        self.untrimmed = untrimmed
        self.pins = {f"vbit_{path}{bit}": VDD if bit == 4 else 0.0 for path in model.PATHS for bit in range(leak.BITS)}
        self.time = 0.0
        self.commands = []

    def codes(self):
        return tuple(sum(1 << bit for bit in range(leak.BITS) if self.pins[f"vbit_{path}{bit}"] > VDD / 2)
                     for path in model.PATHS)

    def vector(self, name):
        assert name == "v(vdd)"
        return np.array([VDD, VDD])

    def command(self, text):
        self.commands.append(text)
        name, value = re.fullmatch(r"alter (\w+) dc = (\S+)", text).groups()
        self.pins[name] = float(value)

    def run_to(self, stop, first=None):
        # ngspice pauses at the first time point past the stop
        self.stop = stop
        self.time = stop + 10e-12

    def table(self, names):
        table = leak_table(codes=self.codes(), t_end=self.time)
        phases = model.gate_phases([measure.phasor(table["time"], table[f"ph{index}"], leak.F_LO,
                                                   self.stop - 4 * leak.PERIOD, self.stop) for index in range(4)])
        leakage = model.trimmed_phasor(self.untrimmed, MID, self.codes(), self.lsbs * phases)
        table["rf"] = abs(leakage) * np.cos(2 * math.pi * leak.F_LO * table["time"] + cmath.phase(leakage))
        return table


def test_session_of_a_synthetic_sample(capsys):
    print("a sample with four unequal paths, none at 47 uV and 73 degrees, is measured and trimmed")
    bench = leak.Bench.__new__(leak.Bench)
    bench.session = SyntheticSession(LSBS, 600e-6 * cmath.exp(2.2j))
    bench.codes = MID
    bench.windows, bench.t_stop = leak.timeline()
    untrimmed = bench.untrimmed()
    assert abs(untrimmed["leak"]) == pytest.approx(600e-6, rel=1e-3)

    print("each path is moved to 31 in turn, and its step read back")
    characterized = bench.characterize()
    assert [window["codes"] for window in characterized] == [(31, 16, 16, 16), (31, 16, 31, 16),
                                                             (31, 31, 31, 16), STEPPED]
    windows = [untrimmed, *characterized]
    steps = model.path_steps([window["leak"] for window in windows], [window["codes"] for window in windows])
    phases = model.gate_phases(untrimmed["gates"])
    assert model.path_lsb(steps, phases) == pytest.approx(np.array(LSBS), rel=2e-2)

    print("the trim confirms its codes and reports them")
    trims = leak.trim(characterized[-1], STEPPED, steps, bench.confirm)
    assert bench.codes == trims[-1]["codes"]
    assert abs(trims[-1]["window"]["leak"]) < 0.75 * 36e-6
    leak.report(untrimmed, characterized, steps, trims)
    out = capsys.readouterr().out
    printed = dict(re.findall(r"(?m)^(lsb_\w+_uv) = (\S+)$", out))
    for path, lsb in zip(model.PATHS, LSBS):
        assert float(printed[f"lsb_{path}_uv"]) == pytest.approx(abs(lsb) * 1e6, rel=2e-2)
    assert "untrimmed_dbm = -54.437\n" in out


# report

def window_of(leak_phasor, codes, start=100e-9):
    return {"leak": leak_phasor, "codes": codes, "start": start, "end": start + 4 * leak.PERIOD}


def report_text(capsys, first_dbm, second_dbm):
    """Report of a sample trimmed in two steps, whose predictions differ from the confirmed windows."""
    phases = np.array(PHASES)
    steps = np.array(LSBS) * phases
    untrimmed = {**window_of(1e-3 * cmath.exp(0.4j), MID, 60e-9), "gates": list(0.5 * phases),
                 "offsets": [0.3012, 0.2995, 0.2990, 0.3003], "current": 8.1e-3}
    characterized = [window_of(1e-3, codes, 80e-9 + 16e-9 * index)
                     for index, codes in enumerate([(31, 16, 16, 16), (31, 16, 31, 16), (31, 31, 31, 16), STEPPED])]

    def amplitude(dbm):
        return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))

    trims = [{"codes": (31, 24, 28, 19), "scale": 1.0, "predicted": amplitude(-90.0) * 1j,
              "window": window_of(amplitude(first_dbm), STEPPED)},
             {"codes": (30, 24, 28, 18), "scale": 1.9, "predicted": amplitude(-85.0),
              "window": window_of(amplitude(second_dbm), STEPPED)}]
    leak.report(untrimmed, characterized, steps, trims)
    return capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(-64.0, -72.5), (-72.5, -64.0)])
def test_report_gives_each_column_its_own_figure(capsys, first, second):
    print(f"steps confirmed at {first} and {second} dBm, predicted at -90 and -85 dBm")
    out = report_text(capsys, first, second)
    assert "untrimmed_dbm = -50.000\n" in out
    assert f"step1_dbm = {first:.3f}\n" in out and f"step2_dbm = {second:.3f}\n" in out
    assert "step1_predicted_dbm = -90.000\n" in out and "step2_predicted_dbm = -85.000\n" in out
    assert "predicted_dbm = -85.000\n" in out and f"leak_dbm = {second:.3f}\n" in out
    assert "code_ip = 30\n" in out and "code_qp = 18\n" in out and "trim_steps = 2\n" in out
    assert "lsb_qn_uv = 58.00\n" in out and "lsb_ip_uv = 36.00\n" in out
    assert f"lsb_in_deg = {math.degrees(1.15):.1f}\n" in out
    assert "active_ma = 8.100\n" in out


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
