"""Alpmix four-path mixer-first model"""

import cmath
import math
import numbers

import numpy as np

# Noise factor

T0 = 290.0
BOLTZMANN = 1.380649e-23
PATH_COUNT = 4

# A 25% window puts 8/pi^2, sinc^2(pi/4), of the source's noise into its fundamental sidebands
FUNDAMENTAL = 8 / math.pi ** 2
HARMONIC_SHUNT = FUNDAMENTAL / (1 - FUNDAMENTAL)
K_FEEDBACK = PATH_COUNT / FUNDAMENTAL
K_AMPLIFIER = 1 / (PATH_COUNT * FUNDAMENTAL)


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} is not a positive number")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} = {value!r} is not a number of at least zero")


def noise_terms(ra, rsw, rfb, vn, temp, c_node=0.0, f_if=2e6, r_lift=math.inf):
    """Excess noise factor of each source, an estimate; vn is the input noise density of one path.

    The amplifier sees 4 (Ra + Rsw) through the mixer beside RFB, the lift resistor from the node to
    ground and the node capacitance, so its bracket uses that admittance. The lift resistor's noise
    current enters the node as RFB's does. The switch noise folded from the LO harmonics is at T,
    like the rest of it.
    """
    _positive(ra=ra, rfb=rfb, temp=temp, f_if=f_if)
    if not (isinstance(r_lift, (int, float)) and r_lift > 0 and not math.isnan(r_lift)):
        raise ValueError(f"r_lift = {r_lift!r} is not a positive number or infinity")
    _not_negative(rsw=rsw, vn=vn, c_node=c_node)
    ratio = temp / T0
    seen = PATH_COUNT * (ra + rsw)
    bracket = abs(1 + seen * (1 / rfb + 1 / r_lift + 2j * math.pi * f_if * c_node)) ** 2
    return {
        "switch": ratio * rsw / ra,
        "harmonic": (ra + ratio * rsw) / (HARMONIC_SHUNT * ra),
        "feedback": ratio * K_FEEDBACK * (ra + rsw) ** 2 / (ra * rfb),
        "lift": ratio * K_FEEDBACK * (ra + rsw) ** 2 / (ra * r_lift),
        "amplifier": K_AMPLIFIER * vn ** 2 / (4 * BOLTZMANN * T0 * ra) * bracket,
    }


def noise_figure_db(terms):
    """DSB noise figure from the excess terms, an estimate."""
    return 10 * math.log10(1 + sum(terms.values()))


# Gain and input impedance

F_LO = 433.92e6


def amplifier_gain(f, a0, poles):
    """Open-loop gain A(jw) of a TIA with real poles."""
    gain = complex(a0)
    for pole in poles:
        gain /= 1 + 1j * f / pole
    return gain


def feedback_impedance(f, rfb, cfb):
    """ZFB, RFB beside CFB."""
    return rfb / (1 + 2j * math.pi * f * rfb * cfb)


def tia_impedance(f, rfb, cfb, a0, poles):
    """Zbb = ZFB / (1 + A), the TIA's own input impedance."""
    return feedback_impedance(f, rfb, cfb) / (1 + amplifier_gain(f, a0, poles))


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def held_path(x, window, y_node, c_node=math.inf, f_lo=F_LO):
    """Baseband voltage of one path and the fundamental of its current, per unit drive e^{jwt}.

    The path conducts through x for the fraction window of each LO period. Its node holds c_node, and the TIA
    draws y_node times the node's average. An infinite c_node gives the held node of the simple
    expression; a finite one ripples over the LO period and is solved exactly as a switched RC.
    """
    period = 1 / f_lo
    w0 = 2 * math.pi * f_lo
    on = window * period
    off = period - on
    theta = w0 * on
    turn = cmath.exp(1j * theta)
    first = (turn - 1) / (1j * theta)

    # Held node
    if math.isinf(c_node):
        node = window * first / (window + x * y_node)
        return node, window * (1 - node * first.conjugate()) / x

    # Ripple: K e^{-t/tau} + p e^{jwt} - x i_b in the window, a ramp of i_b outside it
    tau = x * c_node
    decay = math.exp(-on / tau)
    p = 1 / (1 + 1j * w0 * tau)

    def start(i_b):
        return (p * (turn - 1) - i_b * off / c_node) / (1 - decay)

    def average(i_b):
        k = start(i_b)
        end = k * decay + p * turn - x * i_b
        area = (k * tau * (1 - decay) + p * (turn - 1) / (1j * w0) - x * i_b * on
                + end * off - i_b * off ** 2 / (2 * c_node))
        return area / period

    # Close the loop through the TIA, i_b = y_node times the average
    zero = average(0.0)
    node = zero / (1 - (average(1.0) - zero) * y_node)
    i_b = y_node * node
    k = start(i_b)
    s = 1 / tau + 1j * w0
    integral = ((1 - p) * on - k * (1 - cmath.exp(-s * on)) / s
                + x * i_b * (1 - cmath.exp(-1j * theta)) / (1j * w0))
    return node, integral / (x * period)


