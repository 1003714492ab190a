import argparse
import sys

from . import amplifiers, cells, prims
from .errors import BadArgument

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
  pair, load, top: the primitive pair; pbias, nbias (3 parts each): the primitive mirror;
  casp, casn: the cascodes; vcp, vcn: the cascode-bias diodes

ports: INP INN OUT VDD VSS IBIAS

file written: OUT/../spice/CELL.spice   subcircuit (no layout yet)"""

MIRROR_PORTS = """\
ports:
  IN                input, diode-connected (its drain ties every gate)
  OUT1 OUT2 ...     outputs, one for each part of the ratio after the first
  S                 common source
  B                 body
"""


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
    mirror.add_argument("--pattern", default="common-centroid", help="common-centroid")
    mirror.add_argument("--w", default="2", help="width of each finger, um")
    mirror.add_argument("--l", default="2", help="gate length, um")
    mirror.add_argument("--fingers", default="2", help=f"fingers of each unit, so that every device has an even count; {ROW}")
    mirror.add_argument("--dummies", default=str(prims.MIRROR_DUMMIES), help=f"dummy fingers at each end; {ROW}")
    mirror.add_argument("--name", default="mirror", help="cell and file name: a letter, then letters, digits and underscores")
    mirror.add_argument("-o", dest="out", default=cells.DEFAULT_OUT,
                        help="output folder of GDS and net record; SPICE goes to its sibling spice/")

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
        cells.outputs(out, arguments["name"])
        files = getattr(prims, command)(**arguments).write(out)
    except BadArgument as problem:
        sys.stderr.write(f"bru {command}: error: {problem}\n")
        return 2
    print(f"bru {command}: wrote {files.gds}, {files.spice} and {files.nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
