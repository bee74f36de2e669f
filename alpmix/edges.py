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


def _middle_mean(t, x, start, end):
    """Mean of x over the middle half of [start, end]."""
    quarter = (end - start) / 4
    grid = np.linspace(start + quarter, end - quarter, 65)
    return float(np.mean(np.interp(grid, t, x)))


def plateaus(t, x, level, t0, t1):
    """Settled low and high levels: the mean over the middle half of each gap and each whole pulse, averaged.

    A switch gate is kicked past its rails at the far edge of a pulse by the next stage's Miller charge, so the
    peak of a pulse overstates its level. The middle of the pulse is settled.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    pairs = pulses(t, x, level, t0, t1)
    highs = [_middle_mean(t, x, rise, fall) for rise, fall in pairs]
    lows = [_middle_mean(t, x, fall, rise) for (_, fall), (rise, _) in zip(pairs[:-1], pairs[1:])]
    return float(np.mean(lows)), float(np.mean(highs))


def ramps(t, x, low, high, t0, t1, rising=True):
    """10 to 90% times of the whole edges of x between t0 and t1, in one direction."""
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise MeasureError(f"swing from {low} to {high} is empty")
    lower = low + 0.1 * (high - low)
    upper = low + 0.9 * (high - low)

    # Pair each start crossing with the first end crossing after it, before the next start
    if rising:
        starts = crossings(t, x, lower, True, t0, t1)
        ends = crossings(t, x, upper, True, t0, None)
    else:
        starts = crossings(t, x, upper, False, t0, t1)
        ends = crossings(t, x, lower, False, t0, None)
    times = []
    for start, following in zip(starts, np.append(starts[1:], np.inf)):
        later = ends[(ends > start) & (ends < following)]
        if later.size:
            times.append(later[0] - start)
    if len(times) < 2:
        raise MeasureError("fewer than two whole edges in the window")
    return np.array(times)


def worst_ramp(t, x, low, high, t0, t1):
    """Slowest 10 to 90% edge of x, rising or falling."""
    return float(max(ramps(t, x, low, high, t0, t1, True).max(), ramps(t, x, low, high, t0, t1, False).max()))


def gaps(t, leading, trailing, level, t0, t1):
    """Time from each fall of leading through level to the rise of trailing next to it, negative for an overlap.

    The rises of trailing inside the window are each paired with the nearest fall of leading anywhere in the
    record. A pair further apart than an eighth of the trailing period means the two phases are not successive.
    Rises closer than that to either end of the record are left out, because their fall may lie outside it.
    """
    falls = crossings(t, leading, level, False)
    rises = crossings(t, trailing, level, True, t0, t1)
    if rises.size < 2 or falls.size < 2:
        raise MeasureError("fewer than two edges of each phase")
    period = float(np.median(np.diff(rises)))
    rises = rises[(rises - period / 8 >= t[0]) & (rises + period / 8 <= t[-1])]
    if rises.size < 2:
        raise MeasureError("fewer than two rises away from the ends of the record")
    result = []
    for rise in rises:
        fall = falls[np.argmin(np.abs(falls - rise))]
        if abs(rise - fall) > period / 8:
            raise MeasureError(f"no fall of the leading phase within {period / 8:.3g} s of a rise at {rise:.6g} s")
        result.append(rise - fall)
    return np.array(result)


def duty_error(t, x, level, t0, t1):
    """Mean high time of x less half its mean period, between t0 and t1."""
    pairs = pulses(t, x, level, t0, t1)
    rises = np.array([rise for rise, _ in pairs])
    period = float(np.mean(np.diff(rises)))
    high = float(np.mean([fall - rise for rise, fall in pairs]))
    return high - period / 2
