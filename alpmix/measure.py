"""Waveform measurements for the Alpmix benches."""

import math
import os

import numpy as np


class MeasureError(ValueError):
    """No figure can be given from the data."""


def _array(x, name):
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise MeasureError(f"{name} must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds a non-finite value")
    return a


def _pair(t, x):
    t = _array(t, "time")
    x = _array(x, "signal")
    if t.size != x.size:
        raise MeasureError(f"time has {t.size} points and the signal {x.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, x


def _window(t, t0, t1):
    if not (math.isfinite(t0) and math.isfinite(t1)) or t1 <= t0:
        raise MeasureError(f"empty window [{t0}, {t1}]")

    # Accept ends that miss the data by rounding only, because windows are often computed back from the last point.
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window [{t0:.6g}, {t1:.6g}] lies outside the data [{t[0]:.6g}, {t[-1]:.6g}]")
    return max(t0, t[0]), min(t1, t[-1])


class Table(dict):
    """Columns of a wrdata file by name; a missing column gives no figure."""

    def __missing__(self, name):
        raise MeasureError(f"no column {name!r} in the table")


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # check header and rows
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line is not a header of names")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 rows of data")
    data = np.empty((len(rows), len(names)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} entries, expected {len(names)}")
        try:
            data[number - 2] = [float(entry) for entry in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite entry")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} is not strictly increasing")
    return Table({name: data[:, column].copy() for column, name in enumerate(names)})


def resample(t, x, t0, t1, n):
    """Sample x linearly on n uniform points over [t0, t1), end excluded."""
    t, x = _pair(t, x)
    t0, t1 = _window(t, t0, t1)
    n = int(n)
    if n < 2:
        raise MeasureError("resample needs at least 2 points")
    grid = t0 + (t1 - t0) * np.arange(n) / n
    return np.interp(grid, t, x)


def _points(t, f, t0, t1, n):
    periods = (t1 - t0) * f
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * periods:
        raise MeasureError(f"window of {t1 - t0:.6g} s holds {periods:.6f} periods of {f:.6g} Hz, not a whole number")
    if n is None:
        # Oversample the data, so that the sum is the integral of the interpolated waveform and the LO ripple cannot alias into the bin.
        inside = np.count_nonzero((t >= t0) & (t <= t1))
        n = max(64 * whole, 2 * inside, 256)
    return int(n)


def phasor(t, x, f, t0, t1, n=None):
    """Complex amplitude A with x ~ Re(A exp(j 2 pi f t)) over whole periods of f."""
    t, x = _pair(t, x)
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"frequency {f} is not positive")
    t0, t1 = _window(t, t0, t1)
    n = _points(t, f, t0, t1, n)
    grid = t0 + (t1 - t0) * np.arange(n) / n
    samples = np.interp(grid, t, x)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * f * grid)))


def sidebands(t, i, q, f_if, t0, t1, n=None):
    """Amplitudes of the +f_if and -f_if components of i + j q."""
    t, i = _pair(t, i)
    _, q = _pair(t, q)
    if not (math.isfinite(f_if) and f_if > 0):
        raise MeasureError(f"IF {f_if} is not positive")
    t0, t1 = _window(t, t0, t1)
    n = _points(t, f_if, t0, t1, n)
    grid = t0 + (t1 - t0) * np.arange(n) / n
    z = np.interp(grid, t, i) + 1j * np.interp(grid, t, q)
    turn = np.exp(-2j * np.pi * f_if * grid)
    upper = complex(np.mean(z * turn))
    lower = complex(np.mean(z * np.conj(turn)))
    return upper, lower


def _magnitude(value, name):
    magnitude = abs(complex(value))
    if not math.isfinite(magnitude):
        raise MeasureError(f"{name} is not finite")
    if magnitude == 0:
        raise MeasureError(f"{name} is zero")
    return magnitude


