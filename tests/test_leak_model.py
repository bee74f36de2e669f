"""Tests of the LO leakage model and its code search"""

import cmath
import math

import numpy as np
import pytest

from alpmix import model

IDEAL = (1, -1j, -1, 1j)
MID = (16, 16, 16, 16)
LSB = 50e-6


# leakage phasor

def test_chop_gain_of_a_quarter_window():
    print("chop gain of a 25% window, ideal switch, then 8 ohm against 50 ohm")
    assert model.chop_gain(50, 0) == pytest.approx(math.sqrt(2) / math.pi, rel=1e-12)
    assert model.chop_gain(50, 8) == pytest.approx(math.sqrt(2) / math.pi * 50 / 58, rel=1e-12)
    assert model.chop_gain(50, 0, duty=0.5) == pytest.approx(2 / math.pi, rel=1e-12)


def test_four_equal_paths_cancel():
    print("equal offsets and couplings at four ideal phases leave no leakage")
    leak = model.leakage_phasor([0.3] * 4, IDEAL, model.chop_gain(50, 8), [2e-3j] * 4)
    assert abs(leak) < 1e-15


def test_one_offset_path_leaks_at_its_own_phase():
    print("1 mV on the I+ baseband node alone")
    chop = model.chop_gain(50, 8)
    leak = model.leakage_phasor([0.301, 0.3, 0.3, 0.3], IDEAL, chop, [0] * 4)
    assert leak == pytest.approx(chop * 1e-3, abs=1e-12)
    assert abs(leak) == pytest.approx(388e-6, rel=2e-3)

    print("the same offset on Q- turns to that path's phase")
    leak = model.leakage_phasor([0.3, 0.301, 0.3, 0.3], IDEAL, chop, [0] * 4)
    assert leak == pytest.approx(-1j * chop * 1e-3, abs=1e-12)


def test_one_coupling_and_one_skewed_gate():
    print("50 uV more coupling on I-, then a 2 degree late Q+ gate")
    couplings = [1e-3j, 1e-3j, 1e-3j + 50e-6, 1e-3j]
    assert model.leakage_phasor([0] * 4, IDEAL, 0.4, couplings) == pytest.approx(-50e-6, abs=1e-12)
    late = [1, -1j, -1, 1j * cmath.exp(-1j * math.radians(2))]
    leak = model.leakage_phasor([0] * 4, late, 0.4, [1e-3] * 4)
    assert leak == pytest.approx(1e-3 * (1j * cmath.exp(-1j * math.radians(2)) - 1j), abs=1e-12)
    assert abs(leak) == pytest.approx(2 * 1e-3 * math.sin(math.radians(1)), rel=1e-9)


def test_gate_phases_and_code_steps():
    print("gate phases keep their angle and lose their amplitude")
    phases = model.gate_phases([0.54, -0.54j, -0.27, 0.1j])
    assert phases == pytest.approx(np.array(IDEAL), abs=1e-15)
    steps = model.code_steps(LSB * 1j, phases)
    assert steps == pytest.approx(LSB * np.array([1j, 1, -1j, -1]), abs=1e-18)


def test_model_inputs_that_are_missing_or_garbled():
    print("three paths, a word, NaN, a complex offset, a still gate and bad resistances fail")
    chop = model.chop_gain(50, 8)
    for offsets in ([0.3] * 3, "abcd", [0.3, 0.3, float("nan"), 0.3], [0.3, 0.3j, 0.3, 0.3], None):
        with pytest.raises(ValueError):
            model.leakage_phasor(offsets, IDEAL, chop, [0] * 4)
    with pytest.raises(ValueError):
        model.leakage_phasor([0.3] * 4, IDEAL, float("inf"), [0] * 4)
    with pytest.raises(ValueError):
        model.gate_phases([0.5, 0, 0.5, 0.5])
    for bad in ((0, 8), (50, -1), (float("nan"), 8)):
        with pytest.raises(ValueError):
            model.chop_gain(*bad)
    with pytest.raises(ValueError):
        model.chop_gain(50, 8, duty=1)
    with pytest.raises(ValueError):
        model.code_steps(0, IDEAL)


# code search

def ideal_steps(lsb=LSB):
    return model.code_steps(lsb, IDEAL)


def test_trimmed_phasor_adds_each_paths_steps():
    print("three LSB more on I+ and one less on Q+")
    leak = model.trimmed_phasor(100e-6, MID, (19, 16, 16, 15), ideal_steps())
    assert leak == pytest.approx(100e-6 + 3 * LSB - 1j * LSB, abs=1e-15)


def test_search_of_a_known_leakage():
    print("-200 + 100j uV is cancelled by four LSB on I and two on Q, split within each pair")
    codes, residual = model.search_codes(-200e-6 + 100e-6j, MID, ideal_steps())
    assert codes == (18, 17, 14, 15)
    assert abs(residual) < 1e-15


@pytest.mark.parametrize("leak, codes", [(100e-6j, (16, 17, 16, 15)), (-100e-6j, (16, 15, 16, 17)),
                                         (100e-6, (15, 16, 17, 16)), (-100e-6, (17, 16, 15, 16))])
def test_search_turns_with_the_leakage(leak, codes):
    print(f"{leak * 1e6} uV")
    assert model.search_codes(leak, MID, ideal_steps()) == (codes, pytest.approx(0, abs=1e-15))


def test_search_scales_with_the_step():
    print("twice the LSB needs half the codes, half the LSB twice the codes")
    assert model.search_codes(-400e-6, MID, ideal_steps(2 * LSB))[0] == (18, 16, 14, 16)
    assert model.search_codes(-400e-6, MID, ideal_steps(LSB / 2))[0] == (24, 16, 8, 16)