def front_end(ra, rsw, window, z_node, a_if, c_node=math.inf, port=None, f_if=4e6, f_lo=F_LO):
    """Port impedance and gain from the port voltage to one differential output, estimates.

    z_node and a_if are the baseband node's impedance and the TIA's gain A at the IF, c_node the
    node's capacitance at the LO. port holds the admittances (y11, y12, y21, y22) at the RF of what
    lies between the port and rf_node (DC block, wiring, idle switches); without it the port is
    rf_node. The mixer sees the bench's ra at every harmonic.
    """
    _positive(ra=ra, window=window, f_if=f_if, f_lo=f_lo)
    _not_negative(rsw=rsw)
    if window > 0.25:
        raise ValueError(f"window {window} is over a quarter period, so the paths would overlap")
    node, current = held_path(ra + rsw, window, 1 / z_node, c_node, f_lo)
    z_mixer = 1 / (PATH_COUNT * current) - ra

    # Carry the mixer to the port
    if port is None:
        z_port, v_rf = z_mixer, 1.0
    else:
        y11, y12, y21, y22 = port
        load = y22 + 1 / z_mixer
        z_port = 1 / (y11 - y12 * y21 / load)
        v_rf = -y21 / load
    emf = v_rf * (ra + z_mixer) / z_mixer

    # Take both nodes of a pair, half a period apart
    output = 2 * abs(a_if * node * emf)
    return {"gain_db": 20 * math.log10(output), "zin": z_port, "z_mixer": z_mixer, "node": node}


# LO leakage and code search

# Paths in the order of their phases, ph0 to ph3
PATHS = ("ip", "qn", "in", "qp")
CODE_MIN = 0
CODE_MAX = 31
CODE_MID = 16

# Each code moved costs this fraction of an LSB in the search
MOVE_COST = 0.05


def _four(values, name):
    try:
        array = np.array([complex(value) for value in values])
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {values!r} does not hold four numbers") from None
    if array.size != len(PATHS) or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} = {values!r} does not hold four finite numbers")
    return array


def _phasor(value, name):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not cmath.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not finite")
    return value


def _codes(codes, name="codes"):
    try:
        values = list(codes)
    except TypeError:
        raise ValueError(f"{name} = {codes!r} does not hold four codes") from None
    if len(values) != len(PATHS) or not all(
            isinstance(value, numbers.Integral) and not isinstance(value, bool)
            and CODE_MIN <= value <= CODE_MAX for value in values):
        raise ValueError(f"{name} = {codes!r} does not hold four whole codes from {CODE_MIN} to {CODE_MAX}")
    return np.array(values, dtype=int)


def chop_gain(r_source, r_switch, duty=0.25):
    """RF port phasor per volt of baseband offset that one path chops.

    The path connects the port to its baseband node through the switch for a window of the given
    duty, whose fundamental is 2 sin(pi D) / pi.
    """
    _positive(r_source=r_source, duty=duty)
    _not_negative(r_switch=r_switch)
    if duty >= 1:
        raise ValueError(f"duty = {duty!r} is not below 1")
    return 2 * math.sin(math.pi * duty) / math.pi * r_source / (r_source + r_switch)


def gate_phases(gate_phasors):
    """Unit phasors of the four gates' fundamentals, which time each path's window."""
    gates = _four(gate_phasors, "gate phasors")
    if np.any(np.abs(gates) == 0):
        raise ValueError("a gate has no fundamental")
    return gates / np.abs(gates)


def leakage_phasor(offsets, phases, chop, couplings):
    """LO leakage phasor at the RF port, in V.

    Path k chops its baseband offset from the paths' mean and adds its gate's coupling c_k (main
    switch and selected units), both at its own gate phase u_k:

        P = sum_k (chop (V_k - mean V) + c_k) u_k
    """
    offsets = _four(offsets, "offsets")
    if np.any(offsets.imag != 0):
        raise ValueError("offsets must be real")
    phases = _four(phases, "phases")
    couplings = _four(couplings, "couplings")
    if isinstance(chop, bool) or not (isinstance(chop, (int, float)) and math.isfinite(chop)):
        raise ValueError(f"chop = {chop!r} is not a number")
    return complex(np.sum((chop * (offsets - offsets.mean()) + couplings) * phases))


