"""Timing of the four switch gates"""

from alpmix import edges
from alpmix.measure import MeasureError

PHASES = ("ph0", "ph1", "ph2", "ph3")


def gate_timing(data, threshold, t0, t1):
    """Widths at half swing, gaps at the switch threshold and the slowest ramp of the four gates.

    The gap runs from the fall of one phase through the threshold to the rise of the next one,
    and is negative where the two overlap.
    """
    t = data["time"]
    lows, highs = {}, {}
    for name in PHASES:
        lows[name], highs[name] = edges.plateaus(t, data[name], threshold, t0, t1)
    if not max(lows.values()) < threshold < min(highs.values()):
        raise MeasureError(f"threshold {threshold:.3f} V lies outside the gate swing")
    figures = {"threshold_v": threshold, "gate_high_v": min(highs.values())}

    # Time the phases at half swing
    for name in PHASES:
        half = (lows[name] + highs[name]) / 2
        figures[f"{name}_width_ps"] = edges.pulse_width(t, data[name], half, t0, t1) * 1e12

    # Take the gaps between successive phases
    gaps = []
    for index, name in enumerate(PHASES):
        gaps.extend(edges.gaps(t, data[name], data[PHASES[(index + 1) % 4]], threshold, t0, t1))
    figures["gap_max_ps"] = max(gaps) * 1e12
    figures["gap_min_ps"] = min(gaps) * 1e12

    # Find the slowest edge
    figures["ramp_ps"] = max(edges.worst_ramp(t, data[name], lows[name], highs[name], t0, t1)
                             for name in PHASES) * 1e12
    return figures


def check_swing(data, vdd, t0):
    """Fail unless each of the four gates swings at least half the supply from t0 on.

    Benches that wake the core by sources have no ready to show that the LO reached the switches.
    """
    t = data["time"]
    for name in PHASES:
        wave = data[name][t >= t0]
        swing = wave.max() - wave.min() if wave.size else 0.0
        if swing < vdd / 2:
            raise MeasureError(f"{name} swings only {swing:.3f} V")
