"""LO leakage trim of one mismatch sample"""

import cmath
import ctypes
import math
import os
import re
import resource
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from alpmix import decks, gates, measure, model, runlog  # noqa: E402
from alpmix.measure import MeasureError  # noqa: E402

LIBRARY = "libngspice.so"
F_LO = 867.84e6 / 2
PERIOD = 1 / F_LO
BITS = 5

# Typical active current of the core at 1.2 V
I_TYPICAL = 7.8e-3

# Session timeline, in LO periods
# The TIA reset is released at 50 ns, and the untrimmed leakage then drifts, by up to a quarter in
# the next 60 ns on the samples run so far, so the mid-scale window ends at 97 ns. Each path's step
# is then measured by moving its code from 16 to 31, one path at a time. After a code change the
# leakage moves for about 10 ns and then creeps, by about 7 uV between 28 and 44 ns; the step
# windows catch most of the move, and the refinement scales the steps if they fall short. The
# confirming windows settle longer, because the trimmed leakage is tens of microvolts.
UNTRIMMED_PERIODS = 42
STEP_CODE = 31
STEP_SETTLE_PERIODS = 4
STEP_WINDOW_PERIODS = 2
SETTLE_PERIODS = 12
WINDOW_PERIODS = 4
REFINE_DBM = -66.0

# The search keeps the top bit set, and takes each path's step over its whole upper range. The drawn
# bits weigh about 1, 2, 4.33, 9.37 and 20.1 unit steps, so a move across the top bit is far from
# linear in the code, and the code follows the chord from 16 to 31 within about half a step. Steps
# taken from 16 to 24 left -69.5 and -72.7 dBm on samples 1 and 2, where the prediction was -88 and
# -90 dBm. Codes 16 to 31 still reach 15 steps each way along I and along Q.
SEARCH_LOW = 16

# Port and switch of the chop gain
R_SOURCE = 50.0
R_SWITCH = 8.0

SAVED = {"rf": "v(rf)", "vdd": "v(vdd)", "supply": "i(vsup)",
         **{f"ph{index}": f"v(xdut.ph{index})" for index in range(4)},
         **{f"bb_{path}": f"v(xdut.bb_{path})" for path in model.PATHS},
         **{f"code_{path}{bit}": f"v(code_{path}{bit})" for path in model.PATHS for bit in range(BITS)}}


