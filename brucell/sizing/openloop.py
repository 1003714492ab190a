import argparse
import cmath
import math
import numbers

import numpy as np

from .. import trim
from ..errors import BadArgument
from . import gain, loop, mim, study

RATIOS = (0.96, 0.98, 1.0, 1.02, 1.04)
SELECTOR = 1             # O2 in the state


# ARGUMENTS

def _ratios(ratios, w0):
    if isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__iter__"):
        raise BadArgument("ratios", f"must be a sequence of w/w0 values, not {ratios!r}")
    values = list(ratios)
    if not values:
        raise BadArgument("ratios", "no w/w0 value given")
    checked = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
            raise BadArgument("ratios", f"each w/w0 must be a positive number, not {value!r}")
        # a held sine at or above half the clock aliases onto a lower one
        if value * w0 * loop.T >= math.pi:
            raise BadArgument("ratios", f"w/w0 = {value!r} puts w at or above half the clock")
        checked.append(float(value))
    return checked


def _figure(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value) or not value > 0:
        raise BadArgument(name, f"must be a positive number of {unit} or math.inf, not {value!r}")
    return float(value)


# PER-CLOCK MAP

def _clock_map(code, corner, n, gain_db, unity_hz):
    """x[n] = A x[n-1] + b VIN[n] with x = (O1, O2, gain stage state).

    The selector is loop.run's charge balance at zero offset. Its integrators settle fully in each
    phase, and unity_hz acts on the gain stage only, as in gain.clock_map."""
    n = _figure("n", n, "U")
    gain_db = _figure("gain_db", gain_db, "dB")
    unity_hz = _figure("unity_hz", unity_hz, "Hz")
    design = loop.Design()
    unit = mim.capacitance(mim.UNIT_SIDE, corner=corner)
    trim_unit = mim.capacitance(mim.TRIM_SIDE, corner=corner)
    g = 0.0 if math.isinf(gain_db) else 10 ** (-gain_db / 20)
    parasitic = design.parasitic

    # gain stage, VIN to VOUT
    stage_map, stage_drive, out = gain.clock_map(gain.stages(n, design), gain_db=gain_db, unity_hz=unity_hz)
    size = 2 + len(stage_map)
    vout = np.zeros(size)
    vout[2 + out[-1]] = 1.0
    matrix = np.zeros((size, size))
    drive = np.zeros(size)
    matrix[2:, 2:] = stage_map
    drive[2:] = stage_drive

    # second integrator in phase 1, from O1 and VOUT held at the end of the last phase 2
    second = design.second_main * unit + (design.second_fixed_trim + code) * trim_unit
    second_in = design.second_in * unit
    loop_in = design.loop_in * unit
    damping = design.damping * unit
    total = second + parasitic + second_in + loop_in + damping
    scale = total * g + second + damping
    matrix[1, 1] = (second * (1 + g) + parasitic * g) / scale
    matrix[1, 0] = second_in / scale
    matrix[1] += loop_in / scale * vout

    # first integrator in phase 2, from the new O2
    first = design.first_int * unit
    first_in = design.first_in * unit
    total = first + first_in + parasitic
    scale = total * g + first
    matrix[0] = -first_in / scale * matrix[SELECTOR]
    matrix[0, 0] += (first * (1 + g) + parasitic * g) / scale
    return matrix, drive


def loop_gain(ratios=RATIOS, code=8, corner="nom", n=3.0, gain_db=math.inf, unity_hz=math.inf):
    """(w/w0, |O2/VIN|, phase in degrees) for each ratio, w0 from the trim law at the code.

    VIN is stage A's input, held a clock and stepping at the start of phase 1, and O2 is read at
    the end of phase 2 of the same clock. The closed loop oscillates where this is exactly 1."""
    f0 = trim.law(code, corner)
    w0 = 2 * math.pi * f0
    ratios = _ratios(ratios, w0)
    matrix, drive = _clock_map(int(code), corner, n, gain_db, unity_hz)
    rows = []
    for ratio in ratios:
        z = cmath.exp(1j * ratio * w0 * loop.T)
        state = np.linalg.solve(np.eye(len(matrix)) - matrix / z, drive)
        value = complex(state[SELECTOR])
        rows.append((ratio, abs(value), math.degrees(cmath.phase(value))))
    return rows


# REPORT

def _table(title, rows):
    lines = [title, f"{'w/w0':>6}  {'|LG|':>10}  {'phase_deg':>11}"]
    lines += [f"{ratio:6.2f}  {magnitude:10.7f}  {phase:+11.7f}" for ratio, magnitude, phase in rows]
    return "\n".join(lines)


def report(code=8, corner="nom"):
    f0 = trim.law(code, corner)
    cases = [
        ("ideal OTAs", math.inf, math.inf),
        (f"{study.GAIN_DB:g} dB, {study.OTA_UNITY_HZ / 1e6:g} MHz (the study's least OTA gain and unity-gain "
         "frequency)", study.GAIN_DB, study.OTA_UNITY_HZ),
        (f"{study.OTA_GAIN_DB['tt']:g} dB, {study.OTA_UNITY_HZ / 1e6:g} MHz (the simulated OTA's gain at tt, "
         "the least of its three gains, as in DR-1)", study.OTA_GAIN_DB["tt"], study.OTA_UNITY_HZ),
    ]
    parts = [f"Loop gain O2/VIN broken at stage A's input, N = 3, trim code {code}, MIM corner {corner}, "
             f"f0 = {f0:.4f} Hz from the trim law. The integrators settle fully in each phase, and the "
             "unity-gain frequency acts on stages A and B only."]
    for label, gain_db, unity_hz in cases:
        parts.append(_table(label, loop_gain(RATIOS, code, corner, 3.0, gain_db, unity_hz)))
    return "\n\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brucell.sizing.openloop")
    parser.add_argument("--code", type=int, default=8, help="trim code, 0 to 15")
    parser.add_argument("--corner", default="nom", help=f"MIM corner: {', '.join(mim.CORNERS)}")
    args = parser.parse_args(argv)
    try:
        print(report(args.code, args.corner))
    except BadArgument as error:
        parser.error(str(error))


if __name__ == "__main__":
    main()
