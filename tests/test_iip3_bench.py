"""Tests of the two-level IIP3 post-step on synthetic runs"""

import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from alpmix import measure  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

import iip3_post  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VDD = 1.2
F_LO = 433.92e6
PERIOD = 1 / F_LO
LOW_DBM = 10 * math.log10(10.024e-3 ** 2 / (8 * 50) / 1e-3)
HIGH_DBM = 10 * math.log10(20e-3 ** 2 / (8 * 50) / 1e-3)
PILOT_DBM = 10 * math.log10(63.25e-6 ** 2 / (8 * 50) / 1e-3)

# Amplitude at the outputs per volt of source, at 4 MHz
GAIN = 40.0


def level_table(blocker_dbm, iip3_dbm, irr_db=60.0, floor_dbm=-130.0, desense_db=0.0, drop=None,
                t_end=iip3_post.T_END):
    """One level's run: the pilot, two blockers with their images, the IM3 product and the pilot's image
    at +4 MHz, tones at the empty bins and LO ripple, behind four switching gates. The blockers
    desensitise the pilot alone, by desense_db."""
    t = np.arange(0, t_end + 1e-12, 20e-12)
    pilot = GAIN * 63.25e-6
    blocker = GAIN * math.sqrt(8 * 50 * 1e-3 * 10 ** (blocker_dbm / 10))
    image = 10 ** (-irr_db / 20)

    def referred(dbm):
        return pilot * 10 ** ((dbm - PILOT_DBM) / 20)

    tones = [(-4e6, pilot * 10 ** (-desense_db / 20), 0.3), (4e6, pilot * image, 1.1), (4e6, referred(3 * blocker_dbm - 2 * iip3_dbm), -0.4),
             (20e6, 0.8 * blocker, 0.2), (-20e6, 0.8 * blocker * image, 2.0),
             (36e6, 0.6 * blocker, 0.9), (-36e6, 0.6 * blocker * image, -1.0)]
    tones += [(f, referred(floor_dbm), 0.5) for f in iip3_post.EMPTY_BINS]
    z = sum(amplitude * np.exp(1j * (2 * np.pi * f * t + phase)) for f, amplitude, phase in tones)
    ripple = 2e-3 * np.cos(2 * np.pi * F_LO * t)
    table = {"time": t, "rf": 1e-3 * np.cos(2 * np.pi * F_LO * t), "supply": np.full_like(t, VDD),
             "out_ip": 0.3 + z.real / 2 + ripple, "out_in": 0.3 - z.real / 2 + ripple,
             "out_qp": 0.3 + z.imag / 2 - ripple, "out_qn": 0.3 - z.imag / 2 - ripple}
    for index in range(4):
        local = np.mod(t - index * PERIOD / 4, PERIOD)
        table[f"ph{index}"] = VDD * (local < PERIOD / 4)
    if drop:
        del table[drop]
    return measure.Table(table)


def readings(iip3_low=-14.0, iip3_high=-14.0, desense_db=0.0, **options):
    return (iip3_post.level_readings(level_table(LOW_DBM, iip3_low, **options), 10.024e-3),
            iip3_post.level_readings(level_table(HIGH_DBM, iip3_high, desense_db=desense_db, **options), 20e-3))


def test_levels_of_the_bench():
    print("blockers of 10.024 and 20 mV and a 63.25 uV pilot from 50 ohm")
    assert iip3_post.available_dbm(10.024e-3) == pytest.approx(-36.0, abs=0.01)
    assert iip3_post.available_dbm(20e-3) == pytest.approx(-30.0, abs=0.01)
    assert iip3_post.available_dbm(63.25e-6) == pytest.approx(-80.0, abs=0.01)
    assert iip3_post.available_dbm(112.5e-3) == pytest.approx(-15.0, abs=0.01)


def test_deck_drives_the_levels_of_the_post_step():
    print("the deck's blocker and pilot sources are those that the post-step refers to")
    with open(os.path.join(ROOT, "benches", "iip3.sp")) as deck:
        text = deck.read()
    params = dict(re.findall(r"(\w+)=([\d.]+[mu]?)", re.search(r"(?m)^\.param .*$", text).group(0)))
    scale = {"m": 1e-3, "u": 1e-6}

    def value(text):
        return float(text.rstrip("mu")) * scale.get(text[-1], 1)

    assert value(params["blocker_emf"]) == pytest.approx(iip3_post.LEVELS["low"], rel=1e-9)
    assert value(params["pilot_emf"]) == pytest.approx(iip3_post.PILOT_EMF, rel=1e-9)
    altered = re.search(r"alterparam blocker_emf = (\S+)", text).group(1)
    assert value(altered) == pytest.approx(iip3_post.LEVELS["high"], rel=1e-9)


