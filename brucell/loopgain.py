import math
import re
import time as clock_time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench, measure, osc, trim
from .errors import BadArgument

T = trim.PERIOD
RATIOS = (0.96, 0.98, 1.00, 1.02, 1.04)
AMPLITUDE = osc.AMPLITUDE / 3           # O2's peak on the orbit, V
FIRST_SETTLE = 2.5                       # periods before the first fit: the start is the orbit at w0
SETTLE = 1.5                             # periods after each step of frequency
FIT = 1.0                                # periods fitted
# The drive steps with CLK's rising edge, a few ns before phase 1 starts: stage A's switched input is then held at
# VCM, so nothing changes at the end of phase 1, and the step adds no time points of its own.
STEP_AT = 0.0
RAMP = 100e-12
BROKEN = "XSTAGEA"                       # stage A, whose input is the break
LEAST_MAGNITUDE = 0.5                    # below it the phase is not read


@dataclass
class Point:
    ratio: float
    clocks: int
    magnitude: float
    phase_deg: float
    o2_mv: float


@dataclass
class Result:
    f0_law_hz: float
    points: list
    simulated_ms: float = 0.0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)

    def figures(self):
        lines = [("f0_law_hz", self.f0_law_hz)]
        for point in self.points:
            label = f"r{round(point.ratio * 100):03d}"
            lines += [(f"mag_{label}", point.magnitude), (f"phase_{label}_deg", point.phase_deg),
                      (f"o2_{label}_mv", point.o2_mv)]
        at_w0 = [point for point in self.points if point.ratio == 1.0]
        if at_w0:
            lines += [("mag_w0", at_w0[0].magnitude), ("phase_w0_deg", at_w0[0].phase_deg)]
        lines += [("simulated_ms", self.simulated_ms), ("cpu_s", self.cpu_s)]
        return lines


# BROKEN LOOP

def _subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise BadArgument("netlist", f"line {index + 1}: a .subckt with no name")
            name, ports, body = words[1], words[2:], []
            index += 1
            while index < len(lines) and not lines[index].lower().startswith((".ends", ".subckt")):
                body.append(lines[index])
                index += 1
            if index == len(lines) or lines[index].lower().startswith(".subckt"):
                raise BadArgument("netlist", f".subckt {name} has no .ends")
            found[name] = (ports, body)
        index += 1
    return found


def open_loop(text, cell="wien_core"):
    """The core with the loop broken at stage A's input, as the subcircuit CELL_open.

    Stage A's input becomes the port LGIN; a copy of stage A stays on O2, so the selector sees the load it has
    in closed loop, and its OTA takes its bias from the port IBL. VCM comes out as a port.
    """
    cells = _subcircuits(text)
    if cell not in cells:
        raise BadArgument("netlist", f"no .subckt {cell} in the netlist")
    ports, body = cells[cell]
    stages = [line for line in body if line.split() and line.split()[0].upper() == BROKEN]
    if len(stages) != 1:
        raise BadArgument("netlist", f"{cell} holds {len(stages)} instances named {BROKEN}, expected one")
    words = stages[0].split()
    kind = words[-1]
    if kind not in cells:
        raise BadArgument("netlist", f"{BROKEN} is a {kind}, which the netlist does not define")
    pins = cells[kind][0]
    nets = dict(zip([pin.upper() for pin in pins], words[1:-1]))
    for pin in ("VIN", "OUT", "IB", "VCM"):
        if pin not in nets:
            raise BadArgument("netlist", f"{kind} has no pin {pin}")
    if len(words) - 2 != len(pins):
        raise BadArgument("netlist", f"{BROKEN} has {len(words) - 2} nets for the {len(pins)} pins of {kind}")
    broken = [BROKEN] + ["LGIN" if pin.upper() == "VIN" else net for pin, net in zip(pins, words[1:-1])] + [kind]
    load = [BROKEN + "L"] + [{"OUT": "OAL", "IB": "IBL"}.get(pin.upper(), net) for pin, net in zip(pins, words[1:-1])] + [kind]
    at = body.index(stages[0])
    new_body = body[:at] + [" ".join(broken), " ".join(load)] + body[at + 1:]
    vcm = nets["VCM"]
    header = f".subckt {cell}_open {' '.join(ports)} LGIN {vcm} IBL"
    return "\n".join([header, *new_body, f".ends {cell}_open"]) + "\n"


# DRIVE

def schedule(f0_hz, ratios=RATIOS):
    """(ratio, settle clocks, fit clocks) for each point, in the order run."""
    rows = []
    for index, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not (math.isfinite(ratio) and ratio > 0):
            raise BadArgument("ratios", f"each w/w0 must be a positive number, not {ratio!r}")
        per_period = 1 / (ratio * f0_hz * T)
        settle = FIRST_SETTLE if index == 0 else SETTLE
        rows.append((float(ratio), int(math.ceil(settle * per_period)), int(math.ceil(FIT * per_period))))
    return rows


