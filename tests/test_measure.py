"""Tests of the Alpmix measurement code."""

import math

import numpy as np
import pytest

from alpmix.measure import (MeasureError, dbm, gain_db, irr_db, mean_over, phasor, read_table,
                            resample, s11_db, settle_time, settled_before, sidebands, wake_time,
                            window_start, worst, zin)

F_IF = 4e6
F_LO = 433.92e6
PERIOD = 1 / F_LO


def iq_pair(gain_error, sign, ripple=0.0):
    t = np.linspace(0, 500e-9, 20001)
    i = np.cos(2 * np.pi * F_IF * t) + ripple * np.cos(2 * np.pi * F_LO * t)
    q = sign * (1 + gain_error) * np.sin(2 * np.pi * F_IF * t)
    return t, i, q


# sidebands and image rejection

def test_upper_sideband_gives_positive_irr():
    print("upper sideband tone with 1 % Q gain error")
    t, i, q = iq_pair(0.01, +1)
    upper, lower = sidebands(t, i, q, F_IF, 250e-9, 500e-9)
    assert abs(upper) == pytest.approx(1.005, rel=1e-4)
    assert abs(lower) == pytest.approx(0.005, rel=1e-2)
    assert irr_db(upper, lower) == pytest.approx(20 * math.log10(201), abs=0.05)


def test_lower_sideband_gives_negative_irr():
    print("lower sideband tone gives the negative figure")
    t, i, q = iq_pair(0.01, -1)
    upper, lower = sidebands(t, i, q, F_IF, 250e-9, 500e-9)
    assert irr_db(upper, lower) == pytest.approx(-46.06, abs=0.05)


def test_lo_ripple_does_not_reach_the_sideband_bins():
    print("sidebands with LO ripple on I")
    t, i, q = iq_pair(0.01, +1, ripple=0.05)
    upper, lower = sidebands(t, i, q, F_IF, 250e-9, 500e-9)
    assert irr_db(upper, lower) == pytest.approx(46.06, abs=0.1)


def test_irr_rejects_zero_and_nan():
    print("irr_db without a figure")
    with pytest.raises(MeasureError):
        irr_db(1.0, 0.0)
    with pytest.raises(MeasureError):
        irr_db(float("nan"), 1.0)


# phasors

def test_phasor_amplitude_and_phase():
    print("phasor of 0.7 V at 0.4 rad")
    t = np.linspace(0, 10e-9, 4001)
    x = 0.2 + 0.7 * np.cos(2 * np.pi * F_LO * t + 0.4)
    a = phasor(t, x, F_LO, 2 * PERIOD, 4 * PERIOD)
    assert abs(a) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(a) == pytest.approx(0.4, abs=1e-3)


def test_phasor_needs_whole_periods():
    print("phasor over 2.5 periods raises")
    t = np.linspace(0, 10e-9, 4001)
    x = np.cos(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError):
        phasor(t, x, F_LO, 0, 2.5 * PERIOD)
    with pytest.raises(MeasureError):
        phasor(t, x, F_LO, 0, 20e-9)


def test_resample_excludes_the_end():
    print("resample of a ramp")
    t = np.array([0.0, 1.0, 2.0])
    x = np.array([0.0, 10.0, 20.0])
    assert np.allclose(resample(t, x, 0.0, 2.0, 4), [0, 5, 10, 15])
    with pytest.raises(MeasureError):
        resample(t, x, -1.0, 1.0, 4)


# port figures

