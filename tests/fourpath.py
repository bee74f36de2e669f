"""Brute-force periodic steady state of a windowed four-path mixer"""

from dataclasses import dataclass, field

import numpy as np
from numpy.linalg import solve
from scipy.linalg import expm, solve_sylvester

BOLTZMANN = 1.380649e-23
F_LO = 433.92e6


@dataclass
class Network:
    """Source, four switches with rectangular windows and two differential TIAs.

    Window k conducts from k T/4 for window T. Each TIA is an amplifier with poles at poles_hz,
    fed back through RFB and CFB to the opposite input, with CBB and the lift resistor from each
    input to ground.
    Its outputs carry the differential mode only, because a CMFB holds their common mode.
    """

    ra: float = 50.0
    rsw: float = 8.0
    window: float = 0.25
    rfb: float = 6e3
    r_lift: float = float("inf")
    cfb: float = 1e-12
    cbb: float = 15e-12
    a0: float = 27.0
    poles_hz: tuple = (8e6,)
    c_rf: float = 1e-16
    c_block: float = 0.0
    c_port: float = 1e-16
    vn: float = 0.0
    temp: float = 290.0
    t_source: float = 290.0
    f_lo: float = F_LO
    noisy: dict = field(default_factory=lambda: {"source": True, "switch": True, "feedback": True, "lift": True,
                                                 "amplifier": True})


# Node order: port (with a DC block), rf, bb of paths 0..3, then the amplifier states of I and Q
PATHS = 4


