"""The primitives: a differential pair and a ratioed current mirror, each one row of fingers.

Each call checks all its arguments before anything is drawn, and writes nothing unless
every output can be written: DIR/CELL.gds, DIR/CELL.nets.json and DIR/../spice/CELL.spice.
"""

import tempfile
from pathlib import Path

from . import devices, netlist, patterns, tech
from .drawing import Drawing
from .errors import BadArgument

DEFAULT_OUT = "build/gds"


class Cell:
    """What a primitive returns: its name, the files it wrote and the row it drew."""

    def __init__(self, name, gds, spice, nets, row, items):
        self.name, self.gds, self.spice, self.nets, self.row, self.items = name, gds, spice, nets, row, items

    def __repr__(self):
        return f"Cell({self.name!r}, gds={str(self.gds)!r})"


def _count(argument, value, least):
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise BadArgument(argument, f"'{value}' is not a whole number") from None
    if number != value and str(number) != str(value).strip():
        raise BadArgument(argument, f"'{value}' is not a whole number")
    if number < least:
        raise BadArgument(argument, f"{number} is under {least}")
    return number


def _outputs(out, name):
    """The three output paths, after a trial write in the nearest folder of each that exists."""
    gds_dir = Path(out if out is not None else DEFAULT_OUT)
    spice_dir = gds_dir.parent / "spice"
    for folder in (gds_dir, spice_dir):
        probe = folder
        while not probe.exists() and probe.parent != probe:
            probe = probe.parent
        try:
            if not probe.is_dir():
                raise OSError(f"{probe} is not a folder")
            with tempfile.TemporaryFile(dir=probe):
                pass
        except OSError as problem:
            raise BadArgument("o", f"the output folder {folder} cannot be written ({problem})") from None
    return gds_dir / f"{name}.gds", spice_dir / f"{name}.spice", gds_dir / f"{name}.nets.json"


def _write(d, spice_text, paths):
    gds, spice, nets = paths
    try:
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as problem:
        raise BadArgument("o", f"the output folder {gds.parent} cannot be written ({problem})") from None
    d.write(gds, nets)
    spice.write_text(spice_text)


def pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABBA", dummies=1, out=None, name="pair"):
    """A differential pair: devices A (DA, GA) and B (DB, GB) on a common source S, body B.

    w and l in um are each finger's; fingers is each device's count. The pattern is tiled
    over all 2 x fingers. Dummy fingers at each end have gate and outer diffusion on B.
    """
    kind = tech.device(dev)
    w = tech.size("w", w, kind["w_min"], kind["w_max"])
    l = tech.size("l", l, kind["l_min"], kind["l_max"])
    fingers = _count("fingers", fingers, 1)
    dummies = _count("dummies", dummies, 0)
    letters = patterns.pair_letters(pattern, fingers)
    paths = _outputs(out, name)

    items = patterns.plan(letters, {"A": ("S", "DA"), "B": ("S", "DB")}, {"A": "GA", "B": "GB"}, "B", dummies)
    d = Drawing(name)
    row = devices.mos_row(d, dev, w, l, items, top_nets=["DA", "S", "DB"], gate_nets=["GA", "GB"],
                          rail_net="B", rail_up={"B"})
    _ports(d, row, ["DA", "S", "DB"], ["GA", "GB"])
    text = netlist.render("pair", name=name, model=kind["model"], w=f"{w:g}", l=f"{l:g}", fingers=fingers,
                          dummy_drains=patterns.dummy_drains(items), pattern=pattern, dev=dev)
    _write(d, text, paths)
    return Cell(name, *paths[:2], paths[2], row, items)


def mirror(dev="pfet_01v8", ratio="1:2:2", pattern="common-centroid", w=2, l=2, fingers=2, dummies=1,
           out=None, name="mirror"):
    """A current mirror: IN (diode: drain and every gate), OUT1, OUT2, ... on a common source S, body B.

    ratio counts units of each device, the first the input; each unit is fingers fingers
    of w by l um. The fingers stand in one row in common centroid; dummies at each end have
    gate and both diffusions on S.
    """
    kind = tech.device(dev)
    units = patterns.parse_ratio(ratio)
    if pattern not in ("common-centroid", "cc"):
        raise BadArgument("pattern", f"'{pattern}' is not a mirror pattern; known: common-centroid")
    w = tech.size("w", w, kind["w_min"], kind["w_max"])
    l = tech.size("l", l, kind["l_min"], kind["l_max"])
    fingers = _count("fingers", fingers, 1)
    dummies = _count("dummies", dummies, 0)
    letters = patterns.centroid_fingers(units, fingers)
    paths = _outputs(out, name)

    outputs = [f"OUT{k}" for k in range(1, len(units))]
    drains = ["IN"] + outputs
    terminals = {chr(ord("A") + k): ("S", net) for k, net in enumerate(drains)}
    items = patterns.plan(letters, terminals, {letter: "IN" for letter in terminals}, "S", dummies)
    d = Drawing(name)
    row = devices.mos_row(d, dev, w, l, items, top_nets=drains + ["S"], gate_nets=["IN"], rail_net="B", rail_up=set())
    _ports(d, row, drains + ["S"], [])
    text = netlist.render("mirror", name=name, model=kind["model"], w=f"{w:g}", l=f"{l:g}", fingers=fingers, units=units,
                          outputs=outputs, dummy_drains=patterns.dummy_drains(items), dev=dev, ratio=ratio)
    _write(d, text, paths)
    return Cell(name, *paths[:2], paths[2], row, items)


def _ports(d, row, top, gate):
    """Label each port on its met2 track, and the body on the upper rail, in the top cell."""
    x1, x2 = row.tracks["x"]
    middle = tech.snap((x1 + x2) // 2)
    half = devices.TRACK // 2
    for net in top + gate:
        y = row.tracks["top"][net] if net in top else row.tracks["gate"][net]
        d.label("met2", net, middle, y, (x1, y - half, x2, y + half))
    left, _, right, _ = row.box
    rail, half = row.tracks["rail"][1], devices.RAIL // 2
    d.label("met1", "B", tech.snap((left + right) // 2), rail, (left, rail - half, right, rail + half))
