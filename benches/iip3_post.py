"""Out-of-band IIP3 from a two-tone transient"""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import gates, measure, runlog  # noqa: E402

F_IF = 4e6
T_END = 350e-9
BLOCKER_EMF = 112.5e-3
PILOT_EMF = 6.325e-3


def available_dbm(emf):
    """Available power of a 50 ohm source of this open-circuit amplitude."""
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def main(folder):
    print(f"reading {folder}/iip3.dat")
    data = measure.read_table(os.path.join(folder, "iip3.dat"))
    t = data["time"]
    vdd = float(data["supply"][-1])
    # One IF period at the end of the run; the bench wakes the core by sources (benches/awake.inc)
    t0 = measure.window_start(T_END, F_IF)
    if t[-1] < T_END - 1e-12:
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window does")
    gates.check_swing(data, vdd, t0)

    # Separate the IM3 product and the pilot by sideband
    i_out = data["out_ip"] - data["out_in"]
    q_out = data["out_qp"] - data["out_qn"]
    im3, pilot = measure.sidebands(t, i_out, q_out, F_IF, t0, T_END)
    blocker_dbm = available_dbm(BLOCKER_EMF)
    pilot_dbm = available_dbm(PILOT_EMF)

    # Refer the product to the input through the pilot
    im3_input_dbm = pilot_dbm + measure.gain_db(abs(im3), abs(pilot))
    iip3 = blocker_dbm + (blocker_dbm - im3_input_dbm) / 2
    print(f"blocker_dbm = {blocker_dbm:.2f}")
    print(f"im3_input_dbm = {im3_input_dbm:.2f}")
    print(f"oob_iip3_dbm = {iip3:.2f}")


if __name__ == "__main__":
    runlog.post(main)
