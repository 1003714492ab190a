import argparse
import math
import re
import sys
import time as clock_time
import tomllib
from pathlib import Path

import numpy as np

from . import bench, measure, osc, trim
from .errors import BadArgument
from .ngspice import NgspiceError
from .sizing import mim

T = trim.PERIOD
ROWS = {"f0": "f0_untrimmed", "trim": "trim_lsb"}
CELLS = {"f0": "wien_core", "trim": "fsel"}
CONFIG = "signoff/wien.toml"
OUT = Path("build/checks")

# f0: one period of VOUT after the warm-up, by linear prediction
F0_WINDOW = 64                  # clocks fitted, about one period at w0
F0_BAND = (0.8, 1.25)           # shares of the target the fit may return

# trim: the integrating capacitance of the second integrator with the clock stopped, by AC
AC_HZ = 1e3                     # the trim switches' 30 kohm with 8 Ut put 6e-5 of error here
DC_PATH = "1g"                  # O2 to S2, for the operating point; its conductance drops out of the imaginary part
TRIM_CODES = (0, 1, 2, 4, 8)
BITS = 4


class CheckError(RuntimeError):
    pass


# LIMITS

def _rows(config, seen):
    config = Path(config)
    if config.resolve() in seen:
        raise CheckError(f"{config} includes itself")
    seen.add(config.resolve())
    try:
        table = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CheckError(f"{config}: {problem}") from None
    rows = list(table.get("spec", []))
    included = table.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += _rows(Path(path) if Path(path).is_absolute() else Path.cwd() / path, seen)
    return rows


