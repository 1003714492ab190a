import json
import os
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from . import inputs, tech
from .drawing import Drawing
from .errors import BadArgument

DEFAULT_OUT = "build/gds"

Files = namedtuple("Files", "gds spice nets")


class Cell:
    """A drawn cell held in memory: its layout, its SPICE text and its net record.

    Nothing is written until write() is called. The level above places a cell by reference
    (Drawing.place) and takes its SPICE text along with its own.
    """

    def __init__(self, drawing, spice, ports, substrate=None, well=None, row=None, items=None, report=()):
        self.name = drawing.name
        self.drawing = drawing
        self.spice = spice
        self.ports = list(ports)
        self.substrate = substrate      # net of its p taps, which is the substrate
        self.well = well                # net of its n-well, where it has one
        self.row, self.items = row, items
        self.report = list(report)
        self.files = None

    def __repr__(self):
        return f"Cell({self.name!r})"

    @property
    def layout(self):
        return self.drawing.layout

    @property
    def top(self):
        return self.drawing.cell

    def box(self):
        """Bounding box of everything drawn, in database units."""
        return self.top.bbox()

    def gds(self):
        return self.drawing.gds()

    def nets(self):
        return self.drawing.nets(ports=self.ports, substrate=self.substrate, well=self.well)

    def write(self, out=DEFAULT_OUT):
        """Write CELL.gds and CELL.nets.json into out and CELL.spice into its sibling spice/: all or none."""
        files = outputs(out, self.name)
        inputs.write_all([(files.gds, self.gds()), (files.nets, self.nets()), (files.spice, self.spice)])
        self.files = files
        return files


def outputs(out, name):
    """The three paths of a cell written into out; out must name a folder."""
    if out is None:
        out = DEFAULT_OUT
    if not isinstance(out, (str, os.PathLike)) or not str(out):
        raise BadArgument("out", f"{inputs.shown(out)} is not a folder name")
    kind = inputs.folder_kind(out)
    if kind not in (None, "folder"):
        raise BadArgument("out", f"{out} is a {kind}, not a folder")
    gds_dir = Path(out)
    spice_dir = Path(os.path.normpath(os.path.join(out, "..", "spice")))
    return Files(gds_dir / f"{name}.gds", spice_dir / f"{name}.spice", gds_dir / f"{name}.nets.json")


def read(out, name, keyword):
    """A cell that bru built into out, read back from its three files; keyword names the option in a refusal."""
    files = outputs(out, inputs.name(keyword, name))
    if files.spice.is_file() and not files.gds.is_file():
        raise BadArgument(keyword, f"{name} has a schematic ({files.spice}) but no layout yet: {files.gds} is missing")
    for path in files:
        if not path.is_file():
            raise BadArgument(keyword, f"no cell {name} is built: {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(files.gds))
    except RuntimeError as problem:
        raise BadArgument(keyword, f"{files.gds} is not a readable GDS ({problem})") from None
    top = layout.cell(name)
    if top is None or layout.dbu != tech.DBU:
        raise BadArgument(keyword, f"{files.gds} holds no cell {name} drawn in {tech.DBU} um units")
    try:
        record = json.loads(files.nets.read_text())
        ports, substrate, well = record["ports"], record["substrate"], record["well"]
    except (ValueError, KeyError, TypeError) as problem:
        raise BadArgument(keyword, f"{files.nets} is not a net record of brucell ({problem!r})") from None
    if record.get("cell") != name or not isinstance(ports, list) or not all(isinstance(p, str) for p in ports):
        raise BadArgument(keyword, f"{files.nets} is not the net record of {name}")
    spice = files.spice.read_text()
    if not any(line.split()[:2] == [".subckt", name] for line in spice.splitlines() if line.strip()):
        raise BadArgument(keyword, f"{files.spice} has no subcircuit {name}")
    cell = Cell(Drawing.loaded(layout, top, record), spice, ports, substrate=substrate, well=well)
    cell.files = files
    return cell