def drive(f0_hz, rows, amplitude=AMPLITUDE):
    """The held sine about VCM: one value a clock, stepping STEP_AT into the clock, its phase continuous from
    one frequency to the next. Returns the PWL points and the values held in each clock."""
    values, phase = [], 0.0
    for ratio, settle, fit in rows:
        step = 2 * math.pi * ratio * f0_hz * T
        for _ in range(settle + fit):
            values.append(amplitude * math.cos(phase))
            phase += step
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        points += [(k * T + STEP_AT, values[k - 1]), (k * T + STEP_AT + RAMP, values[k])]
    return points, np.array(values)


def deck(header, netlist, vdd, f0_hz, rows, cell="wien_core", code=trim.MID):
    vcm = float(vdd) / 2
    open_text = open_loop(Path(netlist).read_text(), cell)
    points, _ = drive(f0_hz, rows)
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
    lines = [f"loopgain: the loop of {cell} broken at stage A's input, driven with a held sine",
             f".include {header}", f".include {netlist}", *open_text.splitlines(),
             *bench.sources(vdd, code), "iload ibl 0 0.25u",
             bench.instance(f"{cell}_open", more=("lgin", "vcm", "ibl")),
             f"vsig sig 0 pwl({pwl})", "elg lgin vcm sig 0 1"]
    state = {"xdut.o1": 0.0, "xdut.o2": AMPLITUDE, "xdut.oa": -3 * AMPLITUDE, "xdut.oal": -3 * AMPLITUDE,
             "vout": 3 * AMPLITUDE}
    lines.append(".ic " + " ".join(f"v({net})={vcm + value:.6g}" for net, value in state.items()))
    lines.append(".save v(vout) v(lgin) v(vcm) v(xdut.o2)")
    return lines


# READING

def phasor(values, omega):
    """Complex amplitude of a sequence at a known angle a clock: v[k] = Re(P exp(j omega k)) + c."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise BadArgument("values", "a phasor needs at least 8 finite reads")
    k = np.arange(values.size)
    design = np.column_stack([np.cos(omega * k), np.sin(omega * k), np.ones(values.size)])
    (a, b, _), *_ = np.linalg.lstsq(design, values, rcond=None)
    return complex(a, -b)


def gain(o2, drive_values, omega):
    """|O2/VIN| and its phase in degrees; the phase reads 180 where the magnitude is under LEAST_MAGNITUDE."""
    source = phasor(drive_values, omega)
    if abs(source) < 1e-6:
        raise BadArgument("drive", "the drive read at the break has no swing")
    ratio = phasor(o2, omega) / source
    magnitude = abs(ratio)
    if magnitude < LEAST_MAGNITUDE:
        return magnitude, 180.0
    return magnitude, math.degrees(math.atan2(ratio.imag, ratio.real))


def run(simulator, f0_hz, rows):
    started = clock_time.process_time()
    total = sum(settle + fit for _, settle, fit in rows)
    simulator.run_until(total * T, f"tran 1u {total * T + 2 * T:.9g} 0 1u")
    time = simulator.vector("time")
    at = osc.READS["phase2"]
    o2 = measure.held(time, simulator.vector("xdut.o2"), T, at)
    source = measure.held(time, simulator.vector("lgin"), T, at)
    if o2.size < total or source.size < total:
        raise BadArgument("time", f"the record holds {min(o2.size, source.size)} clocks of the {total} asked")
    points, notes, first = [], [], 0
    for ratio, settle, fit in rows:
        window = slice(first + settle, first + settle + fit)
        omega = 2 * math.pi * ratio * f0_hz * T
        magnitude, phase = gain(o2[window], source[window], omega)
        if magnitude < LEAST_MAGNITUDE:
            notes.append(f"w/w0 = {ratio:g}: |O2/VIN| = {magnitude:.3g}, so no phase is read")
        points.append(Point(ratio, fit, magnitude, phase, 1000 * abs(phasor(o2[window], omega))))
        first += settle + fit
    return Result(f0_hz, points, 1000 * total * T, clock_time.process_time() - started, notes)


def main(environment, out, cell="wien_core"):
    """The command bench as signoff runs it: reads its SIGNOFF_ variables and prints 'name = number' lines."""
    bench.require(environment)
    f0 = trim.law(trim.MID, bench.cap_corner(environment["SIGNOFF_CAP"]))
    rows = schedule(f0)
    simulator = bench.start(environment, deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                              environment["SIGNOFF_VDD"], f0, rows, cell))
    result = run(simulator, f0, rows)
    bench.report(result, out)
    return result
