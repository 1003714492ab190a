import os
import re
from pathlib import Path

from . import trim
from .errors import BadArgument
from .ngspice import Ngspice

T = trim.PERIOD
BITS = 4
PHASES = ("p1", "p1b", "p1e", "p1eb", "p2", "p2b", "p2e", "p2eb")
CAP_CORNER = {"typ": "nom", "high": "high", "low": "low"}
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CAP")


# DECK

def sources(vdd, code=trim.MID, bits=BITS):
    """The block's surroundings: supplies, the 100 kHz clock, 1 uA into IBIAS and the trim code."""
    vdd = float(vdd)
    lines = ["* one resistance of 1e15 ohm from each node to ground lets the DC solution see nodes that only capacitors hold",
             "* xmu 0.3 damps the trapezoidal rule's ringing, which put +-0.3 mV on the held VOUT and 0.4 % on f0",
             ".option rshunt=1e15 xmu=0.3",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"vclk clk 0 pulse(0 {vdd:g} 0 100p 100p {T / 2 - 100e-12:.6g} {T:g})",
             "ibias vdd ibias 1u"]
    for k in range(bits):
        lines.append(f"vtrim{k} trim{k} 0 {vdd if (code >> k) & 1 else 0:g}")
    return lines


def instance(cell, bits=BITS, more=()):
    """xdut: the cell on the bench's nets, its pins in the block's order, then any more."""
    trims = [f"trim{k}" for k in range(bits)]
    return " ".join(["xdut", "vdd", "vss", "clk", "ibias", *trims, "vout", *more, cell])


def inner(netlist, cell):
    """Path from the bench to the core's nets: 'xdut.xcore.' where cell holds a core, 'xdut.' where it is one."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BadArgument("netlist", f"{netlist} has no .subckt {cell}")
    cores = [line.split()[0] for line in match[0].splitlines()[1:]
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower().endswith("_core")]
    if len(cores) > 1:
        raise BadArgument("netlist", f"{cell} holds {len(cores)} cores ({', '.join(cores)}), expected one at most")
    return "xdut." + (cores[0].lower() + "." if cores else "")


def cap_corner(cap):
    if cap not in CAP_CORNER:
        raise BadArgument("cap", f"{cap!r} is not a capacitor corner ({', '.join(CAP_CORNER)})")
    return CAP_CORNER[cap]


# SIGNOFF'S COMMAND BENCH

def require(environment):
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise BadArgument("environment", f"{', '.join(missing)} not set; signoff sets them for a command bench")


def start(environment, lines):
    """libngspice in the run folder with the deck loaded."""
    require(environment)
    if environment.get("SIGNOFF_DIR"):
        os.chdir(environment["SIGNOFF_DIR"])        # ngspice writes its model checks into the working folder
    simulator = Ngspice()
    simulator.command("set num_threads=1")
    simulator.load(lines)
    return simulator


def report(result, out):
    """A bench's notes, then its figures as 'name = number'."""
    for note in result.notes:
        out.write(f"note: {note}\n")
    for name, value in result.figures():
        out.write(f"{name} = {value:.9g}\n")


# MODELS

COMBINED = "sky130A/libs.tech/combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES = {"typical": "nom", "high": "high", "low": "low"}     # rescap file -> parameter file


def header(process, res, temp, vdd):
    """The models at one corner, as signoff writes them into each run's header.spice."""
    if not os.environ.get("PDK_ROOT"):
        raise BadArgument("PDK_ROOT", "is not set, so the kit's models cannot be read")
    root = Path(os.environ["PDK_ROOT"]) / COMBINED
    if process not in PROCESSES or res not in RES:
        raise BadArgument("corner", f"{process}, res {res}: the process is one of {', '.join(PROCESSES)} "
                                    f"and res one of {', '.join(RES)}")
    lines = [f"* {process} {temp:g} C, res and cap {res}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{RES[res]}.spice",
             f".include {root}/continuous/parameters_cap_{RES[res]}.spice"]
    lines += [f".include {root}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{res}__cap_{res}.spice",
              f".include {root}/rescap/res_{res}__cap_{res}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise BadArgument("kit", f"{line.split()[1]} is missing")
    return lines
