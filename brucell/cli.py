import argparse
import sys

from . import amplifiers, blocks, capacitors, cells, prims
from .blocks import wien as wien_block
from .errors import BadArgument
from .guard import guard

ROW = "the row, dummies included, at most 1 mm long"

FILES = f"""\
files written (OUT is the -o folder, {cells.DEFAULT_OUT} by default, and CELL is --name):
  OUT/CELL.gds              layout
  OUT/CELL.nets.json        net record: each segment, diffusion, pin and dummy with its net
  OUT/../spice/CELL.spice   subcircuit"""

PAIR_PORTS = """\
ports:
  DA DB   drains of devices A and B
  GA GB   gates of devices A and B
  S       common source
  B       body
"""

OTA_ROLES = """\
roles and their defaults (--set ROLE.KEY=VALUE replaces one):
""" + "\n".join(f"  {role:<6}  " + ", ".join(f"{k}={v}" for k, v in keys.items()) for role, keys in amplifiers.ROLES.items()) + """
  pair, load, top: the primitive pair; pbias (2 parts: the IBIAS diode and the feed of VBN),
  nbias (3 parts: VBN's diode, the tail and the sink of VCP): the primitive mirror;
  casp, casn: the cascodes; vcp, vcn: the cascode-bias diodes; feed: the feed of VCN

ports: INP INN OUT VDD VSS IBIAS

file written: OUT/../spice/CELL.spice   subcircuit (no layout yet)"""

MIRROR_PORTS = """\
ports:
  IN                input, diode-connected (its drain ties every gate)
  OUT1 OUT2 ...     outputs, one for each part of the ratio after the first
  S                 common source
  B                 body
"""


GUARD_PORTS = """\
ports: those of the cell inside, and the ring's net where it is new:
  ptap   the substrate net that the cell taps (B of an nfet pair or mirror), else VSS, a new port
  ntap   the cell's n-well net (B of a pfet pair or mirror), its well filling the ring, else VDD, a new
         port, on a well ring of its own
  The ring's net is labelled on its met1, and every port of the cell again in the top cell.
"""

GUARD_FILES = f"""\
files read (OUT is the -o folder, {cells.DEFAULT_OUT} by default, and CELL is --around):
  OUT/CELL.gds  OUT/CELL.nets.json  OUT/../spice/CELL.spice
files written (NAME is --name):
  OUT/NAME.gds              layout: the ring, and CELL placed once
  OUT/NAME.nets.json        net record: the ring's segments and boxes, the pins and the instance
  OUT/../spice/NAME.spice   the subcircuit of CELL, then NAME's, which instances it"""


CAPARRAY_PORTS = """\
ports:
  NAME_top NAME_bot   top plate (capm, met4) and bottom plate (met3) of each group NAME
  VSS                 both plates of every dummy, and the grounded sheet, lines and tracks
placement: every pair of slots mirrored through the centre holds one group, so each group of even
  count is centred exactly; the first group of odd count takes the centre, and any other odd group
  puts one unit in the free slot nearest it (its offset is printed)
"""


BLOCK_PORTS = """\
cells: fsel (both integrators, their switches and the trim bank), wien_core (fsel, the gain stage, the
  loop input branch, the clock, the bias and VCM) and wien (wien_core; the amplitude loop comes later);
  for another --name, NAME_fsel, NAME_core and NAME
ports of wien and wien_core:
  VDD VSS          supplies, 1.8 V
  CLK              the 100 kHz clock; phase 1 while it is high
  IBIAS            1 uA into the block from the platform's reference
  TRIM0 .. TRIMk   the trim code, TRIM0 its least bit (code 8 of 4 bits is mid)
  VOUT             the output, held through both phases

files written: OUT/../spice/CELL.spice for each cell, each with the subcircuits and kit cells it uses;
  no layout yet"""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.stderr.write(f"bru: error: {message}\n")
        sys.exit(2)


class Help(argparse.ArgumentDefaultsHelpFormatter, argparse.RawDescriptionHelpFormatter):
    """Defaults after each option, and the epilog's tables as written."""