def irr_db(upper, lower):
    """Image rejection, positive when the upper sideband dominates."""
    return 20 * math.log10(_magnitude(upper, "upper sideband") / _magnitude(lower, "lower sideband"))


def gain_db(v_out_amp, v_in_amp):
    """Voltage gain in dB."""
    return 20 * math.log10(_magnitude(v_out_amp, "output amplitude") / _magnitude(v_in_amp, "input amplitude"))


def zin(v_port, i_port):
    """Port impedance, with i_port flowing into the port."""
    _magnitude(i_port, "port current")
    if not math.isfinite(abs(complex(v_port))):
        raise MeasureError("port voltage is not finite")
    return complex(v_port) / complex(i_port)


def s11_db(v_port, i_port, z0=50.0):
    """Return loss figure 20 log10|S11|, with i_port flowing into the port."""
    v_port = complex(v_port)
    i_port = complex(i_port)
    if not (math.isfinite(abs(v_port)) and math.isfinite(abs(i_port))):
        raise MeasureError("port phasor is not finite")
    if not z0 > 0:
        raise MeasureError(f"reference impedance {z0} is not positive")
    incident = v_port + z0 * i_port
    if incident == 0:
        raise MeasureError("no incident wave at the port")
    gamma = abs((v_port - z0 * i_port) / incident)

    # Floor a perfect match at -240 dB so that the figure stays printable.
    return 20 * math.log10(max(gamma, 1e-12))


def dbm(v_amp, r=50.0):
    """Power of a sinusoid of amplitude v_amp into r, in dBm."""
    if not r > 0:
        raise MeasureError(f"load {r} is not positive")
    amplitude = _magnitude(v_amp, "amplitude")
    return 10 * math.log10(amplitude ** 2 / (2 * r) / 1e-3)


def mean_over(t, x, t0, t1):
    """Time average of x over [t0, t1] by the trapezoidal rule."""
    t, x = _pair(t, x)
    t0, t1 = _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(times, t, x)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (t1 - t0))


