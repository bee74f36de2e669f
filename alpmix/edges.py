"""Edge timing of clock-like waveforms"""

import numpy as np

from alpmix.measure import MeasureError


def crossings(t, x, level, rising=True, t0=None, t1=None):
    """Times where x crosses level in one direction, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.size < 2 or t.size != x.size:
        raise MeasureError("waveform too short or mismatched")
    above = x >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    x0, x1 = x[index], x[index + 1]
    times = t[index] + (level - x0) * (t[index + 1] - t[index]) / (x1 - x0)
    if t0 is not None:
        times = times[times >= t0]
    if t1 is not None:
        times = times[times <= t1]
    return times


def pulses(t, x, level, t0, t1):
    """Pairs of rise and fall times of the whole pulses of x between t0 and t1."""
    rises = crossings(t, x, level, True, t0, t1)
    falls = crossings(t, x, level, False, t0, t1)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    if len(pairs) < 2:
        raise MeasureError("fewer than two whole pulses in the window")
    return pairs


def pulse_width(t, x, level, t0, t1):
    """Mean high time of the whole pulses of x between t0 and t1."""
    return float(np.mean([fall - rise for rise, fall in pulses(t, x, level, t0, t1)]))


def high_level(t, x, level, t0, t1):
    """Mean of the pulse tops: the peak of each whole pulse, averaged."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    peaks = [x[(t >= rise) & (t <= fall)].max() for rise, fall in pulses(t, x, level, t0, t1)]
    return float(np.mean(peaks))