class Solver:
    """Piecewise-constant state equations E x' = -G(t) x + inputs, one set a phase."""

    def __init__(self, net):
        if not 0 < net.window <= 0.25:
            raise ValueError("windows must not overlap")
        self.net = net
        self.block = net.c_block > 0
        self.port = 0
        self.rf = 1 if self.block else 0
        self.bb = [self.rf + 1 + k for k in range(PATHS)]
        poles = len(net.poles_hz)
        first = self.bb[-1] + 1
        self.amp = {"i": list(range(first, first + poles)), "q": list(range(first + poles, first + 2 * poles))}
        self.size = first + 2 * poles
        self.period = 1 / net.f_lo
        self._build()

    def _build(self):
        net = self.net
        n = self.size
        cap = np.zeros((n, n))
        base = np.zeros((n, n))

        # Source side
        if self.block:
            cap[self.port, self.port] += net.c_port
            for a, b in ((self.port, self.rf), (self.rf, self.port)):
                cap[a, a] += net.c_block
                cap[a, b] -= net.c_block
        cap[self.rf, self.rf] += net.c_rf
        base[self.port, self.port] += 1 / net.ra

        # TIAs: (plus input, minus input, amplifier states)
        # Path 0 is I+, 1 is Q-, 2 is I- and 3 is Q+.
        pairs = {"i": (self.bb[0], self.bb[2]), "q": (self.bb[3], self.bb[1])}
        for name, (plus, minus) in pairs.items():
            states = self.amp[name]
            out = states[-1]
            for node in (plus, minus):
                cap[node, node] += net.cbb
            # The plus input is fed from the minus output (-s) and the minus input from the plus output (+s).
            for node, sign in ((plus, -1.0), (minus, 1.0)):
                cap[node, node] += net.cfb
                cap[node, out] -= sign * net.cfb
                base[node, node] += 1 / net.rfb
                base[node, out] -= sign / net.rfb
                base[node, node] += 1 / net.r_lift
            for index, state in enumerate(states):
                tau = 1 / (2 * np.pi * net.poles_hz[index])
                cap[state, state] = tau
                base[state, state] = 1.0
                if index == 0:
                    gain = net.a0 / 2
                    base[state, plus] -= gain
                    base[state, minus] += gain
                else:
                    base[state, states[index - 1]] -= 1.0
        self.cap = cap
        self.base = base
        self.pairs = pairs

        # Phases: each window, then its gap
        edges = []
        for k in range(PATHS):
            start = k * self.period / 4
            edges.append((start, start + net.window * self.period, k))
            if net.window < 0.25:
                edges.append((start + net.window * self.period, (k + 1) * self.period / 4, None))
        self.phases = []
        inverse = np.linalg.inv(cap)
        for start, stop, path in edges:
            g = base.copy()
            if path is not None:
                conductance = 1 / net.rsw
                a, b = self.rf, self.bb[path]
                g[a, a] += conductance
                g[b, b] += conductance
                g[a, b] -= conductance
                g[b, a] -= conductance
            self.phases.append((start, stop - start, path, -inverse @ g))
        self.inverse = inverse

    def sources(self, path):
        """Noise inputs of a phase as (group, column of x', one-sided PSD of its unit input)."""
        net = self.net
        n = self.size
        found = []

        def current(node_from, node_to, psd, group):
            vector = np.zeros(n)
            if node_to is not None:
                vector[node_to] += 1.0
            if node_from is not None:
                vector[node_from] -= 1.0
            found.append((group, self.inverse @ vector, psd))

        if net.noisy.get("source"):
            current(None, self.port, 4 * BOLTZMANN * net.t_source / net.ra, "source")
        if net.noisy.get("switch") and path is not None:
            current(self.rf, self.bb[path], 4 * BOLTZMANN * net.temp / net.rsw, "switch")
        if net.noisy.get("feedback"):
            for plus, minus in self.pairs.values():
                for node in (plus, minus):
                    current(None, node, 4 * BOLTZMANN * net.temp / net.rfb, "feedback")
        if net.noisy.get("lift") and net.r_lift < float("inf"):
            for plus, minus in self.pairs.values():
                for node in (plus, minus):
                    current(None, node, 4 * BOLTZMANN * net.temp / net.r_lift, "lift")
        if net.noisy.get("amplifier") and net.vn > 0:
            for states in self.amp.values():
                vector = np.zeros(n)
                vector[states[0]] = net.a0 / 2
                # The differential input noise of one TIA is twice the noise power of one path.
                found.append(("amplifier", self.inverse @ vector, 2 * net.vn ** 2))
        return found

    def adjoint(self, output, omega):
        """Periodic solution of the adjoint q' = -A^T q + j omega q - c, at the end of each phase.

        The adjoint grows forward in time, so each phase is solved backward from its end with
        N = A^T - j omega I, which is stable: q(end - u) = e^{N u} (q(end) - r) + r, r = -N^-1 c.
        """
        n = self.size
        identity = np.eye(n)
        steps = []
        for start, length, path, a in self.phases:
            m = a.T - 1j * omega * identity
            r = -solve(m, output.astype(complex))
            steps.append((m, r, expm(m * length)))

        # Chain the phases back from q(T) = q(0)
        p = identity.astype(complex)
        s = np.zeros(n, complex)
        for m, r, step in reversed(steps):
            p = step @ p
            s = step @ (s - r) + r
        q = solve(identity - p, s)
        ends = [None] * len(steps)
        for index in range(len(steps) - 1, -1, -1):
            ends[index] = q
            m, r, step = steps[index]
            q = step @ (q - r) + r
        return steps, ends

    def noise(self, output, omega):
        """One-sided output noise PSD at omega by group, summed over every sideband."""
        steps, ends = self.adjoint(output, omega)
        totals = {}
        n = self.size
        for (start, length, path, a), (m, r, step), q in zip(self.phases, steps, ends):
            z = q - r
            for group, b, psd in self.sources(path):
                # Integrate |b^T q|^2 over the phase, the Gramian from its Lyapunov equation
                weight = np.outer(b.conj(), b)
                gramian = solve_sylvester(m.conj().T, m, step.conj().T @ weight @ step - weight)
                mean = solve(m, step - np.eye(n)) @ z
                value = (z.conj() @ gramian @ z + 2 * np.real(r.conj() @ weight @ mean)
                         + length * (r.conj() @ weight @ r))
                totals[group] = totals.get(group, 0.0) + psd * float(np.real(value)) / self.period
        return totals

    def sideband(self, output, omega, column, harmonic):
        """Transfer from a unit input at omega + harmonic * omega_lo, entering by column, to output at omega."""
        steps, ends = self.adjoint(output, omega)
        w0 = 2 * np.pi * self.net.f_lo
        total = 0.0j
        n = self.size
        for (start, length, path, a), (m, r, step), q in zip(self.phases, steps, ends):
            z = q - r
            shift = 1j * harmonic * w0
            rotated = m - shift * np.eye(n)
            part = column @ solve(rotated, expm(rotated * length) - np.eye(n)) @ z
            if harmonic == 0:
                part += length * (column @ r)
            else:
                part += (column @ r) * (1 - np.exp(-shift * length)) / shift
            total += np.exp(shift * (start + length)) * part
        return total / self.period

    def unit_output(self, node):
        vector = np.zeros(self.size)
        vector[node] = 1.0
        return vector

    def i_output(self):
        """Differential I output, out_ip - out_in = 2 s."""
        return 2 * self.unit_output(self.amp["i"][-1])

    def source_column(self):
        vector = np.zeros(self.size)
        vector[self.port] = 1 / self.net.ra
        return self.inverse @ vector


def noise_factor(net, f_if=2e6):
    """DSB noise factor of the I output, with the source noise of the fundamental sidebands as the reference."""
    solver = Solver(net)
    omega = 2 * np.pi * f_if
    output = solver.i_output()
    totals = solver.noise(output, omega)
    column = solver.source_column()
    psd = 4 * BOLTZMANN * net.t_source * net.ra
    wanted = psd * sum(abs(solver.sideband(output, omega, column, harmonic)) ** 2 for harmonic in (-1, 1))
    return sum(totals.values()) / wanted, {group: value / wanted for group, value in totals.items()}


def conversion(net, f_if=4e6):
    """Gain from the port voltage to the differential I output, and the port impedance, for an upper-sideband tone."""
    solver = Solver(net)
    w0 = 2 * np.pi * net.f_lo
    omega = 2 * np.pi * f_if
    column = solver.source_column()
    out = solver.sideband(solver.i_output(), omega, column, 1)
    port = solver.sideband(solver.unit_output(solver.port), omega + w0, column, 0)
    current = (1 - port) / net.ra
    return abs(out / port), port / current