class Ngspice:
    """One ngspice session in the shared library, working in one folder.

    The library reads .spiceinit from the current folder only, so the session changes into its
    folder before it starts ngspice and keeps it there.
    """

    SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                      ctypes.c_int, ctypes.c_void_p)

    class VectorInfo(ctypes.Structure):
        _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                    ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                    ("length", ctypes.c_int)]

    def __init__(self, folder, log_name="leak.log", library=LIBRARY):
        os.chdir(folder)
        self.log = open(log_name, "w")
        self.lines = []
        self.exited = None
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise MeasureError(f"can't load {library}: {error}") from None
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(self.VectorInfo)

        # Keep the callbacks referenced while the library holds them
        self.callbacks = (self.SendChar(self._print), self.SendStat(lambda *_: 0),
                          self.ControlledExit(self._exit))
        if self.library.ngSpice_Init(*self.callbacks, None, None, None, None) != 0:
            raise MeasureError("ngspice did not start")
        self.take_output()

    def _print(self, text, ident, user):
        line = re.sub(r"^(stdout|stderr) ?", "", text.decode(errors="replace"))
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quitting, ident, user):
        self.exited = status
        return 0

    def take_output(self):
        """Return what ngspice printed since the last call, and fail on an error in it."""
        text = "\n".join(self.lines)
        self.lines = []
        self.log.flush()
        if self.exited is not None:
            raise MeasureError(f"ngspice quit with status {self.exited}")
        decks.check_log(text, "the leak session", paused=True)
        refused = re.search(r"(?im)^.*(no such command|cannot recover).*$", text)
        if refused:
            raise MeasureError(f"ngspice: {refused.group(0).strip()}")
        return text

    def command(self, text):
        """Run one command to its end and return its output."""
        status = self.library.ngSpice_Command(text.encode())
        output = self.take_output()
        if status != 0:
            raise MeasureError(f"ngspice refused '{text}'")
        return output

    def vector(self, name):
        """Copy of a vector of the current plot, because the library reuses its answer."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 2:
            raise MeasureError(f"ngspice has no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def table(self, names):
        """Saved vectors by the bench's own names, with time."""
        data = measure.Table(time=self.vector("time"))
        for key, name in names.items():
            data[key] = self.vector(name)
        return data

    def run_to(self, stop, first=None):
        """Start the transient with the command first, or resume it, and pause it at time stop."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        output = self.command(first or "resume")
        reached = self.vector("time")[-1]
        if reached < stop:
            raise MeasureError(f"the transient ended at {reached * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        return output


def write_deck(folder):
    """Write the session's deck on the netlist and models that signoff supplies, and its .spiceinit."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR", "PDK_ROOT"):
        if name not in os.environ:
            raise MeasureError(f"{name} is not set")
    spiceinit = os.path.join(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise MeasureError(f"{spiceinit}: no such file, so the kit's models would be missing")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

    lines = ["Alpmix LO leakage session",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(os.environ['PDK_ROOT'], decks.KIT_CELLS)}",
             decks.expand(os.path.join(decks.ROOT, "spice", "alpmix.spice"), folder),
             decks.expand(os.path.join(decks.ROOT, "benches", "leak_core.inc"), folder),
             "* KLU solves the whole receiver about a tenth faster than the default solver",
             ".option num_threads=1 klu",
             "* The trimmed leakage is tens of microvolts. With signoff's reltol of 1e-3 the baseband offsets",
             "* wander, and a trimmed sample read 26 to 47 uV away from a run at 1e-4. At 5e-4 it read within",
             "* 6 uV of that run, for 1.2 to 1.4 times the CPU of 1e-3.",
             ".option reltol=5e-4",
             ".end"]
    deck = os.path.join(folder, "leak.sp")
    with open(deck, "w") as out:
        out.write("\n".join(lines) + "\n")
    return deck


def window(data, t0, t1, codes):
    """Leakage, gate phasors, offsets and supply current over one window of whole LO periods.

    The core is woken by sources, with no sequencer and so no ready, because a run through the
    co-simulated sequencer has twice the time points. In place of ready, the four gates must swing,
    the supply current must be at least half the typical active current, and every code pin must
    sit at the level that its code sets.
    """
    t = data["time"]
    if t[-1] < t1 - 1e-12:
        raise MeasureError(f"the data end at {t[-1] * 1e9:.3f} ns, before the window does at {t1 * 1e9:.3f} ns")
    vdd = measure.mean_over(t, data["vdd"], t0, t1)
    gates.check_swing(data, vdd, t0)
    current = -measure.mean_over(t, data["supply"], t0, t1)
    if current < I_TYPICAL / 2:
        raise MeasureError(f"the core draws {current * 1e3:.2f} mA, below half of {I_TYPICAL * 1e3:.1f} mA")
    inside = (t >= t0) & (t <= t1)
    for path, code in zip(model.PATHS, codes):
        for bit in range(BITS):
            level = vdd if code >> bit & 1 else 0.0
            pin = data[f"code_{path}{bit}"][inside]
            if np.max(np.abs(pin - level)) > 1e-3:
                raise MeasureError(f"code_{path}{bit} is not at {level:.2f} V for code {code}")
    return {"leak": measure.phasor(t, data["rf"], F_LO, t0, t1), "codes": tuple(codes),
            "gates": [measure.phasor(t, data[f"ph{index}"], F_LO, t0, t1) for index in range(4)],
            "offsets": [measure.mean_over(t, data[f"bb_{path}"], t0, t1) for path in model.PATHS],
            "current": current, "vdd": vdd, "start": t0, "end": t1}