def parser():
    top = Parser(prog="bru", description="SKY130 layout primitives on klayout.db. Each command is the brucell "
                                         "call of the same name: bru pair is brucell.pair.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    pair = commands.add_parser("pair", help="a differential pair in one row: GDS, SPICE and net record",
                               formatter_class=Help, epilog=PAIR_PORTS + "\n" + FILES)
    pair.add_argument("--dev", default="nfet_01v8", help="device: nfet_01v8 or pfet_01v8")
    pair.add_argument("--w", default="4", help="width of each finger, um")
    pair.add_argument("--l", default="1", help="gate length, um")
    pair.add_argument("--fingers", default="4", help=f"fingers of each device; {ROW}")
    pair.add_argument("--pattern", default="ABBA",
                      help="letters A and B: tiled over units of two fingers that share a drain (ABBA over 4 "
                           "fingers a device is AA BB BB AA), or the whole row with one letter a finger "
                           "(2 x fingers letters, e.g. ABBABAAB)")
    pair.add_argument("--dummies", default="1", help=f"dummy fingers at each end; {ROW}")
    pair.add_argument("--name", default="pair", help="cell and file name: a letter, then letters, digits and underscores")
    pair.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                      help="output folder of GDS and net record; SPICE goes to its sibling spice/")

    mirror = commands.add_parser("mirror", help="a ratioed current mirror in one row, common centroid",
                                 formatter_class=Help, epilog=MIRROR_PORTS + "\n" + FILES)
    mirror.add_argument("--dev", default="pfet_01v8", help="device: nfet_01v8 or pfet_01v8")
    mirror.add_argument("--ratio", default="1:2:2", help="units of the input and of each output, as 1:2:2")
    mirror.add_argument("--pattern", default="common-centroid",
                        help="common-centroid, or the row in units, one letter a unit (A the input): BBBBACBBBB")
    mirror.add_argument("--w", default="2", help="width of each finger, um")
    mirror.add_argument("--l", default="2", help="gate length, um")
    mirror.add_argument("--fingers", default="2", help=f"fingers of each unit, so that every device has an even count; {ROW}")
    mirror.add_argument("--dummies", default=str(prims.MIRROR_DUMMIES), help=f"dummy fingers at each end; {ROW}")
    mirror.add_argument("--name", default="mirror", help="cell and file name: a letter, then letters, digits and underscores")
    mirror.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                        help="output folder of GDS and net record; SPICE goes to its sibling spice/")

    ring = commands.add_parser("guard", help="a closed ptap or ntap guard ring around a cell that bru built",
                               formatter_class=Help, epilog=GUARD_PORTS + "\n" + GUARD_FILES)
    ring.add_argument("--around", required=True, default=argparse.SUPPRESS, metavar="CELL",
                      help="the cell inside, which bru built into the -o folder")
    ring.add_argument("--kind", default="ptap", help="ptap (tap in psdm) or ntap (tap in nsdm over an n-well)")
    ring.add_argument("--name", default=argparse.SUPPRESS,
                      help="cell and file name (default: CELL_KIND, as pair_ptap): a letter, then letters, digits "
                           "and underscores")
    ring.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                      help="folder of the cell inside and of the ring cell's GDS and net record; SPICE goes to its "
                           "sibling spice/")

    array = commands.add_parser("caparray", help="MIM units in two-dimensional common centroid with a dummy ring",
                                formatter_class=Help, epilog=CAPARRAY_PORTS + "\n" + FILES)
    array.add_argument("--unit", default="cap_mim_m3_1", help="capacitor unit: cap_mim_m3_1")
    array.add_argument("--groups", default="int=10,sw=1,trim=1,2,4,8",
                       help="NAME=COUNT joined by commas; a list of counts is a bank (trim=1,2,4,8 gives trim0 to "
                            f"trim3); at most {capacitors.UNITS_MOST} units")
    array.add_argument("--pattern", default="cc", help="cc: two-dimensional common centroid")
    array.add_argument("--dummies", default="ring", help="ring (a full ring of dummy units) or none")
    array.add_argument("--size", default=f"{capacitors.SIDE:g}",
                       help=f"side of the square unit in um, from {capacitors.SIDE_LEAST:g} to {capacitors.SIDE_MOST:g}, "
                            "or a capacitance such as 41.3fF that the kit's model turns into the nearest side")
    array.add_argument("--name", default="caparray", help="cell and file name: a letter, then letters, digits and underscores")
    array.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                       help="output folder of GDS and net record; SPICE goes to its sibling spice/")

    block = commands.add_parser("block", help="a block's schematic: the oscillator core wien (its layout comes later)",
                                description="The block's schematic, every part a subcircuit that the layout will "
                                            "mirror. The layout comes later.",
                                formatter_class=Help, epilog=BLOCK_PORTS)
    block.add_argument("block", metavar="BLOCK", help="the block: wien")
    block.add_argument("--ratio", default="10", help=f"integrating to sampling capacitance of the first integrator, "
                                                     f"so w0T = 1/RATIO; a whole number from {wien_block.RATIO_LEAST} to "
                                                     f"{wien_block.RATIO_MOST}")
    block.add_argument("--n", default="3", help=f"units of stage A's capacitive input, 1 to {wien_block.N_MOST}")
    block.add_argument("--trim", default="4", help=f"bits of the trim bank, 1 to {wien_block.TRIM_MOST}")
    block.add_argument("--name", default=argparse.SUPPRESS, help="cell and file name (default: the block's)")
    block.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                       help="output folder of the layout to come; SPICE goes to its sibling spice/")

    amplifier = commands.add_parser("ota", help="the folded-cascode OTA: SPICE of the pair, load, bias mirrors and cascodes",
                                    formatter_class=Help, epilog=OTA_ROLES)
    amplifier.add_argument("--set", dest="sizes", action="append", default=[], metavar="ROLE.KEY=VALUE",
                           help="replace one size or keyword of a role, as pair.w=4 or nbias.ratio=1:8:1")
    amplifier.add_argument("--name", default="ota", help="cell and file name: a letter, then letters, digits and underscores")
    amplifier.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                           help="output folder of the layout to come; SPICE goes to its sibling spice/")
    return top


