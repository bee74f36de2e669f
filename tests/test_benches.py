"""Tests of the bench figures on synthetic tables"""

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix import decks, measure, runlog  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

import pdn  # noqa: E402
import tone_post  # noqa: E402

VDD = 1.2
F_LO = 867.84e6 / 2
PERIOD = 1 / F_LO


def gates(t, start=80e-9, width=0.25, edge=50e-12, gap=10e-12):
    """Four phases in the order ph0 to ph3 from start on, with linear edges of the given 0 to 100% time.

    Each pulse is a quarter period wide at half swing, less the gap to the next phase.
    """
    columns = {}
    for index in range(4):
        local = np.mod(t - index * PERIOD / 4, PERIOD)
        high = width * PERIOD - gap
        up = np.clip(local / edge + 0.5, 0, 1)
        down = np.clip((high - local) / edge + 0.5, 0, 1)
        wave = VDD * np.minimum(up, down)
        wave = np.maximum(wave, VDD * np.clip((local - PERIOD) / edge + 0.5, 0, 1))
        columns[f"ph{index}"] = np.where(t > start, wave, 0.0)
    return columns


# tone bench

# The bench's source resistance and window, written here rather than read from the code under test
R_SOURCE = 50.0
WINDOW_START = 210e-9
SPAN = 8 * PERIOD


def tone_table(z_load=40 + 20j, gain_db=30.0, iq_sign=1, drop=None, wake=180e-9):
    """A tone run into a known load, with I and Q of a known gain and sideband.

    Until wake the core is still waking: the outputs sit 50 mV low with no tone and the supply draws
    1 mA. From wake on they carry the tone at 0.3 V and the supply draws 6.5 mA. Averaged over 8 LO
    periods, the current comes within 2% of its final value 0.976 of that span later.
    """
    t = np.arange(0, tone_post.T_END + 1e-12, 5e-12)
    emf = 4e-3
    v_port = emf * z_load / (z_load + R_SOURCE)
    phase = 2 * np.pi * tone_post.F_RF * t
    awake = t >= wake
    out = np.where(awake, abs(v_port) * 10 ** (gain_db / 20), 0.0)
    level = np.where(awake, 0.3, 0.25)
    turn = 2 * np.pi * tone_post.F_IF * t
    table = {
        "time": t,
        "rf_src": emf * np.cos(phase),
        "rf": np.real(v_port * np.exp(1j * phase)),
        "out_ip": level + out / 2 * np.cos(turn),
        "out_in": level - out / 2 * np.cos(turn),
        "out_qp": level + iq_sign * out / 2 * np.sin(turn),
        "out_qn": level - iq_sign * out / 2 * np.sin(turn),
        "idd": np.where(awake, 6.5e-3, 1e-3),
        "supply": np.full_like(t, VDD),
        "threshold": np.full_like(t, 0.75 * VDD),
        **gates(t, start=20e-9),
    }
    if drop:
        del table[drop]
    return measure.Table(table)


def test_tone_figures_of_a_known_load():
    print("tone figures: 40 + j20 ohm load, 30 dB gain, upper sideband")
    figures = tone_post.tone_figures(tone_table())
    gamma = abs((40 + 20j - 50) / (40 + 20j + 50))
    assert figures["zin_re_ohm"] == pytest.approx(40.0, abs=0.05)
    assert figures["zin_im_ohm"] == pytest.approx(20.0, abs=0.05)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(gamma), abs=0.02)
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.01)
    assert figures["irr_db"] > 60
    assert figures["power_mw"] == pytest.approx(6.5 * VDD, rel=1e-6)
    for index in range(4):
        assert figures[f"ph{index}_width_ps"] == pytest.approx(PERIOD / 4 * 1e12 - 10, abs=0.5)

    # The 0.75 threshold adds half the 50 ps edge to the 10 ps gap at half swing
    assert figures["gap_max_ps"] == pytest.approx(35, abs=0.5)
    assert figures["gap_min_ps"] == pytest.approx(35, abs=0.5)
    assert figures["ramp_ps"] == pytest.approx(40, abs=0.5)
    assert figures["threshold_v"] == pytest.approx(0.9)

    print("the window starts at 210 ns, after the outputs settled at 198 ns")
    assert figures["window_start_ns"] == pytest.approx(WINDOW_START * 1e9, abs=1e-6)
    assert figures["settled_ns"] == pytest.approx((180e-9 + (1 - 0.02 * 6.5 / 5.5) * SPAN) * 1e9, abs=0.05)