def _trailing_average(t, x, span):
    """Mean of x over [t - span, t] at each sample from t[0] + span on."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (x[1:] + x[:-1]) / 2)))
    valid = t >= t[0] + span
    times = t[valid]
    averages = (area[valid] - np.interp(times - span, t, area)) / span
    return times, averages


def settle_time(t, x, final, tol, t_start, average=None):
    """Earliest time after t_start from which x stays within tol of final."""
    t, x = _pair(t, x)
    if not (tol > 0 and math.isfinite(final)):
        raise MeasureError("settling needs a finite final value and a positive tolerance")
    if average:
        if not average > 0 or t[0] + average >= t[-1]:
            raise MeasureError(f"averaging span {average} does not fit the data")
        t, x = _trailing_average(t, x, average)
    keep = t >= t_start
    if not np.any(keep):
        raise MeasureError(f"no data after {t_start}")
    times = t[keep]
    error = np.abs(x[keep] - final)
    outside = np.flatnonzero(error > tol)
    if outside.size == 0:
        return float(max(t_start, times[0]))
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError(f"never settles within {tol:.3g} of {final:.6g}")

    # interpolate the last crossing into the band
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - tol) / (e0 - e1)
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def _rise_time(t, x, level):
    above = x > level
    if above[0] or not above[-1]:
        return None
    first = np.flatnonzero(above)
    index = first[0]
    fraction = (level - x[index - 1]) / (x[index] - x[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def _settled(t, vcm_out, idd, t_start, i_typical, span):
    """Time from which the output common mode and the supply current stay within 5 mV and 2% of their
    final values, both averaged over span, after checking that those values are final: the current
    is at least half of i_typical, and over the last 50 ns they drift by less than 1 mV and 0.5%."""
    tail = 50e-9
    vcm_final = mean_over(t, vcm_out, t[-1] - span, t[-1])
    idd_final = mean_over(t, idd, t[-1] - span, t[-1])
    if idd_final < i_typical / 2:
        raise MeasureError(f"final supply current {idd_final:.4g} A is below half of {i_typical:.4g} A")
    for x, final, limit, name in ((vcm_out, vcm_final, 1e-3, "common mode"),
                                  (idd, idd_final, 0.005 * idd_final, "supply current")):
        before = mean_over(t, x, t[-1] - tail - span, t[-1] - tail)
        if abs(final - before) >= limit:
            raise MeasureError(f"{name} drifts by {abs(final - before):.4g} in the last 50 ns")
    return max(settle_time(t, vcm_out, vcm_final, 5e-3, t_start, average=span),
               settle_time(t, idd, idd_final, 0.02 * idd_final, t_start, average=span))


def wake_time(t, vcm_out, idd, ready, gates, t_en, i_typical, period):
    """Wake-up time from t_en, or MeasureError when the receiver did not start."""
    t, vcm_out = _pair(t, vcm_out)
    _, idd = _pair(t, idd)
    _, ready = _pair(t, ready)
    span = 8 * period
    tail = 50e-9
    if not (period > 0 and i_typical > 0):
        raise MeasureError("period and typical current must be positive")
    if t[-1] - t[0] < tail + span or t_en < t[0] or t_en >= t[-1] - tail:
        raise MeasureError("run too short for the wake rule")

    # ready must rise
    supply = float(np.max(ready))
    if supply <= 0:
        raise MeasureError("ready never rose")
    ready_time = _rise_time(t, ready, supply / 2)
    if ready_time is None or np.min(ready) > supply / 2:
        raise MeasureError("ready never rose")

    # switch gates must swing at the end
    if not gates:
        raise MeasureError("no switch gates given")
    last = t >= t[-1] - tail
    for number, gate in enumerate(gates):
        _, gate = _pair(t, gate)
        swing = float(np.max(gate[last]) - np.min(gate[last]))
        if swing <= supply / 2:
            raise MeasureError(f"switch gate {number} swings {swing:.3f} V in the last 50 ns")

    # settle and ready order
    settled = _settled(t, vcm_out, idd, t_en, i_typical, span)
    if ready_time < settled:
        raise MeasureError(f"ready rose at {ready_time:.4g} s before the outputs settled at {settled:.4g} s")
    return settled - t_en


def settled_before(t, vcm_out, idd, t_start, t0, i_typical, period):
    """Time at which the outputs settled, by the wake-up rule, or MeasureError when that is after t0.

    A bench woken by sources has no ready to wait for, so the window that starts at t0 must follow
    the settle time of the wake-up row: the output common mode within 5 mV and the supply current
    within 2% of their values at the end of the run, averaged over 8 LO periods, with those values
    shown to be final.
    """
    t, vcm_out = _pair(t, vcm_out)
    _, idd = _pair(t, idd)
    span = 8 * period
    if not (period > 0 and i_typical > 0):
        raise MeasureError("period and typical current must be positive")
    if t_start < t[0] or t0 <= t_start + span or t0 >= t[-1] - 50e-9 - span:
        raise MeasureError("the run leaves no room to show settling before the window")
    settled = _settled(t, vcm_out, idd, t_start, i_typical, span)
    if settled > t0:
        raise MeasureError(f"the outputs settle at {settled * 1e9:.1f} ns, after the window starts at {t0 * 1e9:.1f} ns")
    return settled


def window_start(t_end, f_if, periods=1):
    """Start of a window of whole IF periods that ends at t_end."""
    if not (math.isfinite(f_if) and f_if > 0) or int(periods) != periods or periods < 1:
        raise MeasureError("window needs a positive IF and a whole number of periods")
    return t_end - periods / f_if


def worst(values, key="max"):
    """Worst of a list, the largest for key='max' and the smallest for key='min'."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite value")
    if key == "max":
        return max(values)
    if key == "min":
        return min(values)
    raise MeasureError(f"unknown key {key!r}")
