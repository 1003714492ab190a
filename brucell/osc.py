import math
import time as clock_time
from dataclasses import dataclass, field

import numpy as np

from . import bench, measure, trim
from .errors import BadArgument

T = trim.PERIOD
READS = {"phase1": 4.9e-6, "phase2": 9.9e-6}   # in each clock: the end of phase 1 and of phase 2 (CLK rises at 0)
AMPLITUDE = 0.2                                 # VOUT's peak on the orbit, V
STATE = {"o1": 0.0, "o2": AMPLITUDE / 3, "oa": -AMPLITUDE, "vout": AMPLITUDE}   # about VCM
WARMUP = 10                                     # clocks after the start or a code change, not fitted
PERIODS = measure.LEAST_PERIODS
SLOW = 0.9                                      # a window holds PERIODS periods down to this share of the law's f0
EXTENSIONS = 2                                  # windows lengthened by half where f0 is lower still
LONGEST = 0.03                                  # s, past any run of the search


@dataclass
class Window:
    """One measurement: the code, its clocks, the held values read at the end of each phase and the fit."""
    code: int
    start: float
    stop: float
    reads: dict
    sine: object
    vcm_span_v: float
    vcm_read_span_v: float


@dataclass
class Result:
    f0_hz: float
    f0_err_pct: float
    trim: object
    windows: list = field(default_factory=list)
    nonoverlap_ns: float = math.nan
    simulated_ms: float = 0.0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)

    def figures(self):
        """The figures the bench prints, name and value, in order. A window with no fit counts as dead."""
        first, last = self.windows[0], self.windows[-1]
        amplitude_first = first.sine.amplitude_v if first.sine else 0.0
        amplitude_last = last.sine.amplitude_v if last.sine else 0.0
        drift = 100 * (amplitude_last / amplitude_first - 1) if amplitude_first > 0 else -100.0
        lines = [("f0_hz", self.f0_hz), ("f0_err_pct", self.f0_err_pct), ("code", self.trim.code),
                 ("trim_f0_hz", self.trim.f0_hz), ("trim_err_pct", self.trim.trim_err_pct)]
        for window in self.windows:
            lines.append((f"f0_code{window.code}_hz", window.sine.f0_hz if window.sine else 0.0))
        lines += [("hold_step_mv", 1000 * max(hold_step(w.reads) for w in self.windows)),
                  ("vout_vpp_mv", 1000 * float(np.ptp(first.reads["phase2"]))), ("amplitude_first_mv", 1000 * amplitude_first),
                  ("amplitude_last_mv", 1000 * amplitude_last), ("amplitude_drift_pct", drift),
                  ("vcm_ripple_mv", 1000 * first.vcm_span_v), ("vcm_read_spread_mv", 1000 * first.vcm_read_span_v),
                  ("nonoverlap_ns", self.nonoverlap_ns), ("simulated_ms", self.simulated_ms), ("cpu_s", self.cpu_s)]
        return lines


# DECK

def deck(header, netlist, vdd, code=trim.MID, cell="wien", title="osc"):
    """The bench around the cell, started on the orbit: supplies, clock, IBIAS, the trim code and the state."""
    vcm = float(vdd) / 2
    nets = bench.inner(netlist, cell)
    lines = [f"{title}: f0 and the trim search of {cell}, started on the orbit", f".include {header}", f".include {netlist}",
             *bench.sources(vdd, code), bench.instance(cell)]
    lines.append(".ic " + " ".join(f"v({'vout' if net == 'vout' else nets + net})={vcm + value:.6g}"
                                   for net, value in STATE.items()))
    saved = ["v(vout)"] + [f"v({nets}{net})" for net in ("o1", "o2", "oa", "vcm", *bench.PHASES)]
    lines.append(".save " + " ".join(saved))
    return lines


# READING

def reads(time, volts, start, stop):
    """VOUT held at the end of each phase of every clock from start to stop: {'phase1': ..., 'phase2': ...}."""
    found = {}
    for name, at in READS.items():
        values = measure.held(time, volts, T, at)
        first = int(math.ceil((start - at) / T - 1e-9))
        last = int(math.floor((stop - at) / T + 1e-9))
        if first < 0 or last >= values.size or last < first:
            raise BadArgument("time", f"the record does not hold the clocks from {start:.6g} to {stop:.6g} s")
        found[name] = values[first:last + 1]
    count = min(found["phase1"].size, found["phase2"].size)
    return {name: values[:count] for name, values in found.items()}


def hold_step(held):
    """The largest change of VOUT from the end of phase 1 to the end of the phase 2 that holds it, V."""
    return float(np.max(np.abs(held["phase2"] - held["phase1"])))