def test_known_slope_and_intercept():
    print("IIP3 of -14 dBm at both levels: IM3 at -80.0 and -62.0 dBm, a slope of 3")
    figures, reasons = iip3_post.intercept(*readings())
    assert reasons == []
    assert figures["im3_low_dbm"] == pytest.approx(3 * LOW_DBM + 28, abs=0.05)
    assert figures["im3_high_dbm"] == pytest.approx(3 * HIGH_DBM + 28, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["oob_iip3_dbm"] == pytest.approx(-14.0, abs=0.05)
    assert figures["pilot_image_low_dbm"] == pytest.approx(PILOT_DBM - 60, abs=0.1)
    assert figures["floor_high_dbm"] == pytest.approx(-130, abs=0.1)
    assert figures["pilot_desense_db"] == pytest.approx(0.0, abs=0.01)

    print("an intercept of +5 dBm reads IM3 at -118 dBm with -36 dBm blockers")
    figures, reasons = iip3_post.intercept(*readings(5.0, 5.0, irr_db=70.0, floor_dbm=-145.0))
    assert reasons == []
    assert figures["im3_low_dbm"] == pytest.approx(-118.0, abs=0.1)
    assert figures["oob_iip3_dbm"] == pytest.approx(5.0, abs=0.1)


def test_desensitised_pilot_does_not_move_the_readings():
    print("a pilot 2.5 dB weaker at the upper level leaves the IM3 readings where they were")
    figures, reasons = iip3_post.intercept(*readings(desense_db=2.5))
    assert reasons == []
    assert figures["pilot_desense_db"] == pytest.approx(2.5, abs=0.01)
    assert figures["im3_high_dbm"] == pytest.approx(3 * HIGH_DBM + 28, abs=0.05)
    assert figures["pilot_image_high_dbm"] == pytest.approx(PILOT_DBM - 2.5 - 60, abs=0.1)


@pytest.mark.parametrize("first, second", [(-13.8, -14.2), (-14.2, -13.8)])
def test_intercept_is_the_lower_level_in_either_order(first, second):
    print(f"levels reading {first} and {second} dBm give -14.2 dBm")
    figures, reasons = iip3_post.intercept(*readings(first, second))
    assert reasons == []
    assert figures["oob_iip3_dbm"] == pytest.approx(-14.2, abs=0.05)
    assert figures["iip3_low_dbm"] == pytest.approx(first, abs=0.05)
    assert figures["iip3_high_dbm"] == pytest.approx(second, abs=0.05)


@pytest.mark.parametrize("slope", [2.0, 4.0])
def test_slope_away_from_3_gives_no_figure(slope):
    print(f"an IM3 product rising {slope} dB per dB gives no intercept")
    low_im3 = 3 * LOW_DBM + 28
    high_im3 = low_im3 + slope * (HIGH_DBM - LOW_DBM)
    figures, reasons = iip3_post.intercept(*readings((3 * LOW_DBM - low_im3) / 2, (3 * HIGH_DBM - high_im3) / 2))
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.02)
    assert "oob_iip3_dbm" not in figures
    assert any("per dB" in reason for reason in reasons)


def test_image_within_20_db_gives_no_figure():
    print("an IRR of 15 dB puts the pilot's image 15 dB under the weaker IM3 reading")
    figures, reasons = iip3_post.intercept(*readings(irr_db=15.0))
    assert figures["pilot_image_low_dbm"] == pytest.approx(PILOT_DBM - 15, abs=0.1)
    assert "oob_iip3_dbm" not in figures
    assert any("image" in reason for reason in reasons)

    print("an IRR of 25 dB leaves 25 dB and gives the figure")
    figures, reasons = iip3_post.intercept(*readings(irr_db=25.0))
    assert reasons == [] and "oob_iip3_dbm" in figures


def test_floor_within_20_db_gives_no_figure():
    print("a floor at -102 dBm stands 14 dB under the -88 dBm IM3 reading of a -10 dBm intercept")
    figures, reasons = iip3_post.intercept(*readings(-10.0, -10.0, floor_dbm=-102.0))
    assert figures["floor_low_dbm"] == pytest.approx(-102.0, abs=0.1)
    assert figures["im3_low_dbm"] == pytest.approx(-88.0, abs=0.1)
    assert "oob_iip3_dbm" not in figures
    assert reasons == ["the IM3 product of the low level stands only 14.0 dB above the floor"]


def test_pilot_near_the_floor_gives_no_figure():
    print("a floor at -95 dBm leaves the -80 dBm pilot only 15 dB to refer the readings by")
    figures, reasons = iip3_post.intercept(*readings(-20.0, -20.0, floor_dbm=-95.0))
    assert figures["im3_low_dbm"] == pytest.approx(-68.0, abs=0.1)
    assert reasons == ["the pilot stands only 15.0 dB above the floor"]


@pytest.mark.parametrize("drop", ["out_qn", "ph1", "supply", "time"])
def test_missing_column_fails(drop):
    print(f"a run without {drop} gives no reading")
    with pytest.raises(MeasureError):
        iip3_post.level_readings(level_table(LOW_DBM, -14.0, drop=drop), 10.024e-3)


def test_short_run_or_equal_levels_fail():
    print("a run that ends at 350 ns, or two runs at the same level, give no figure")
    with pytest.raises(MeasureError):
        iip3_post.level_readings(level_table(LOW_DBM, -14.0, t_end=350e-9), 10.024e-3)
    low, _ = readings()
    with pytest.raises(MeasureError):
        iip3_post.intercept(low, low)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


def test_main_prints_both_levels(tmp_path, capsys):
    print("the post-step reads both runs and prints the readings and the intercept")
    write_table(tmp_path / "iip3_low.dat", level_table(LOW_DBM, -14.0))
    write_table(tmp_path / "iip3_high.dat", level_table(HIGH_DBM, -14.0))
    iip3_post.main(str(tmp_path))
    out = capsys.readouterr().out
    for name in ("blocker_low_dbm = -36.00", "blocker_high_dbm = -30.00", "im3_slope = 3.00", "oob_iip3_dbm = -14.00"):
        assert name in out

    print("without the upper run it fails")
    os.remove(tmp_path / "iip3_high.dat")
    with pytest.raises(MeasureError):
        iip3_post.main(str(tmp_path))


def test_main_gives_no_figure_in_compression(tmp_path, capsys):
    print("a slope of 2 prints the readings and fails")
    write_table(tmp_path / "iip3_low.dat", level_table(LOW_DBM, -14.0))
    write_table(tmp_path / "iip3_high.dat", level_table(HIGH_DBM, -11.0))
    with pytest.raises(MeasureError, match="per dB"):
        iip3_post.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "im3_slope = 2.00" in out and "oob_iip3_dbm" not in out
