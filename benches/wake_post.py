"""Wake bench figures from the transient"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import edges, measure, runlog  # noqa: E402

T_EN = 5e-9
PERIOD = 2 / 867.84e6
I_TYPICAL = 6.4e-3


def main(folder):
    print(f"reading {folder}/wake.dat")
    data = measure.read_table(os.path.join(folder, "wake.dat"))
    t = data["time"]
    vdd = float(data["supply"][-1])
    gates = [data[f"ph{index}"] for index in range(4)]

    # Apply the wake-up rule
    wake = measure.wake_time(t, data["out_cm"], data["idd"], data["ready"], gates,
                             T_EN, I_TYPICAL, PERIOD)
    ready_at = edges.crossings(t, data["ready"], vdd / 2, True)[0]
    print(f"ready_ns = {ready_at * 1e9:.2f}")

    # Check the input common mode at ready against its final value
    span = 8 * PERIOD
    in_cm = measure.mean_over(t, data["in_cm"], ready_at - span, ready_at)
    in_cm_final = measure.mean_over(t, data["in_cm"], t[-1] - span, t[-1])
    vref = measure.mean_over(t, data["vref"], t[-1] - span, t[-1])
    print(f"input_cm_at_ready_v = {in_cm:.4f}")
    print(f"input_cm_final_v = {in_cm_final:.4f}")
    print(f"vref_v = {vref:.4f}")
    print(f"input_cm_error_mv = {abs(in_cm - in_cm_final) * 1e3:.3f}")
    print(f"idd_final_ma = {measure.mean_over(t, data['idd'], t[-1] - span, t[-1]) * 1e3:.4f}")
    print(f"wake_ns = {wake * 1e9:.2f}")


if __name__ == "__main__":
    runlog.post(main)