def trim(reference, reference_codes, steps, confirm, refine_dbm=REFINE_DBM):
    """Search the codes from a measured window, confirm them and refine once above refine_dbm.

    steps holds each path's phasor per LSB, measured in the same session, and confirm(codes) sets
    the codes, lets the core settle and returns the next window. The refinement scales every step
    by the ratio of the measured to the predicted change, a secant through the two windows, and
    searches again from the confirmed window. Returns each step's codes, the scale of its steps,
    its predicted leakage and its window.
    """
    codes, predicted = model.search_codes(reference["leak"], reference_codes, steps, low=SEARCH_LOW)
    trims = [{"codes": codes, "scale": 1.0, "predicted": predicted, "window": confirm(codes)}]
    first = trims[0]["window"]["leak"]
    if measure.dbm(abs(first)) <= refine_dbm:
        return trims

    # Scale the steps through the two windows
    expected = predicted - reference["leak"]
    if abs(expected) == 0:
        print("no refinement: the search kept the codes")
        return trims
    scale = (first - reference["leak"]) / expected
    refined, predicted = model.search_codes(first, codes, scale * np.asarray(steps), low=SEARCH_LOW)
    if refined == codes:
        print("the refined search keeps the codes, so the first window stands")
        trims.append({**trims[0], "scale": scale, "predicted": predicted})
    else:
        trims.append({"codes": refined, "scale": scale, "predicted": predicted, "window": confirm(refined)})
    return trims


def timeline():
    """Windows of the session, as (start, end): at mid-scale, after each path's step, and after each
    of two trims, and the end of its transient, a period after the last window so that the last
    pause is reached."""
    end = UNTRIMMED_PERIODS * PERIOD
    windows = [(end - WINDOW_PERIODS * PERIOD, end)]
    for settle, length in [(STEP_SETTLE_PERIODS, STEP_WINDOW_PERIODS)] * len(model.PATHS) + \
            [(SETTLE_PERIODS, WINDOW_PERIODS)] * 2:
        start = windows[-1][1] + settle * PERIOD
        windows.append((start, start + length * PERIOD))
    return windows, windows[-1][1] + PERIOD


class Bench:
    """The leak session of one sample: a window at mid-scale codes, then one at each searched code set."""

    def __init__(self, folder):
        deck = write_deck(folder)
        self.session = Ngspice(folder)
        self.session.command(f"source {deck}")
        self.session.command("save " + " ".join(SAVED.values()))
        self.codes = (model.CODE_MID,) * len(model.PATHS)
        self.windows, self.t_stop = timeline()

    def untrimmed(self):
        t0, t1 = self.windows.pop(0)
        print(f"running at mid-scale codes to {t1 * 1e9:.2f} ns")
        self.session.run_to(t1, f"tran 50p {self.t_stop:.6e}")
        return window(self.session.table(SAVED), t0, t1, self.codes)

    def confirm(self, codes):
        vdd = self.session.vector("v(vdd)")[-1]
        for path, old, new in zip(model.PATHS, self.codes, codes):
            for bit in range(BITS):
                if old >> bit & 1 != new >> bit & 1:
                    self.session.command(f"alter vbit_{path}{bit} dc = {vdd if new >> bit & 1 else 0.0:.6f}")
        self.codes = tuple(codes)
        t0, t1 = self.windows.pop(0)
        print(f"resuming at codes {self.codes} to {t1 * 1e9:.2f} ns")
        self.session.run_to(t1)
        return window(self.session.table(SAVED), t0, t1, self.codes)

    def characterize(self):
        """Windows after moving each path in turn from mid-scale to STEP_CODE, in the order I+, I-, Q-, Q+.

        The I+ and I- steps nearly oppose each other, as do the Q ones, so the leakage comes back
        near its mid-scale value at the end.
        """
        windows = []
        for path in ("ip", "in", "qn", "qp"):
            index = model.PATHS.index(path)
            codes = list(self.codes)
            codes[index] = STEP_CODE
            windows.append(self.confirm(tuple(codes)))
        return windows