def test_tone_figures_of_a_capacitive_load_and_low_gain():
    print("tone figures: 60 - j35 ohm load, 24 dB gain")
    figures = tone_post.tone_figures(tone_table(60 - 35j, 24.0))
    assert figures["zin_re_ohm"] == pytest.approx(60.0, abs=0.05)
    assert figures["zin_im_ohm"] == pytest.approx(-35.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(24.0, abs=0.01)


def test_tone_figures_with_i_and_q_swapped():
    print("tone figures: Q leading I reads as the lower sideband")
    figures = tone_post.tone_figures(tone_table(iq_sign=-1))
    assert figures["irr_db"] < -60
    assert figures["gain_db"] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("column", ["rf", "rf_src", "out_qn", "ph2", "idd", "threshold", "supply"])
def test_tone_figures_with_a_missing_column(column):
    print(f"tone figures without {column}")
    with pytest.raises(MeasureError):
        tone_post.tone_figures(tone_table(drop=column))


def test_tone_figures_of_a_core_still_waking():
    print("a core that settles at 213 ns, inside the window, gives no figure")
    with pytest.raises(MeasureError, match="settle"):
        tone_post.tone_figures(tone_table(wake=195e-9))

    print("one that wakes only at 230 ns gives none either")
    with pytest.raises(MeasureError):
        tone_post.tone_figures(tone_table(wake=230e-9))


def test_tone_figures_of_a_dead_core():
    print("a core whose current stays at 1 mA, or whose gates stop, gives no figure")
    table = tone_table()
    table["idd"] = np.full_like(table["time"], 1e-3)
    with pytest.raises(MeasureError):
        tone_post.tone_figures(table)
    table = tone_table()
    for index in range(4):
        table[f"ph{index}"] = np.where(table["time"] < 200e-9, table[f"ph{index}"], 0.0)
    with pytest.raises(MeasureError):
        tone_post.tone_figures(table)


# power-down bench

def sleep_table(high_tia=3e-6, low_tia=1e-6, drift=0.0, drop=None):
    t = np.linspace(0, 1e-6, 501)
    table = {"time": t}
    for level, tia in (("high", high_tia), ("low", low_tia)):
        for block in pdn.SLEEPING:
            value = tia if block == "tia" else 1e-7
            table[f"{level}_{block}"] = np.full_like(t, value) + drift * t / t[-1]
    if drop:
        del table[drop]
    return measure.Table(table)


def test_sleep_current_of_each_copy():
    print("sleeping current sums the blocks of each copy at the end of the run")
    table = sleep_table()
    assert pdn.sleep_current(table, "high")["total"] == pytest.approx(3.5e-6)
    assert pdn.sleep_current(table, "low")["total"] == pytest.approx(1.5e-6)
    assert pdn.sleep_current(table, "low")["tia"] == pytest.approx(1e-6)


def test_sleep_current_still_drifting_or_missing():
    print("a drifting copy or a missing block current gives no figure")
    with pytest.raises(MeasureError):
        pdn.sleep_current(sleep_table(drift=2e-6), "high")
    with pytest.raises(MeasureError):
        pdn.sleep_current(sleep_table(drop="low_seq"), "low")


@pytest.mark.parametrize("high, low", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_off_current_is_the_worse_copy_in_either_order(high, low):
    print(f"copies with the LO pin high and low drawing {high * 1e6:.0f} and {low * 1e6:.0f} uA in their TIAs")
    currents, worst = pdn.off_current(sleep_table(high_tia=high, low_tia=low))
    assert worst == pytest.approx(3.5e-6, rel=1e-9)
    assert currents["high"]["total"] == pytest.approx(high + 0.5e-6, rel=1e-9)
    assert currents["low"]["total"] == pytest.approx(low + 0.5e-6, rel=1e-9)


def test_off_current_of_a_garbled_copy():
    print("a copy without its sequencer current gives no off current")
    with pytest.raises(MeasureError):
        pdn.off_current(sleep_table(drop="high_seq"))


def wake_table(residual=1e-6, ready=True):
    t = np.linspace(0, pdn.T_SLEEP + 30e-9, round((pdn.T_SLEEP + 30e-9) / 50e-12) + 1)
    on = (t > 5e-9) & (t < pdn.T_SLEEP + 1e-12)
    table = {"time": t, "supply": np.full_like(t, VDD),
             "ready": np.where((t > pdn.T_SLEEP - 20e-9) & (t < pdn.T_SLEEP) & ready, VDD, 0.0)}
    for number, block in enumerate(pdn.WAKING):
        table[f"i_{block}"] = np.where(on, (number + 1) * 1e-3, residual)
    return measure.Table(table)


def test_shutdown_of_the_waking_copy():
    print("waking copy: active current, then every block off")
    figures = pdn.shutdown(wake_table())
    assert figures["active_ma"] == pytest.approx(15.0, rel=1e-6)
    assert figures["shutdown_ua"] == pytest.approx(5.0, rel=1e-6)
    with pytest.raises(MeasureError):
        pdn.shutdown(wake_table(residual=30e-6))
    with pytest.raises(MeasureError):
        pdn.shutdown(wake_table(ready=False))


def test_log_with_a_fallback_operating_point():
    print("a transient operating point or an error in the log gives no figure")
    decks.check_log("Initial Transient Solution\nTotal analysis time (seconds) = 1\n", "deck")
    with pytest.raises(MeasureError):
        decks.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "deck")
    with pytest.raises(MeasureError):
        decks.check_log("Error: no such vector\n", "deck")


def test_cosim_link(tmp_path):
    print("the sequencer model is linked into the run folder")
    target = tmp_path / "Build" / "Sequencer.vvp"
    target.parent.mkdir()
    target.write_text("vvp")
    line = f'.model seq d_cosim simulation="ivlng" sim_args=["{target}"] delay=20p\n'
    linked = decks.link_cosim(line, str(tmp_path))
    assert 'sim_args=["./cosim_sequencer.vvp"]' in linked
    assert os.path.realpath(tmp_path / "cosim_sequencer.vvp") == str(target)
    assert decks.link_cosim(".option num_threads=1\n", str(tmp_path)) == ".option num_threads=1\n"
    with pytest.raises(MeasureError):
        decks.link_cosim(line.replace("Sequencer", "Missing"), str(tmp_path))


def test_phasor_of_a_complex_load_by_hand():
    print("port phasors of a known complex load")
    z_load = 30 - 10j
    v_port = 4e-3 * z_load / (z_load + 50)
    i_port = (4e-3 - v_port) / 50
    assert measure.zin(v_port, i_port) == pytest.approx(z_load)
    assert cmath.phase(measure.zin(v_port, i_port)) < 0


def test_table_figures_prints_each_figure(tmp_path, capsys):
    print("a post-step reads its table from the run folder and prints its figures")
    (tmp_path / "bench.dat").write_text("time a\n0 1.5\n1e-9 2.5\n")
    step = runlog.table_figures("bench.dat", lambda data: {"last_a": data["a"][-1], "mean_a": 2.0}, 2)
    step(str(tmp_path))
    out = capsys.readouterr().out
    assert "last_a = 2.50\n" in out and "mean_a = 2.00\n" in out
    with pytest.raises(MeasureError):
        runlog.table_figures("missing.dat", lambda data: {}, 2)(str(tmp_path))