def limits(config, row):
    """(least, most) of the row in a signoff configuration and the files it includes."""
    rows = [spec for spec in _rows(config, set()) if spec.get("name") == row]
    if len(rows) != 1:
        raise CheckError(f"{config} holds {len(rows)} rows named {row}, expected one")
    least, most = rows[0].get("min"), rows[0].get("max")
    for name, value in (("min", least), ("max", most)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{config}: row {row} has no numeric {name}")
    return float(least), float(most)


# JUDGEMENT

def _figure(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{name} = {value!r} is no figure")
    return float(value)


def judge_f0(f0_err_pct, least, most):
    """Lines naming an f0 error outside the row's limits; empty when it holds."""
    value = _figure("f0_err_pct", f0_err_pct)
    if least <= value <= most:
        return []
    return [f"f0 check: f0 at code {trim.MID} is {value:+.3f} % off target, outside {least:g} to {most:g}"]


def judge_bits(errors, least, most):
    """Lines naming each bit whose step lies off the trim law by more than the row allows."""
    missed = []
    for bit in range(BITS):
        if bit not in errors:
            raise CheckError(f"no step of bit {bit}")
        value = _figure(f"bit{bit}_err_pct", errors[bit])
        if not least <= value <= most:
            missed.append(f"trim check: bit {bit} steps {value:+.3f} % off the trim law, outside {least:g} to {most:g}")
    return missed


def bit_errors(capacitance):
    """Each bit's step of capacitance against 2^bit trim units of the kit's model, in % of the step."""
    for code in (0,) + tuple(1 << bit for bit in range(BITS)):
        if code not in capacitance:
            raise CheckError(f"no capacitance at code {code}")
        _figure(f"c_code{code}", capacitance[code])
    unit = mim.capacitance(mim.TRIM_SIDE)
    return {bit: 100 * ((capacitance[1 << bit] - capacitance[0]) / ((1 << bit) * unit) - 1) for bit in range(BITS)}


# F0 OF THE CORE

def f0_of(netlist, header, cell=CELLS["f0"]):
    """(f0 in Hz, note) of the cell at mid code over F0_WINDOW clocks after the warm-up; f0 is 0 where VOUT
    is dead or no sine, and the note says which."""
    simulator = bench.start({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8",
                             "SIGNOFF_CAP": "typ"}, osc.deck(header, netlist, 1.8, cell=cell, title="f0 check"))
    stop = (osc.WARMUP + F0_WINDOW) * T
    simulator.run_until(stop, f"tran 1u {stop + 2 * T:.9g} 0 1u")
    held = osc.reads(simulator.vector("time"), simulator.vector("vout"), osc.WARMUP * T, stop)["phase2"]
    low, high = (share * trim.F_TARGET for share in F0_BAND)
    try:
        return measure.short_f0(held, T, low, high).f0_hz, ""
    except BadArgument as problem:
        return 0.0, f"VOUT gives no f0: {problem.problem}"


# TRIM BANK OF THE SELECTOR

def _ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise CheckError(f"{netlist} has no .subckt {cell}")
    return [port.lower() for port in match[1].split()]


def trim_deck(header, netlist, cell=CELLS["trim"], vdd=1.8):
    """The selector with its clock stopped, every switched branch off, 1 A of AC into S2."""
    ports = _ports(netlist, cell)
    needed = {"o2", "s2", "vcm", "ib1", "ib2", "vdd", "vss", *bench.PHASES} | {f"trim{k}" for k in range(BITS)}
    missing = sorted(needed - set(ports))
    if missing:
        raise CheckError(f"{cell} has no port {', '.join(missing)}")
    lines = ["trim check: the selector's integrating capacitance at the trim codes, AC with the clock stopped",
             f".include {header}", f".include {netlist}", ".option rshunt=1e15",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"vcm vcm 0 {vdd / 2:g}", "ib1 ib1 0 0.25u", "ib2 ib2 0 0.25u"]
    lines += [f"v{phase} {phase} 0 {vdd if phase.endswith('b') else 0:g}" for phase in bench.PHASES]
    lines += [f"vtrim{k} trim{k} 0 0" for k in range(BITS)]
    lines += ["xdut " + " ".join(ports) + f" {cell}", f"rdc o2 s2 {DC_PATH}", "iac 0 s2 dc 0 ac 1"]
    return lines


def capacitances(netlist, header, cell=CELLS["trim"]):
    """{code: F} of the capacitance from S2 to O2 at each code of TRIM_CODES."""
    simulator = bench.start({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": "1.8",
                             "SIGNOFF_CAP": "typ"}, trim_deck(header, netlist, cell))
    found = {}
    for code in TRIM_CODES:
        for k in range(BITS):
            simulator.command(f"alter vtrim{k} dc={1.8 if (code >> k) & 1 else 0:g}")
        simulator.command(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        simulator.command(f"let cfb = imag(1/(v(s2)-v(o2)))/(2*pi*{AC_HZ:g})")
        found[code] = float(simulator.vector("cfb")[0])
    return found


# RUN

def run(which, config, netlist, out):
    """(exit status, lines): 0 when the figure holds the row, 1 when it misses."""
    least, most = limits(config, ROWS[which])
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing: run make first")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text("\n".join(bench.header("tt", "typical", 27, 1.8)) + "\n")
    started = clock_time.process_time()
    lines = []
    if which == "f0":
        f0, note = f0_of(str(netlist), str(header))
        error = measure.f0_error_pct(f0, trim.F_TARGET)
        lines += [f"note: {note}"] if note else []
        lines += [f"f0_hz = {f0:.9g}", f"f0_err_pct = {error:.9g}"]
        missed = judge_f0(error, least, most)
    else:
        found = capacitances(str(netlist), str(header))
        errors = bit_errors(found)
        lines += [f"c_code{code}_ff = {1e15 * value:.9g}" for code, value in found.items()]
        lines += [f"bit{bit}_err_pct = {value:.9g}" for bit, value in errors.items()]
        missed = judge_bits(errors, least, most)
    lines.append(f"cpu_s = {clock_time.process_time() - started:.3g}")
    return (1 if missed else 0), lines + missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brucell.checks",
                                     description="The own checks behind two rows, at tt on the schematic: f0 of the "
                                                 "core at mid code against f0_untrimmed, and each trim bit's step of "
                                                 "capacitance in the selector against trim_lsb. Exit 1 on a miss, 2 "
                                                 "when the check cannot run.")
    parser.add_argument("check", choices=sorted(ROWS))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlist", help="default build/spice/CELL.spice: wien_core for f0, fsel for trim")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    netlist = options.netlist or f"build/spice/{CELLS[options.check]}.spice"
    try:
        status, lines = run(options.check, options.config, netlist, Path(options.out) / options.check)
    except (CheckError, BadArgument, NgspiceError) as problem:
        print(f"{options.check} check: {problem}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
