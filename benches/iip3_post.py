"""Out-of-band IIP3 from two blocker levels"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import gates, measure, runlog  # noqa: E402

F_IF = 4e6
T_END = 400e-9
R_SOURCE = 50.0
LEVELS = {"low": 10.024e-3, "high": 20e-3}
PILOT_EMF = 63.25e-6
BLOCKER_OFFSETS = (20e6, 36e6)

# Bins that hold no product below the sixth order of the blockers, nor the pilot's image
EMPTY_BINS = (-28e6, -8e6, 8e6, 28e6)

SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
CLEARANCE_DB = 20.0

# Smallest amplitude read from a bin, so that a bin that cancels exactly stays printable
AMPLITUDE_FLOOR = 1e-15


def available_dbm(emf):
    """Available power of a 50 ohm source of this open-circuit amplitude."""
    return 10 * math.log10(emf ** 2 / (8 * R_SOURCE) / 1e-3)


def bin_amplitude(t, i, q, f, t0, t1):
    """Amplitude of the component of i + j q at frequency f, negative below the LO."""
    upper, lower = measure.sidebands(t, i, q, abs(f), t0, t1)
    return max(abs(upper if f > 0 else lower), AMPLITUDE_FLOOR)


def level_readings(data, blocker_emf):
    """Amplitudes at the outputs of one blocker level: the pilot at -4 MHz, the IM3 bin at +4 MHz, the
    largest empty bin, and the poorer image rejection of the two blockers, in dB."""
    t = data["time"]
    if t[-1] < T_END - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window does")
    t0 = measure.window_start(T_END, F_IF)
    gates.check_swing(data, float(data["supply"][-1]), t0)

    # Take the bins of I + jQ over the last IF period
    i_out = data["out_ip"] - data["out_in"]
    q_out = data["out_qp"] - data["out_qn"]

    def amplitude(f):
        return bin_amplitude(t, i_out, q_out, f, t0, T_END)

    return {"blocker_dbm": available_dbm(blocker_emf), "pilot": amplitude(-F_IF), "im3": amplitude(F_IF),
            "floor": max(amplitude(f) for f in EMPTY_BINS),
            "irr_db": min(measure.gain_db(amplitude(f), amplitude(-f)) for f in BLOCKER_OFFSETS)}


def intercept(low, high):
    """Figures of the two levels, and the reasons why no intercept can be read from them.

    Both IM3 readings are referred to the input through the pilot's gain at the lower level, so that
    the blockers' desensitisation of the pilot at the upper level does not enter the slope. The
    pilot's image lands in the IM3 bin, so it is estimated from the pilot and the poorer image
    rejection of the two blockers at the same level. The intercept is the lower of the two levels'
    and is given only where the IM3 product rises by 3 +- 0.3 dB for every dB of blocker, each
    reading stands 20 dB clear of its level's pilot image and floor, and the pilot stands 20 dB
    clear of the floor at the lower level.
    """
    step = high["blocker_dbm"] - low["blocker_dbm"]
    if not step > 1:
        raise measure.MeasureError(f"the blocker levels lie {step:.2f} dB apart")
    pilot_dbm = available_dbm(PILOT_EMF)

    def referred(value):
        return pilot_dbm + measure.gain_db(value, low["pilot"])

    figures = {"blocker_low_dbm": low["blocker_dbm"], "blocker_high_dbm": high["blocker_dbm"],
               "pilot_dbm": pilot_dbm, "pilot_desense_db": measure.gain_db(low["pilot"], high["pilot"])}
    for name, level in (("low", low), ("high", high)):
        figures[f"im3_{name}_dbm"] = referred(level["im3"])
        figures[f"pilot_image_{name}_dbm"] = referred(level["pilot"]) - level["irr_db"]
        figures[f"floor_{name}_dbm"] = referred(level["floor"])
    figures["im3_slope"] = (figures["im3_high_dbm"] - figures["im3_low_dbm"]) / step
    for name, level in (("low", low), ("high", high)):
        figures[f"iip3_{name}_dbm"] = level["blocker_dbm"] + (level["blocker_dbm"] - figures[f"im3_{name}_dbm"]) / 2

    # Check the slope and the clearance of each reading
    reasons = []
    if abs(figures["im3_slope"] - SLOPE) > SLOPE_TOLERANCE:
        reasons.append(f"the IM3 product rises {figures['im3_slope']:.2f} dB per dB, not 3")
    if pilot_dbm - figures["floor_low_dbm"] < CLEARANCE_DB:
        reasons.append(f"the pilot stands only {pilot_dbm - figures['floor_low_dbm']:.1f} dB above the floor")
    for name in ("low", "high"):
        for what in ("pilot_image", "floor"):
            clearance = figures[f"im3_{name}_dbm"] - figures[f"{what}_{name}_dbm"]
            if clearance < CLEARANCE_DB:
                reasons.append(f"the IM3 product of the {name} level stands only {clearance:.1f} dB above "
                               f"the {what.replace('_', ' ')}")
    if not reasons:
        figures["oob_iip3_dbm"] = min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])
    return figures, reasons


def main(folder):
    readings = {}
    for level, emf in LEVELS.items():
        path = os.path.join(folder, f"iip3_{level}.dat")
        print(f"reading {path}")
        readings[level] = level_readings(measure.read_table(path), emf)
        print(f"blocker_irr_{level}_db = {readings[level]['irr_db']:.2f}")
    figures, reasons = intercept(readings["low"], readings["high"])
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    if reasons:
        raise measure.MeasureError("; ".join(reasons))


if __name__ == "__main__":
    runlog.post(main)
