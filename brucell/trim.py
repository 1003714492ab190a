import math
import numbers
from dataclasses import dataclass

from .errors import BadArgument
from .sizing import mim

PERIOD = 10e-6          # clock T, s
W0T = 0.1
F_TARGET = W0T / (2 * math.pi * PERIOD)
CODES = range(16)
MID = 8
MEASUREMENTS = 4        # codes a search may measure


@dataclass(frozen=True)
class Trim:
    """Outcome of a trim search. A dead oscillator reads f0_hz = 0 and trim_err_pct = -100."""
    code: int
    f0_hz: float
    trim_err_pct: float
    measured: tuple     # (code, f0_hz) in the order measured
    fault: str = ""     # why the search stopped on a dead code


# LAW

def _code(name, code):
    whole = not isinstance(code, bool) and isinstance(code, numbers.Real) and math.isfinite(code) and code == int(code)
    if not whole or int(code) not in CODES:
        raise BadArgument(name, f"trim code must be a whole number from 0 to 15, not {code!r}")
    return int(code)


def _positive(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
        raise BadArgument(name, f"must be a positive number of {unit}, not {value!r}")
    return float(value)


def _capacitors(corner):
    if corner not in mim.CORNERS:
        raise BadArgument("corner", f"MIM corner {corner!r}: expected one of {', '.join(mim.CORNERS)}")
    unit = mim.capacitance(mim.UNIT_SIDE, corner=corner)
    trim_unit = mim.capacitance(mim.TRIM_SIDE, corner=corner)
    return unit, trim_unit, 10 * unit


def _c2(code, unit, trim_unit):
    return 8 * unit + 2 * trim_unit + code * trim_unit


def law(code, corner="nom", offset=0.0):
    """f0 in Hz of the LDI pair at a trim code, times (1 + offset) for the block's own error."""
    code = _code("code", code)
    if isinstance(offset, bool) or not isinstance(offset, numbers.Real) or not (math.isfinite(offset) and offset > -1):
        raise BadArgument("offset", f"relative f0 error must be a number above -1, not {offset!r}")
    unit, trim_unit, c1 = _capacitors(corner)
    x = math.sqrt(unit / c1 * unit / _c2(code, unit, trim_unit))
    return 2 * math.asin(x / 2) / (2 * math.pi * PERIOD) * (1 + offset)


def predict(f0_measured_hz, code_measured, target_hz=F_TARGET, corner="nom"):
    """Code that puts f0 on target_hz, from one measurement, rounded half up and clamped to 0..15."""
    f0_measured_hz = _positive("f0_measured_hz", f0_measured_hz, "Hz")
    code_measured = _code("code_measured", code_measured)
    target_hz = _positive("target_hz", target_hz, "Hz")
    unit, trim_unit, c1 = _capacitors(corner)

    # law f0 that the block's offset turns into the target
    needed = target_hz * law(code_measured, corner) / f0_measured_hz
    half_angle = math.pi * PERIOD * needed
    if half_angle >= math.pi / 2:
        return CODES[0]

    # solve x = 2 sin(w0T/2) for C2
    x = 2 * math.sin(half_angle)
    c2 = unit * unit / (c1 * x * x)
    exact = (c2 - _c2(0, unit, trim_unit)) / trim_unit
    return min(max(math.floor(exact + 0.5), CODES[0]), CODES[-1])


# SEARCH

def _measure(measure, code):
    """f0 at a code, with 0.0 and a reason when the oscillator is dead or the measure raised."""
    try:
        f0 = measure(code)
    except Exception as error:
        return 0.0, f"measure({code}) raised {type(error).__name__}: {error}"
    if isinstance(f0, bool) or not isinstance(f0, numbers.Real) or not math.isfinite(f0) or f0 < 0:
        raise ValueError(f"trim search: measure({code}) returned {f0!r}, expected f0 in Hz, finite and not negative")
    if f0 == 0:
        return 0.0, f"no oscillation at code {code}"
    return float(f0), ""


def _half_step(code, error, corner):
    """Next code on the side that corrects the error, and half the law's relative f0 step to it."""
    neighbour = code + 1 if error > 0 else code - 1
    if neighbour not in CODES:
        return None, 0.0
    return neighbour, abs(law(neighbour, corner) / law(code, corner) - 1) / 2


def search(measure, target_hz=F_TARGET, corner="nom"):
    """Trim search of a bench: mid code, the predicted code, then a neighbour only where needed.

    The search stops at the predicted code (at mid code, with no second window, when that is the
    prediction) if its error is within half the law's step at the capacitor corner toward the
    code that corrects it. Otherwise that neighbour is measured, and the walk goes on while the
    newest code is the nearest and still outside half a step, up to MEASUREMENTS codes. The search
    stops on the first dead code and returns it, so a block that dies at any code it visits fails.
    Of the codes measured, the one nearest to the target is kept, and on an exact tie the lower
    code wins, whatever the order of measurement.
    """
    if not callable(measure):
        raise BadArgument("measure", f"must be a function of the trim code returning f0 in Hz, not {measure!r}")
    target_hz = _positive("target_hz", target_hz, "Hz")
    _capacitors(corner)
    measured = {}

    def visit(code):
        f0, fault = _measure(measure, code)
        measured[code] = f0
        if fault:
            return Trim(code, 0.0, -100.0, tuple(measured.items()), fault)
        return None

    def nearest():
        return min(sorted(measured), key=lambda code: abs(measured[code] - target_hz))

    # mid code, then the prediction
    dead = visit(MID)
    if dead:
        return dead
    candidate = predict(measured[MID], MID, target_hz, corner)
    if candidate not in measured:
        dead = visit(candidate)
        if dead:
            return dead

    # neighbours while the newest is the nearest and still outside half a step
    while len(measured) < MEASUREMENTS:
        error = measured[candidate] / target_hz - 1
        neighbour, half_step = _half_step(candidate, error, corner)
        if neighbour is None or abs(error) <= half_step or neighbour in measured:
            break
        dead = visit(neighbour)
        if dead:
            return dead
        if nearest() != neighbour:
            break
        candidate = neighbour

    code = nearest()
    return Trim(code, measured[code], 100 * (measured[code] / target_hz - 1), tuple(measured.items()))