def dbm(phasor):
    """Power of a leakage phasor in dBm, floored at -200 dBm for a prediction that cancels exactly."""
    return measure.dbm(max(abs(phasor), 1e-13))


def report(untrimmed, characterized, steps, trims):
    """Print the untrimmed window, the model's estimate of it, each path's measured LSB, each trim
    step and the last codes."""
    phases = model.gate_phases(untrimmed["gates"])
    mean = np.mean(untrimmed["offsets"])
    for path, offset in zip(model.PATHS, untrimmed["offsets"]):
        print(f"offset_{path}_mv = {(offset - mean) * 1e3:.4f}")
    estimate = model.leakage_phasor(untrimmed["offsets"], phases, model.chop_gain(R_SOURCE, R_SWITCH),
                                    [0] * len(model.PATHS))
    print(f"active_ma = {untrimmed['current'] * 1e3:.3f}")
    print(f"offset_model_dbm = {dbm(estimate):.3f}")
    print(f"untrimmed_uv = {abs(untrimmed['leak']) * 1e6:.2f}")
    print(f"untrimmed_dbm = {dbm(untrimmed['leak']):.3f}")

    # Each path's LSB, turned back by its own gate's phase
    for window in characterized:
        print(f"codes {window['codes']}: {abs(window['leak']) * 1e6:.2f} uV, window {window['start'] * 1e9:.2f} "
              f"to {window['end'] * 1e9:.2f} ns")
    for path, lsb in zip(model.PATHS, model.path_lsb(steps, phases)):
        print(f"lsb_{path}_uv = {abs(lsb) * 1e6:.2f}")
        print(f"lsb_{path}_deg = {math.degrees(cmath.phase(lsb)):.1f}")

    # Each trim step
    for number, step in enumerate(trims, start=1):
        scale = complex(step["scale"])
        print(f"step {number}: codes {step['codes']} from steps scaled by {abs(scale):.3f} at "
              f"{math.degrees(cmath.phase(scale)):.1f} deg, window {step['window']['start'] * 1e9:.2f} "
              f"to {step['window']['end'] * 1e9:.2f} ns")
        print(f"step{number}_predicted_dbm = {dbm(step['predicted']):.3f}")
        print(f"step{number}_dbm = {dbm(step['window']['leak']):.3f}")

    # Last codes and figures
    last = trims[-1]
    for path, code in zip(model.PATHS, last["codes"]):
        print(f"code_{path} = {code}")
    print(f"trim_steps = {len(trims)}")
    print(f"predicted_dbm = {dbm(last['predicted']):.3f}")
    print(f"leak_uv = {abs(last['window']['leak']) * 1e6:.2f}")
    print(f"leak_dbm = {dbm(last['window']['leak']):.3f}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    sys.stdout.reconfigure(line_buffering=True)
    folder = runlog.run_folder()
    try:
        bench = Bench(folder)
        untrimmed = bench.untrimmed()

        # Measure each path's step in the same session
        before = cpu_seconds()
        characterized = bench.characterize()
        print(f"step_windows_cpu_s = {cpu_seconds() - before:.1f}")
        windows = [untrimmed, *characterized]
        steps = model.path_steps([window["leak"] for window in windows], [window["codes"] for window in windows])

        # Trim from the last window, which is the most recent
        trims = trim(characterized[-1], characterized[-1]["codes"], steps, bench.confirm)
        report(untrimmed, characterized, steps, trims)
        print(f"cpu_s = {cpu_seconds():.1f}")
    except ValueError as error:
        print(f"no figure: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
