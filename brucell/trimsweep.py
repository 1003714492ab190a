import math
import time as clock_time
from dataclasses import dataclass, field

from . import bench, measure, osc, trim
from .errors import BadArgument

CODES = (8, 0, 1, 2, 4, 15)      # mid code, then each bit alone against code 0, then the top
BITS = 4


@dataclass
class Sweep:
    f0_hz: dict                    # code: f0, 0 where the loop was dead
    corner: str = "nom"
    windows: list = field(default_factory=list)
    simulated_ms: float = 0.0
    cpu_s: float = 0.0
    notes: list = field(default_factory=list)

    def figures(self):
        lines = [(f"f0_code{code}_hz", self.f0_hz[code]) for code in CODES]
        for bit in range(BITS):
            lines += [(f"step_bit{bit}_pct", step_pct(self.f0_hz, bit)), (f"law_step_bit{bit}_pct", law_step_pct(bit, self.corner)),
                      (f"bit{bit}_err_pct", bit_error_pct(self.f0_hz, bit, self.corner))]
        lines.append(("bits_err_pct", worst_bit_error_pct(self.f0_hz, self.corner)))
        lines += [("range_high_pct", measure.f0_error_pct(self.f0_hz[0], trim.F_TARGET)),
                  ("range_low_pct", measure.f0_error_pct(self.f0_hz[15], trim.F_TARGET)),
                  ("hold_step_mv", 1000 * max(osc.hold_step(w.reads) for w in self.windows))]
        first, last = self.windows[0].sine, self.windows[-1].sine
        first_mv = 1000 * first.amplitude_v if first else 0.0
        last_mv = 1000 * last.amplitude_v if last else 0.0
        lines += [("amplitude_first_mv", first_mv), ("amplitude_last_mv", last_mv),
                  ("simulated_ms", self.simulated_ms), ("cpu_s", self.cpu_s)]
        return lines


# STEPS

def _f0(f0_hz, code):
    if code not in f0_hz:
        raise BadArgument("f0_hz", f"no f0 at code {code}; the sweep measures codes {', '.join(map(str, CODES))}")
    value = f0_hz[code]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise BadArgument("f0_hz", f"f0 at code {code} must be a frequency in Hz, not {value!r}")
    return float(value)


def _bit(bit):
    if isinstance(bit, bool) or not isinstance(bit, int) or not 0 <= bit < BITS:
        raise BadArgument("bit", f"must be a whole number from 0 to {BITS - 1}, not {bit!r}")
    return bit


def step_pct(f0_hz, bit):
    """f0 with the bit alone set against code 0, in percent; -100 where either code was dead."""
    base, alone = _f0(f0_hz, 0), _f0(f0_hz, 1 << _bit(bit))
    if base == 0 or alone == 0:
        return -100.0
    return 100 * (alone / base - 1)


def law_step_pct(bit, corner="nom"):
    return 100 * (trim.law(1 << _bit(bit), corner) / trim.law(0, corner) - 1)


def bit_error_pct(f0_hz, bit, corner="nom"):
    """The bit's step against the law's, in percent of the law's step; -100 where the loop was dead."""
    base, alone = _f0(f0_hz, 0), _f0(f0_hz, 1 << _bit(bit))
    if base == 0 or alone == 0:
        return -100.0
    return 100 * (step_pct(f0_hz, bit) / law_step_pct(bit, corner) - 1)


def worst_bit_error_pct(f0_hz, corner="nom"):
    """The bit error farthest from 0, with its sign; on a tie of magnitude the lower bit's."""
    errors = [bit_error_pct(f0_hz, bit, corner) for bit in range(BITS)]
    return max(errors, key=lambda error: (abs(error), -errors.index(error)))


# RUN

def run(simulator, vdd, cap="typ", nets="xdut."):
    """f0 at each code of CODES on one continuous run started on the orbit at mid code."""
    started = clock_time.process_time()
    windows = osc.Bench(simulator, vdd, cap, nets)
    found = {code: windows.measure(code) for code in CODES}
    return Sweep(found, windows.corner, windows.windows, 1000 * windows.now, clock_time.process_time() - started,
                 windows.notes)


def main(environment, out, cell="wien_core"):
    """The command bench as signoff runs it: reads its SIGNOFF_ variables and prints 'name = number' lines."""
    bench.require(environment)
    netlist = environment["SIGNOFF_NETLIST"]
    simulator = bench.start(environment, osc.deck(environment["SIGNOFF_HEADER"], netlist, environment["SIGNOFF_VDD"],
                                                  cell=cell, title="trimsweep"))
    sweep = run(simulator, environment["SIGNOFF_VDD"], environment["SIGNOFF_CAP"], bench.inner(netlist, cell))
    bench.report(sweep, out)
    return sweep