def code_steps(lsb, phases):
    """Each path's phasor per LSB at the RF port: the LSB phasor turned to its gate's phase."""
    lsb = _phasor(lsb, "LSB phasor")
    if lsb == 0:
        raise ValueError("the LSB phasor is zero")
    return lsb * _four(phases, "phases")


def trimmed_phasor(reference, reference_codes, codes, steps):
    """Leakage at other codes, from the leakage at the reference codes and each path's step.

        P(n) = P(m) + sum_k (n_k - m_k) s_k
    """
    reference = _phasor(reference, "reference leakage")
    moved = _codes(codes) - _codes(reference_codes, "reference codes")
    return complex(reference + np.sum(moved * _four(steps, "steps")))


def search_codes(reference, reference_codes, steps, low=CODE_MIN, high=CODE_MAX):
    """Codes from low to high that leave the least leakage, and the leakage that they leave.

    Every code set is tried, the I pair against the Q pair. The I+ and I- steps nearly oppose each
    other, so a pair moved together changes the leakage by a few percent of an LSB only, through the
    skew of its gates, which the windows can't resolve. Each code moved therefore costs MOVE_COST of
    an LSB, so that the search never runs a pair to the end of its range for a microvolt. Of sets that
    cost the same it takes the one with the least sum of squared moves.
    """
    reference = _phasor(reference, "reference leakage")
    start = _codes(reference_codes, "reference codes")
    steps = _four(steps, "steps")
    if np.any(steps == 0):
        raise ValueError("a path has no step")
    if not (isinstance(low, numbers.Integral) and isinstance(high, numbers.Integral)
            and CODE_MIN <= low < high <= CODE_MAX):
        raise ValueError(f"code range {low!r} to {high!r} does not lie within {CODE_MIN} to {CODE_MAX}")

    # Tabulate the I pair and the Q pair
    grid = np.arange(low, high + 1)
    sums, moves, squares = [], [], []
    for first, second in ((0, 2), (1, 3)):
        sums.append(((grid[:, None] - start[first]) * steps[first]
                     + (grid[None, :] - start[second]) * steps[second]).ravel())
        first_move = np.abs(grid[:, None] - start[first])
        second_move = np.abs(grid[None, :] - start[second])
        moves.append((first_move + second_move).ravel())
        squares.append((first_move ** 2 + second_move ** 2).ravel())
    leakage = np.abs(reference + sums[0][:, None] + sums[1][None, :]).ravel()
    moved = (moves[0][:, None] + moves[1][None, :]).ravel()
    squares = (squares[0][:, None] + squares[1][None, :]).ravel()

    # Take the least cost, then the least squared move
    lsb = np.abs(steps).min()
    cost = leakage + MOVE_COST * lsb * moved
    tied = np.flatnonzero(cost <= cost.min() + 1e-9 * lsb)
    best = tied[np.lexsort((leakage[tied], squares[tied]))[0]]
    i_pair, q_pair = divmod(int(best), grid.size ** 2)
    ip, i_n = divmod(i_pair, grid.size)
    qn, qp = divmod(q_pair, grid.size)
    codes = tuple(int(grid[index]) for index in (ip, qn, i_n, qp))
    return codes, trimmed_phasor(reference, start, codes, steps)


def path_steps(leakages, code_sets):
    """Each path's phasor per LSB at the RF port, from the leakage measured at successive code sets.

    Each set moves exactly one path from the set before it, and every path is moved once:

        s_k = (P_j - P_j-1) / (n_j,k - n_j-1,k)
    """
    if len(leakages) != len(code_sets) or len(leakages) != len(PATHS) + 1:
        raise ValueError(f"{len(leakages)} leakages at {len(code_sets)} code sets, not {len(PATHS) + 1} of each")
    leakages = [_phasor(value, "leakage") for value in leakages]
    code_sets = [_codes(codes) for codes in code_sets]
    steps = [None] * len(PATHS)
    for number in range(1, len(code_sets)):
        moved = np.flatnonzero(code_sets[number] != code_sets[number - 1])
        if moved.size != 1:
            raise ValueError(f"code set {number} moves {moved.size} paths, not one")
        path = int(moved[0])
        if steps[path] is not None:
            raise ValueError(f"path {PATHS[path]} is moved twice")
        change = code_sets[number][path] - code_sets[number - 1][path]
        steps[path] = (leakages[number] - leakages[number - 1]) / change
    return np.array(steps, dtype=complex)


def path_lsb(steps, phases):
    """Each path's LSB phasor, its step turned back by its own gate's phase."""
    return _four(steps, "steps") / _four(phases, "phases")