def test_search_clamps_the_codes():
    print("a leakage of 40 LSB pins the I pair at the ends of the range")
    codes, residual = model.search_codes(-40 * LSB, MID, ideal_steps())
    assert codes == (31, 16, 0, 16)
    assert residual == pytest.approx(-9 * LSB, abs=1e-15)
    codes, residual = model.search_codes(40 * LSB, MID, ideal_steps())
    assert codes == (0, 16, 31, 16)
    assert residual == pytest.approx(9 * LSB, abs=1e-15)


def test_search_from_other_codes():
    print("the search moves least from the codes that it starts at")
    codes, residual = model.search_codes(-2 * LSB, (20, 10, 12, 22), ideal_steps())
    assert codes == (21, 10, 11, 22)
    assert abs(residual) < 1e-15


def test_search_with_bad_inputs():
    print("codes out of range, fractional or missing, NaN leakage and zero steps fail")
    for codes in ((16, 16, 16, 32), (16, 16, 16, -1), (16, 16, 16.5, 16), (16, 16, 16), (True, 16, 16, 16), "16"):
        with pytest.raises(ValueError):
            model.search_codes(100e-6, codes, ideal_steps())
    with pytest.raises(ValueError):
        model.search_codes(float("nan"), MID, ideal_steps())
    with pytest.raises(ValueError):
        model.search_codes(100e-6, MID, [LSB, 0, -LSB, 1j * LSB])
    for leak in (None, "leak"):
        with pytest.raises(ValueError):
            model.search_codes(leak, MID, ideal_steps())
    with pytest.raises(ValueError):
        model.trimmed_phasor(100e-6, MID, (16, 16, 16, 40), ideal_steps())


def test_search_within_a_code_range():
    print("a search held to codes 16 to 31 moves the path on the other side of each pair")
    assert model.search_codes(-4 * LSB, MID, ideal_steps())[0] == (18, 16, 14, 16)
    codes, residual = model.search_codes(4 * LSB, MID, ideal_steps(), low=16)
    assert codes == (16, 16, 20, 16) and abs(residual) < 1e-15
    codes, residual = model.search_codes(-4 * LSB, MID, ideal_steps(), low=16)
    assert codes == (20, 16, 16, 16) and abs(residual) < 1e-15
    for low, high in ((16, 16), (-1, 31), (0, 32), (16.0, 31)):
        with pytest.raises(ValueError):
            model.search_codes(LSB, MID, ideal_steps(), low=low, high=high)


# steps measured path by path

def staircase(steps, untrimmed=500e-6 * cmath.exp(-1.2j), order=(0, 2, 1, 3), code=24):
    """Leakage at mid-scale and after moving each path in turn to code, for known per-path steps."""
    codes = [MID]
    for path in order:
        moved = list(codes[-1])
        moved[path] = code
        codes.append(tuple(moved))
    return [model.trimmed_phasor(untrimmed, MID, step, steps) for step in codes], codes


def test_path_steps_of_unequal_paths():
    print("four paths of 38, 52, 61 and 44 uV at unequal angles are read back each")
    phases = model.gate_phases([1, cmath.exp(-1.6j), -1, 1j])
    lsbs = [38e-6 * cmath.exp(1.1j), 52e-6 * cmath.exp(1.4j), 61e-6 * cmath.exp(1.2j), 44e-6 * cmath.exp(1.3j)]
    steps = np.array(lsbs) * phases
    leakages, codes = staircase(steps)
    measured = model.path_steps(leakages, codes)
    assert measured == pytest.approx(steps, rel=1e-9)
    assert model.path_lsb(measured, phases) == pytest.approx(np.array(lsbs), rel=1e-9)

    print("the same from a staircase in another order, stepping down to 10")
    leakages, codes = staircase(steps, order=(3, 1, 0, 2), code=10)
    assert model.path_steps(leakages, codes) == pytest.approx(steps, rel=1e-9)


def test_search_with_measured_steps_reaches_the_residue():
    print("a search on the measured steps of unequal paths leaves less than half the smallest step")
    phases = model.gate_phases([1, cmath.exp(-1.6j), -1, 1j])
    steps = np.array([38e-6, 52e-6 * cmath.exp(0.3j), 61e-6 * cmath.exp(-0.2j), 44e-6]) * cmath.exp(1.2j) * phases
    leakages, codes = staircase(steps, code=31)
    codes_found, predicted = model.search_codes(leakages[-1], codes[-1], model.path_steps(leakages, codes))
    truth = model.trimmed_phasor(leakages[0], MID, codes_found, steps)
    assert abs(truth) == pytest.approx(abs(predicted), rel=1e-9)
    assert abs(truth) < 19e-6


def test_path_steps_need_one_path_a_set():
    print("sets that move two paths, none, or one path twice, and short or garbled lists, fail")
    steps = model.code_steps(LSB, IDEAL)
    leakages, codes = staircase(steps)
    with pytest.raises(ValueError):
        model.path_steps(leakages, [codes[0], (24, 24, 16, 16), *codes[2:]])
    with pytest.raises(ValueError):
        model.path_steps(leakages, [codes[0], codes[0], *codes[2:]])
    with pytest.raises(ValueError):
        model.path_steps(leakages, [MID, (24, 16, 16, 16), (20, 16, 16, 16), (20, 24, 16, 16), (20, 24, 24, 16)])
    with pytest.raises(ValueError):
        model.path_steps(leakages[:4], codes[:4])
    with pytest.raises(ValueError):
        model.path_steps([float("nan"), *leakages[1:]], codes)
