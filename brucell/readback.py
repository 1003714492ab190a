"""Devices and nets read back from a GDS alone: every gate, its net and the nets beside it.

The layout check and the tests judge what was drawn, never the generator's intent, so they
read the GDS: poly over diffusion is a gate; conductors joined through their contacts
are nets, named by the labels on them.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech


@dataclass(frozen=True)
class Finger:
    """A gate: its net, the diffusion nets on its left and right, and its box in um."""
    net: str
    left: str
    right: str
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def x(self):
        return (self.x1 + self.x2) / 2

    @property
    def y(self):
        return (self.y1 + self.y2) / 2


class ReadError(ValueError):
    pass


def fingers(gds, cell=None):
    """Every gate of the cell (the top cell by default), left to right, then bottom to top."""
    path = Path(gds)
    if not path.is_file():
        raise ReadError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise ReadError(f"{path}: not a readable GDS ({problem})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ReadError(f"{path}: {len(tops)} top cells; name the one to read")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ReadError(f"{path}: no cell {cell}")
    net = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def shapes(name):
        number, datatype = tech.layer(name)
        return net.make_polygon_layer(layout.layer(number, datatype), name)

    def texts(name):
        number, datatype = tech.layer(name)
        return net.make_text_layer(layout.layer(number, datatype), name)

    poly, diff = shapes("poly.drawing"), shapes("diff.drawing")
    gate = poly & diff
    sd = diff - poly
    net.register(gate, "gate")
    net.register(sd, "sd")
    licon, li, mcon = shapes("licon1.drawing"), shapes("li1.drawing"), shapes("mcon.drawing")
    met1, via, met2 = shapes("met1.drawing"), shapes("via.drawing"), shapes("met2.drawing")
    tap = shapes("tap.drawing")
    labels = {"li1.drawing": texts("li1.label"), "met1.drawing": texts("met1.label"), "met2.drawing": texts("met2.label")}
    for layer in (poly, sd, tap, licon, li, mcon, met1, via, met2):
        net.connect(layer)
    for lower, upper in ((poly, licon), (sd, licon), (tap, licon), (licon, li), (li, mcon), (mcon, met1),
                         (met1, via), (via, met2)):
        net.connect(lower, upper)
    net.connect(li, labels["li1.drawing"])
    net.connect(met1, labels["met1.drawing"])
    net.connect(met2, labels["met2.drawing"])
    net.extract_netlist()

    def name(layer, point):
        found = net.probe_net(layer, point)
        if found is None:
            return None
        return found.name or f"${found.cluster_id}"

    dbu, found = layout.dbu, []
    for polygon in gate.each():
        box = polygon.bbox()
        if polygon.num_points() != 4 or not polygon.is_box():
            raise ReadError(f"{path}: a gate at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f} um is not a rectangle")
        y = box.center().y
        middle = db.Point(box.center().x, y)
        left = name(sd, db.Point(box.left - 1, y))
        right = name(sd, db.Point(box.right + 1, y))
        found.append(Finger(name(poly, middle) or "?", left or "?", right or "?",
                            box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(found, key=lambda f: (f.y1, f.x1))


def centroid(group):
    """The centre of a group of fingers, weighted by gate area: (x, y) in um."""
    if not group:
        raise ReadError("no finger in the group")
    areas = [(f.x2 - f.x1) * (f.y2 - f.y1) for f in group]
    total = sum(areas)
    return (sum(a * f.x for a, f in zip(areas, group)) / total, sum(a * f.y for a, f in zip(areas, group)) / total)
