import argparse
from pathlib import Path

from brucell import extracted, readback

PAIR_COUPLINGS = [("DA", "GA"), ("DB", "GB"), ("DA", "GB"), ("DB", "GA"), ("DA", "DB")]
MIRROR_COUPLINGS = [("IN", "OUT1"), ("IN", "OUT2"), ("OUT1", "OUT2")]
MIRROR_UNITS = {"IN": 1, "OUT1": 2, "OUT2": 2}


def drains(root, cell, units):
    drawn = readback.by_net(readback.diffusions(root / f"build/gds/{cell}.gds"))
    terminals = extracted.junctions(extracted.read(root / f"build/extracted/{cell}.spice"))
    for net, count in units.items():
        suffix = "_per_unit" if count != 1 or len(units) > 2 else ""
        print(f"{cell}.{net}_gds_area{suffix}_um2 = {drawn[net].area / count:.4f}")
        print(f"{cell}.{net}_gds_perimeter{suffix}_um = {drawn[net].perimeter / count:.4f}")
        print(f"{cell}.{net}_extracted_area{suffix}_um2 = {terminals[net].area / count:.4f}")
        print(f"{cell}.{net}_extracted_perimeter{suffix}_um = {terminals[net].perimeter / count:.4f}")


def couplings(root, cell, pairs):
    netlist = extracted.read(root / f"build/extracted/{cell}.spice")
    for first, second in pairs:
        print(f"{cell}.c_{first}_{second}_ff = {1e15 * extracted.coupling(netlist, first, second):.4f}")


def stress(root, cell, groups):
    found = readback.fingers(root / f"build/gds/{cell}.gds")
    for name, pick in groups.items():
        print(f"{cell}.stress_{name}_per_um = {readback.stress([f for f in found if pick(f)]):.5f}")


def drain(finger):
    return finger.left if finger.right == "S" else finger.right


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drain diffusions, extracted couplings and stress terms of the "
                                                 "pairs and mirrors, from build/gds and build/extracted under ROOT.")
    parser.add_argument("root", nargs="?", default=".", help="project root holding build/ (default: here)")
    parser.add_argument("--pairs", default="pair", help="pair cells, comma-separated")
    parser.add_argument("--mirrors", default="mirror", help="mirror cells, comma-separated")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)

    for cell in filter(None, arguments.pairs.split(",")):
        drains(root, cell, {"DA": 1, "DB": 1})
        couplings(root, cell, PAIR_COUPLINGS)
        stress(root, cell, {"A": lambda f: f.net == "GA", "B": lambda f: f.net == "GB"})
    for cell in filter(None, arguments.mirrors.split(",")):
        drains(root, cell, MIRROR_UNITS)
        couplings(root, cell, MIRROR_COUPLINGS)
        stress(root, cell, {net: (lambda f, net=net: f.net == "IN" and drain(f) == net) for net in MIRROR_UNITS})


if __name__ == "__main__":
    main()
