from dataclasses import dataclass
import klayout.db as db

from . import tech
from .readback import Centred, ReadError, open_layout

# Conductors from met2 up. The capm is the top plate itself and lies just under met4, so the two
# make one level: the top level.
LEVELS = ("met2", "met3", "top")


@dataclass(frozen=True)
class Capacitor(Centred):
    """One MIM unit read from the GDS: its plates' nets and its capm box in um."""
    top: str
    bottom: str
    x1: float
    y1: float
    x2: float
    y2: float


@dataclass(frozen=True)
class Exposure:
    """A top-plate net that another net faces with no grounded conductor between."""
    net: str
    other: str
    how: str            # beside: same level, nearer than the distance; over: one above the other
    level: str
    x: float
    y: float


PlateError = ReadError


class _Read:
    """A GDS read once, its metals from met2 up joined into nets through via2, via3 and the capm's via3."""

    def __init__(self, gds, cell):
        self.path, self.layout, self.top = open_layout(gds, cell)
        self.dbu = self.layout.dbu
        net = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        def shapes(name):
            return net.make_polygon_layer(self.layout.layer(*tech.layer(name)), name)

        def texts(name):
            return net.make_text_layer(self.layout.layer(*tech.layer(name)), name)

        met2, via2, met3 = shapes("met2.drawing"), shapes("via2.drawing"), shapes("met3.drawing")
        via3, capm, met4 = shapes("via3.drawing"), shapes("capm.drawing"), shapes("met4.drawing")
        through_capm = via3 & capm
        through_met3 = via3 - capm
        layers = {"met2": met2, "via2": via2, "met3": met3, "via3c": through_capm, "via3": through_met3,
                  "capm": capm, "met4": met4}
        net.register(through_capm, "via3c")
        net.register(through_met3, "via3m")
        for layer in layers.values():
            net.connect(layer)
        for lower, upper in ((met2, via2), (via2, met3), (met3, through_met3), (through_met3, met4),
                             (capm, through_capm), (through_capm, met4)):
            net.connect(lower, upper)
        for metal, layer in (("met2", met2), ("met3", met3), ("met4", met4)):
            net.connect(layer, texts(f"{metal}.label"))
        net.extract_netlist()
        self.net, self.layers = net, layers
        if capm.is_empty():
            raise PlateError(f"{self.path}: the cell {self.top.name} has no capm")

    def name(self, found):
        return found.name or f"${found.cluster_id}"

    def level(self, circuit_net, level):
        names = ("capm", "met4") if level == "top" else (level,)
        region = db.Region()
        for name in names:
            region += self.net.shapes_of_net(circuit_net, self.layers[name], True)
        return region.merged()

    def nets(self):
        circuit = self.net.netlist().circuit_by_name(self.top.name)
        return [] if circuit is None else list(circuit.each_net())

    def um(self, value):
        return round(value * self.dbu, 6)


def capacitors(gds, cell=None):
    """Every capm of the cell, with the net of its top plate and of the met3 under its middle."""
    read = _Read(gds, cell)
    capm = db.Region(db.RecursiveShapeIterator(read.layout, read.top, read.layout.layer(*tech.layer("capm.drawing"))))
    found = []
    for polygon in capm.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise PlateError(f"{read.path}: the capm at {read.um(box.center().x)}, {read.um(box.center().y)} um "
                             "is not a rectangle")
        top = read.net.probe_net(read.layers["capm"], box.center())
        bottom = read.net.probe_net(read.layers["met3"], box.center())
        if top is None or bottom is None:
            raise PlateError(f"{read.path}: the capm at {read.um(box.center().x)}, {read.um(box.center().y)} um "
                             "has no met3 under it")
        found.append(Capacitor(read.name(top), read.name(bottom), read.um(box.left), read.um(box.bottom),
                               read.um(box.right), read.um(box.top)))
    return sorted(found, key=lambda c: (c.y1, c.x1))


def exposures(gds, cell=None, ground="VSS", distance=2.0):
    """Where a top-plate net faces another net with no grounded conductor between.

    A top-plate net is any net with a capm. It is exposed beside another net when, on one level,
    their edges come nearer than distance um with no edge of the ground net between them; and over
    another net when their shapes on two levels overlap and the ground net does not cover the
    overlap on every level between. The net of the bottom plate under a unit's own capm does not
    count. Returns a list of Exposure, empty where every top plate is shielded.
    """
    if not distance > 0:
        raise PlateError(f"distance {distance!r} is not a positive number of um")
    read = _Read(gds, cell)
    by_name = {read.name(net): net for net in read.nets()}
    if ground not in by_name:
        raise PlateError(f"{read.path}: no net {ground} in {read.top.name}")
    regions = {name: {level: read.level(net, level) for level in LEVELS} for name, net in by_name.items()}
    own = {c.top: set() for c in capacitors(gds, cell)}
    for c in capacitors(gds, cell):
        own[c.top].add(c.bottom)
    reach = round(distance / read.dbu)
    found = []
    for net in sorted(own):
        if net == ground:
            continue
        for level in LEVELS:
            mine = regions[net][level]
            if mine.is_empty():
                continue
            for name, levels in regions.items():
                if name in (net, ground) or levels[level].is_empty():
                    continue
                for pair in mine.separation_check(levels[level], reach, shielded=False).each():
                    near, far = _closest(pair.first, pair.second)
                    if _clear(regions[ground][level], near, far):
                        found.append(Exposure(net, name, "beside", level, read.um(near.x), read.um(near.y)))
            for across in LEVELS:
                if across == level:
                    continue
                low, high = sorted((LEVELS.index(level), LEVELS.index(across)))
                shield = db.Region()
                for middle in LEVELS[low + 1:high]:
                    shield += regions[ground][middle]
                for name, levels in regions.items():
                    if name in (net, ground) or (name in own[net] and {level, across} == {"top", "met3"}):
                        continue
                    overlap = (mine & levels[across]) - shield.merged()
                    for piece in overlap.merged().each():
                        middle = piece.bbox().center()
                        found.append(Exposure(net, name, "over", f"{level}/{across}", read.um(middle.x),
                                              read.um(middle.y)))
    return _unique(found)


def _closest(first, second):
    """The nearest points of two edges: (point on first, point on second)."""
    def foot(point, edge):
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        if not length:
            return edge.p1
        t = max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return db.Point(round(edge.p1.x + t * dx), round(edge.p1.y + t * dy))

    candidates = [(p, foot(p, second)) for p in (first.p1, first.p2)]
    candidates += [(foot(q, first), q) for q in (second.p1, second.p2)]
    return min(candidates, key=lambda c: c[0].sq_distance(c[1]))


def _clear(ground, near, far):
    """True where no ground lies on the straight way from near to far."""
    if near == far:
        return True
    way = db.Region(db.Path([near, far], 2).polygon())
    return (way & ground).is_empty()


def _unique(found):
    seen, kept = set(), []
    for item in found:
        key = (item.net, item.other, item.how, item.level, item.x, item.y)
        if key not in seen:
            seen.add(key)
            kept.append(item)
    return kept