def crossings(time, volts, level, rising):
    """Times where volts passes level upward (rising) or downward, by linear interpolation."""
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    index = index[above[index] == rising]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = volts[index - 1], volts[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def nonoverlap(time, phases, vdd, start, stop):
    """Least gap in ns between one phase's last switch turning off and the other's first turning on.

    A phase's switches are off once its true signal has fallen and its complement risen through vdd/2,
    and the other phase's switches start to turn on at the first of its early signal rising and its
    early complement falling. Edges from start to stop are read.
    """
    level = vdd / 2
    gaps = []
    for late, early in (("1", "2"), ("2", "1")):
        off_true = crossings(time, phases[f"p{late}"], level, False)
        off_bar = crossings(time, phases[f"p{late}b"], level, True)
        on_true = crossings(time, phases[f"p{early}e"], level, True)
        on_bar = crossings(time, phases[f"p{early}eb"], level, False)
        for edge in off_true[(off_true > start) & (off_true < stop)]:
            off = max(edge, _next(off_bar, edge - T / 4))
            on = min(_next(on_true, edge - T / 4), _next(on_bar, edge - T / 4))
            gaps.append(on - off)
    if not gaps:
        raise BadArgument("time", f"no clock edge between {start:.6g} and {stop:.6g} s")
    return 1e9 * min(gaps)


def _next(times, after):
    later = times[times > after]
    if not later.size:
        raise BadArgument("time", f"no edge after {after:.6g} s")
    return later[0]


# RUN

class Bench:
    """Windows of f0 on one ngspice: the block started on the orbit, then run on one continuous transient.

    nets is the path to the core's nets ('xdut.' or 'xdut.xcore.', bench.inner).
    """

    def __init__(self, simulator, vdd, cap="typ", nets="xdut."):
        self.ng = simulator
        self.vdd = float(vdd)
        self.corner = bench.cap_corner(cap)
        self.nets = nets
        self.now = 0.0
        self.windows = []
        self.code = trim.MID
        self.started = False
        self.notes = []                 # why a window gave no f0

    def advance(self, clocks):
        stop = self.now + clocks * T
        first = None if self.started else f"tran 1u {LONGEST:g} 0 1u"
        self.ng.run_until(stop, first)
        self.started = True
        self.now = stop
        return stop

    def set_code(self, code):
        for k in range(4):
            self.ng.command(f"alter vtrim{k} dc={self.vdd if (code >> k) & 1 else 0:g}")
        self.code = code

    def measure(self, code):
        """f0 at a code, from PERIODS or more periods after a warm-up.

        0 where the loop is dead or VOUT is no sine that the fit can follow; the reason goes to notes.
        """
        if code != self.code or not self.started:
            if self.started:
                self.set_code(code)
            self.advance(WARMUP)
        expected = trim.law(code, self.corner)
        clocks = int(math.ceil(PERIODS / (SLOW * expected * T)))
        start = self.now
        sine = None
        for extension in range(EXTENSIONS + 1):
            self.advance(clocks if extension == 0 else clocks // 2)
            time = self.ng.vector("time")
            held = reads(time, self.ng.vector("vout"), start, self.now)
            try:
                sine = measure.sine_fit(held["phase2"], T)
                break
            except BadArgument as problem:
                self.notes.append(f"code {code}: {problem}")
                if "spans" not in str(problem):
                    break
        if sine is None or sine.f0_hz == 0:
            why = f"code {code}: " + ("VOUT does not oscillate: its fundamental is under "
                                      f"{1000 * measure.DEAD_FLOOR_V:g} mV" if sine is not None
                                      else "VOUT is no sine that the fit can follow")
            self.notes.append(why)
        vcm = self.ng.vector(self.nets + "vcm")
        inside = (time >= start) & (time <= self.now)
        vcm_reads = reads(time, vcm, start, self.now)
        spread = max(np.ptp(vcm_reads["phase1"]), np.ptp(vcm_reads["phase2"]))
        self.windows.append(Window(code, start, self.now, held, sine, float(np.ptp(vcm[inside])), float(spread)))
        return sine.f0_hz if sine is not None else 0.0


def run(simulator, vdd, cap="typ", nets="xdut."):
    """f0 at mid code, then the trim search, on one continuous run.

    A dead loop, or a VOUT that is no sine, gives f0 0, -100 % and the trim figures at their worst.
    """
    started = clock_time.process_time()
    windows = Bench(simulator, vdd, cap, nets)
    found = {}

    def measured(code):
        if code not in found:
            found[code] = windows.measure(code)
        return found[code]

    f0 = measured(trim.MID)
    result = trim.search(measured, corner=windows.corner)
    time = simulator.vector("time")
    phases = {phase: simulator.vector(nets + phase) for phase in bench.PHASES}
    first = windows.windows[0]
    gap = nonoverlap(time, phases, windows.vdd, first.start, first.start + 5 * T)
    return Result(f0, measure.f0_error_pct(f0, trim.F_TARGET), result, windows.windows, gap, 1000 * windows.now,
                  clock_time.process_time() - started, windows.notes)


def main(environment, out, cell="wien"):
    """The command bench as signoff runs it: reads its SIGNOFF_ variables and prints 'name = number' lines."""
    bench.require(environment)
    netlist = environment["SIGNOFF_NETLIST"]
    simulator = bench.start(environment, deck(environment["SIGNOFF_HEADER"], netlist, environment["SIGNOFF_VDD"],
                                              cell=cell))
    result = run(simulator, environment["SIGNOFF_VDD"], environment["SIGNOFF_CAP"], bench.inner(netlist, cell))
    bench.report(result, out)
    return result