def sizes(settings):
    """['pair.w=4', ...] -> {'pair': {'w': '4'}}; a setting given twice is refused."""
    chosen = {}
    for setting in settings:
        target, equals, value = setting.partition("=")
        role, dot, key = target.partition(".")
        if not equals or not dot or not role or not key:
            raise BadArgument("sizes", f"{setting!r} is not ROLE.KEY=VALUE")
        if key in chosen.setdefault(role, {}):
            raise BadArgument("sizes", f"{target} is set twice")
        chosen[role][key] = value
    return chosen


def main(argv=None):
    arguments = vars(parser().parse_args(argv))
    command = arguments.pop("command")
    try:
        if command == "ota":
            spice = amplifiers.ota(sizes(arguments.pop("sizes")), **arguments)
            print(f"bru ota: wrote {spice}")
            return 0
        out = arguments.pop("out")
        if command == "block":
            which = arguments.pop("block")
            cells.outputs(out, arguments.get("name", which))
            written = blocks.block(which, **arguments).write(out)
            print(f"bru block: wrote {', '.join(map(str, written))}")
            return 0
        if command == "caparray":
            cells.outputs(out, arguments["name"])
            drawn = capacitors.caparray(**arguments)
            files = drawn.write(out)
            print("\n".join(f"bru caparray: {line}" for line in drawn.report))
        elif command == "guard":
            files = guard(cells.read(out, arguments.pop("around"), "around"), **arguments).write(out)
        else:
            cells.outputs(out, arguments["name"])
            files = getattr(prims, command)(**arguments).write(out)
    except BadArgument as problem:
        if problem.argument == "cell":
            problem = BadArgument("around", problem.problem)        # guard's keyword for the cell inside
        sys.stderr.write(f"bru {command}: error: {problem}\n")
        return 2
    print(f"bru {command}: wrote {files.gds}, {files.spice} and {files.nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