def test_s11_of_known_loads():
    print("s11 of matched, open, short and 100 ohm loads")
    assert s11_db(50.0, 1.0) < -100
    assert s11_db(1.0, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert s11_db(0.0, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert s11_db(100.0, 1.0) == pytest.approx(-9.542, abs=0.01)
    assert s11_db(25.0, 1.0) == pytest.approx(-9.542, abs=0.01)
    assert zin(100.0 + 0j, 1.0) == pytest.approx(100.0)
    with pytest.raises(MeasureError):
        zin(1.0, 0.0)


def test_gain_and_dbm():
    print("gain_db and dbm of known amplitudes")
    assert gain_db(10.0, 1.0) == pytest.approx(20.0)
    assert gain_db(-0.5j, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    assert dbm(0.316) == pytest.approx(0.0, abs=0.01)
    assert dbm(1.0) == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(MeasureError):
        gain_db(0.0, 1.0)
    with pytest.raises(MeasureError):
        gain_db(1.0, 0.0)


# averages, settling and windows

def test_mean_over():
    print("mean_over of a sine on an offset and of a ramp")
    t = np.linspace(0, 10e-9, 2001)
    x = 0.3 + 0.1 * np.sin(2 * np.pi * F_LO * t)
    assert mean_over(t, x, 0, 4 * PERIOD) == pytest.approx(0.3, abs=1e-5)
    assert mean_over(t, t, 2e-9, 6e-9) == pytest.approx(4e-9, rel=1e-9)


def test_settle_time_of_an_exponential():
    print("settle_time of an exponential")
    t = np.linspace(0, 200e-9, 4001)
    x = 0.3 + 0.02 * np.exp(-t / 20e-9)
    expected = 20e-9 * math.log(0.02 / 0.005)
    assert settle_time(t, x, 0.3, 0.005, 0) == pytest.approx(expected, abs=0.1e-9)
    with pytest.raises(MeasureError):
        settle_time(t, x + 0.01, 0.3, 0.005, 0)


def test_window_start_and_worst():
    print("window_start and worst")
    assert window_start(550e-9, F_IF) == pytest.approx(300e-9)
    assert window_start(550e-9, F_IF, 2) == pytest.approx(50e-9)
    assert worst([3.0, 1.0]) == 3.0
    assert worst([1.0, 3.0]) == 3.0
    assert worst([3.0, 1.0], key="min") == 1.0
    assert worst([1.0, 3.0], key="min") == 1.0
    for bad in ([], [1.0, float("nan")], [1.0, float("inf")]):
        with pytest.raises(MeasureError):
            worst(bad)


# wake rule

def wake_waves(ready_at=184e-9, gates_on=True, current=6e-3, tau_idd=20e-9, tau_vcm=15e-9):
    t = np.arange(0, 400e-9, 0.05e-9)
    ripple = np.sin(2 * np.pi * F_LO * t)
    active = t > 5e-9
    idd = np.where(active, current * (1 - np.exp(-(t - 5e-9) / tau_idd)), 0.0) * (1 + 0.2 * ripple)
    released = t > 83e-9
    vcm = 0.3 + np.where(released, 0.02 * np.exp(-(t - 83e-9) / tau_vcm), 0.02) + 0.002 * ripple
    ready = np.where(t > ready_at, 1.2, 0.0)
    gates = []
    for phase in range(4):
        square = (np.mod(t * F_LO - phase / 4, 1) < 0.25) * 1.2
        gates.append(np.where((t > 74e-9) & gates_on, square, 0.0))
    return t, vcm, idd, ready, gates


def expected_wake(tau=15e-9):
    # The trailing 8-period average of the exponential reaches 5 mV later than the waveform does.
    span = 8 * PERIOD
    return 83e-9 + span + tau * math.log(0.02 * tau * (1 - math.exp(-span / tau)) / span / 0.005) - 5e-9


def expected_current_wake(tau):
    # The trailing average of I(1 - exp(-t/tau)) lies I tau (exp(span/tau) - 1) exp(-t/tau) / span below I.
    span = 8 * PERIOD
    return tau * math.log(tau * (math.exp(span / tau) - 1) / span / 0.02)


def test_wake_time_of_a_live_receiver():
    print("wake_time of a live receiver")
    t, vcm, idd, ready, gates = wake_waves()
    figure = wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)
    assert figure == pytest.approx(expected_wake(), abs=1e-9)


@pytest.mark.parametrize("tau_idd, tau_vcm", [(30e-9, 3e-9), (3e-9, 30e-9)])
def test_wake_time_follows_whichever_settles_last(tau_idd, tau_vcm):
    print(f"wake_time with the current settling in {tau_idd * 1e9:.0f} ns and the common mode in {tau_vcm * 1e9:.0f} ns")
    t, vcm, idd, ready, gates = wake_waves(ready_at=250e-9, tau_idd=tau_idd, tau_vcm=tau_vcm)
    figure = wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)
    current, common = expected_current_wake(tau_idd), expected_wake(tau_vcm)
    assert abs(current - common) > 20e-9
    assert figure == pytest.approx(max(current, common), abs=1e-9)


def test_dead_receiver_gives_no_wake_figure():
    print("wake_time of a flat, dead receiver")
    t = np.arange(0, 400e-9, 0.05e-9)
    flat = np.full_like(t, 0.3)
    with pytest.raises(MeasureError):
        wake_time(t, flat, np.zeros_like(t), np.zeros_like(t), [np.zeros_like(t)] * 4, 5e-9, 6.4e-3, PERIOD)


def test_no_ready_or_still_gates_give_no_wake_figure():
    print("wake_time without ready, then with still gates")
    t, vcm, idd, ready, gates = wake_waves()
    with pytest.raises(MeasureError):
        wake_time(t, vcm, idd, np.zeros_like(t), gates, 5e-9, 6.4e-3, PERIOD)
    t, vcm, idd, ready, gates = wake_waves(gates_on=False)
    with pytest.raises(MeasureError):
        wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)


