"""bru: the command of brucell. Each subcommand is the call of the same name: `bru pair ...` is brucell.pair(...)."""

import argparse
import sys

from . import prims
from .errors import BadArgument


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.stderr.write(f"bru: error: {message}\n")
        sys.exit(2)


def parser():
    top = Parser(prog="bru", description="SKY130 layout primitives on klayout.db.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    pair = commands.add_parser("pair", help="a differential pair in one row: GDS, SPICE and net record")
    pair.add_argument("--dev", default="nfet_01v8", help="device: nfet_01v8 or pfet_01v8")
    pair.add_argument("--w", default="4", help="width of each finger, um")
    pair.add_argument("--l", default="1", help="gate length, um")
    pair.add_argument("--fingers", default="4", help="fingers of each device")
    pair.add_argument("--pattern", default="ABBA", help="letters A and B, tiled over all fingers")
    pair.add_argument("--dummies", default="1", help="dummy fingers at each end")
    pair.add_argument("--name", default="pair", help="cell and file name")
    pair.add_argument("-o", dest="out", default=prims.DEFAULT_OUT, help="output folder of GDS and net record; SPICE goes to its sibling spice/")

    mirror = commands.add_parser("mirror", help="a ratioed current mirror in one row, common centroid")
    mirror.add_argument("--dev", default="pfet_01v8", help="device: nfet_01v8 or pfet_01v8")
    mirror.add_argument("--ratio", default="1:2:2", help="units of the input and of each output, as 1:2:2")
    mirror.add_argument("--pattern", default="common-centroid", help="common-centroid")
    mirror.add_argument("--w", default="2", help="width of each finger, um")
    mirror.add_argument("--l", default="2", help="gate length, um")
    mirror.add_argument("--fingers", default="2", help="fingers of each unit")
    mirror.add_argument("--dummies", default="1", help="dummy fingers at each end")
    mirror.add_argument("--name", default="mirror", help="cell and file name")
    mirror.add_argument("-o", dest="out", default=prims.DEFAULT_OUT, help="output folder of GDS and net record; SPICE goes to its sibling spice/")
    return top


def main(argv=None):
    arguments = vars(parser().parse_args(argv))
    command = arguments.pop("command")
    try:
        cell = getattr(prims, command)(**arguments)
    except BadArgument as problem:
        sys.stderr.write(f"bru {command}: error: {problem}\n")
        return 2
    print(f"bru {command}: wrote {cell.gds}, {cell.spice} and {cell.nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