def test_early_ready_or_low_current_give_no_wake_figure():
    print("wake_time with ready before settling, then with low current")
    t, vcm, idd, ready, gates = wake_waves(ready_at=60e-9)
    with pytest.raises(MeasureError):
        wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)
    t, vcm, idd, ready, gates = wake_waves(current=2e-3)
    with pytest.raises(MeasureError):
        wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)


def test_drifting_output_gives_no_wake_figure():
    print("wake_time with a common mode still drifting")
    t, vcm, idd, ready, gates = wake_waves()
    vcm = vcm + 0.04e6 * np.clip(t - 300e-9, 0, None)
    with pytest.raises(MeasureError):
        wake_time(t, vcm, idd, ready, gates, 5e-9, 6.4e-3, PERIOD)


# settling before a window

def test_settled_before_a_window():
    print("a live receiver settles as the wake rule says, before a window at 210 ns")
    t, vcm, idd, ready, gates = wake_waves()
    settled = settled_before(t, vcm, idd, 5e-9, 210e-9, 6.4e-3, PERIOD)
    assert settled - 5e-9 == pytest.approx(expected_wake(), abs=1e-9)

    print("a window at 100 ns starts before that")
    with pytest.raises(MeasureError, match="after the window"):
        settled_before(t, vcm, idd, 5e-9, 100e-9, 6.4e-3, PERIOD)


def test_settled_before_needs_final_values():
    print("a drifting common mode, low current or a window near the end give no settle time")
    t, vcm, idd, ready, gates = wake_waves()
    with pytest.raises(MeasureError, match="drifts"):
        settled_before(t, vcm + 0.04e6 * np.clip(t - 300e-9, 0, None), idd, 5e-9, 210e-9, 6.4e-3, PERIOD)
    with pytest.raises(MeasureError, match="half"):
        settled_before(t, vcm, idd / 4, 5e-9, 210e-9, 6.4e-3, PERIOD)
    with pytest.raises(MeasureError, match="no room"):
        settled_before(t, vcm, idd, 5e-9, t[-1] - 20e-9, 6.4e-3, PERIOD)


# wrdata files

def test_read_table(tmp_path):
    print("read_table of a good file")
    path = tmp_path / "good.txt"
    path.write_text("time v(a) i(vdd)\n 0.0 1.0 -1e-3\n 1e-9 2.0 -2e-3\n 2e-9 3.0 -3e-3\n")
    table = read_table(str(path))
    assert list(table) == ["time", "v(a)", "i(vdd)"]
    assert np.allclose(table["v(a)"], [1, 2, 3])


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("garbled", "time v(a)\n0 1\n1e-9 abc\n"),
    ("short_row", "time v(a)\n0 1\n1e-9\n"),
    ("backwards", "time v(a)\n0 1\n1e-9 2\n0.5e-9 3\n"),
    ("one_row", "time v(a)\n0 1\n"),
    ("no_header", "0 1\n1e-9 2\n2e-9 3\n"),
])
def test_read_table_rejects_bad_files(tmp_path, name, text):
    print(f"read_table rejects the {name} file")
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(str(path))


def test_read_table_rejects_a_missing_file(tmp_path):
    print("read_table rejects a missing file")
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "missing.txt"))
