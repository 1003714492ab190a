from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech


class Centred:
    """x and y of the middle of a box held as x1, y1, x2, y2."""

    @property
    def x(self):
        return (self.x1 + self.x2) / 2

    @property
    def y(self):
        return (self.y1 + self.y2) / 2


@dataclass(frozen=True)
class Finger(Centred):
    """A gate read from the GDS: its net, the diffusion nets on its left and right, its box and sa, sb, all in um.

    sa and sb are the BSIM4 instance parameters of the finger: the distance from the gate's left
    edge to the left end of the continuous diffusion under it, and from its right edge to the right
    end, across any other gates on the way.
    """
    net: str
    left: str
    right: str
    x1: float
    y1: float
    x2: float
    y2: float
    sa: float
    sb: float

    @property
    def length(self):
        return self.x2 - self.x1


@dataclass(frozen=True)
class Diffusion:
    """One source/drain region (diffusion less poly): its net, area in um2, full perimeter and box in um."""
    net: str
    area: float
    perimeter: float
    x1: float
    y1: float
    x2: float
    y2: float


@dataclass(frozen=True)
class Side:
    """Licons along one side of a tap loop: their count, and the longest stretch of the hole's edge
    beside that side with no licon across from it, in um."""
    licons: int
    gap: float


@dataclass(frozen=True)
class Loop:
    """One merged polygon of tap: its box and the boxes of its holes in um, and for a loop with
    exactly one hole, a Side each for bottom, top, left and right."""
    box: tuple
    holes: tuple
    sides: dict

    @property
    def closed(self):
        return len(self.holes) == 1


@dataclass(frozen=True)
class Total:
    """Summed source/drain diffusion of one net: area in um2, perimeter in um, count of regions."""
    area: float
    perimeter: float
    regions: int


class ReadError(ValueError):
    pass


# READING

class _Read:
    """A GDS read once: flat regions of the layers for geometry, and the nets joined through contacts."""

    def __init__(self, gds, cell):
        self.path, self.layout, self.top = open_layout(gds, cell)
        self.dbu = self.layout.dbu
        self.poly, self.diff = self.flat("poly.drawing"), self.flat("diff.drawing")
        self.gate = self.poly & self.diff
        self.sd = self.diff - self.poly
        # The shallow trench ends where diff and a butting tap end, so both make the outline for sa and sb.
        self.active = (self.diff + self.flat("tap.drawing")).merged()
        self._nets()

    def flat(self, name):
        number, datatype = tech.layer(name)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(self.layout, self.top, index))

    def _nets(self):
        net = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

        def shapes(name):
            number, datatype = tech.layer(name)
            return net.make_polygon_layer(self.layout.layer(number, datatype), name)

        def texts(name):
            number, datatype = tech.layer(name)
            return net.make_text_layer(self.layout.layer(number, datatype), name)

        poly, diff = shapes("poly.drawing"), shapes("diff.drawing")
        gate = poly & diff
        sd = diff - poly
        net.register(gate, "gate")
        net.register(sd, "sd")
        licon, li, mcon = shapes("licon1.drawing"), shapes("li1.drawing"), shapes("mcon.drawing")
        met1, via, met2 = shapes("met1.drawing"), shapes("via.drawing"), shapes("met2.drawing")
        tap = shapes("tap.drawing")
        for layer in (poly, sd, tap, licon, li, mcon, met1, via, met2):
            net.connect(layer)
        for lower, upper in ((poly, licon), (sd, licon), (tap, licon), (licon, li), (li, mcon), (mcon, met1),
                             (met1, via), (via, met2)):
            net.connect(lower, upper)
        net.connect(li, texts("li1.label"))
        net.connect(met1, texts("met1.label"))
        net.connect(met2, texts("met2.label"))
        net.extract_netlist()
        self.l2n, self.net_poly, self.net_sd = net, poly, sd

    def name(self, layer, point):
        found = self.l2n.probe_net(layer, point)
        if found is None:
            return None
        return found.name or f"${found.cluster_id}"

    def um(self, value):
        return round(value * self.dbu, 9)

    def where(self, box):
        return f"{self.um(box.center().x):.3f}, {self.um(box.center().y):.3f} um"


def open_layout(gds, cell):
    """(path, layout, the cell named or the only top cell) of a GDS file."""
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
        return path, layout, tops[0]
    top = layout.cell(cell)
    if top is None:
        raise ReadError(f"{path}: no cell {cell}")
    return path, layout, top


def _inside(polygon):
    """A point inside a polygon: the mean of the corners of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


# SA AND SB

def _sa_sb(read, box):
    """sa and sb of the gate box in database units, from the active area it sits on.

    Where the diffusion's left or right end moves along the gate's width, the width is cut into
    bands and the bands combine as BSIM4 combines an irregular diffusion: 1/(sa + L/2) is the
    width-weighted mean of the bands' 1/(sa_i + L/2), and the same for sb.
    """
    under = read.active.interacting(db.Region(box))
    if under.count() != 1:
        raise ReadError(f"{read.path}: the gate at {read.where(box)} sits on {under.count()} diffusions")
    outline = next(iter(under.each()))
    if any(edge.dx() and edge.dy() for edge in outline.each_edge()):
        raise ReadError(f"{read.path}: the diffusion under the gate at {read.where(box)} has slanted edges")

    # bands of the gate's width over which the diffusion's ends stay put
    corners = [p.y for p in outline.each_point_hull()]
    for hole in range(outline.holes()):
        corners += [p.y for p in outline.each_point_hole(hole)]
    cuts = sorted({box.bottom, box.top} | {y for y in corners if box.bottom < y < box.top})
    left, right = outline.bbox().left, outline.bbox().right
    widths, sas, sbs = [], [], []
    for low, high in zip(cuts, cuts[1:]):
        strip = db.Region(outline) & db.Region(db.Box(left, low, right, high))
        crossing = [piece.bbox() for piece in strip.each()
                    if piece.bbox().left <= box.left and piece.bbox().right >= box.right]
        if len(crossing) != 1:
            raise ReadError(f"{read.path}: the gate at {read.where(box)} is not crossed by its diffusion")
        widths.append(high - low)
        sas.append(box.left - crossing[0].left)
        sbs.append(crossing[0].right - box.right)
    if min(sas) <= 0 or min(sbs) <= 0:
        raise ReadError(f"{read.path}: the gate at {read.where(box)} has no diffusion on its left or right "
                        "(a channel that runs up and down is not read)")

    half = box.width() / 2

    def combine(distances):
        if len(set(distances)) == 1:
            return distances[0]
        inverse = sum(w / (d + half) for w, d in zip(widths, distances)) / box.height()
        return 1 / inverse - half

    return combine(sas), combine(sbs)


# FINGERS AND DIFFUSIONS

def fingers(gds, cell=None):
    """Every gate of the cell (the top cell by default), bottom to top, then left to right."""
    read = _Read(gds, cell)
    found = []
    for polygon in read.gate.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ReadError(f"{read.path}: a gate at {read.where(box)} is not a rectangle")
        y = box.center().y
        middle = db.Point(box.center().x, y)
        left = read.name(read.net_sd, db.Point(box.left - 1, y))
        right = read.name(read.net_sd, db.Point(box.right + 1, y))
        sa, sb = _sa_sb(read, box)
        found.append(Finger(read.name(read.net_poly, middle) or "?", left or "?", right or "?",
                            read.um(box.left), read.um(box.bottom), read.um(box.right), read.um(box.top),
                            read.um(sa), read.um(sb)))
    return sorted(found, key=lambda f: (f.y1, f.x1))


def diffusions(gds, cell=None):
    """Every source/drain region (diffusion less poly, one polygon each) with its net, bottom to top, then left to right.

    The perimeter is the whole outline, gate edges included, as Magic counts pd and ps before it
    shares a region among the fingers beside it.
    """
    read = _Read(gds, cell)
    found = []
    for polygon in read.sd.merged().each():
        box = polygon.bbox()
        net = read.name(read.net_sd, _inside(polygon))
        if net is None:
            raise ReadError(f"{read.path}: no net found on the diffusion at {read.where(box)}")
        found.append(Diffusion(net, round(polygon.area() * read.dbu ** 2, 9), read.um(polygon.perimeter()),
                               read.um(box.left), read.um(box.bottom), read.um(box.right), read.um(box.top)))
    return sorted(found, key=lambda d: (d.y1, d.x1))


def by_net(regions):
    """Area and perimeter of the regions summed per net: {net: Total}."""
    totals = {}
    for region in regions:
        area, perimeter, count = totals.get(region.net, (0.0, 0.0, 0))
        totals[region.net] = (area + region.area, perimeter + region.perimeter, count + 1)
    return {net: Total(*values) for net, values in sorted(totals.items())}


# GROUPS OF FINGERS

def centroid(group):
    """The centre of a group of fingers, weighted by gate area: (x, y) in um."""
    if not group:
        raise ReadError("no finger in the group")
    areas = [(f.x2 - f.x1) * (f.y2 - f.y1) for f in group]
    total = sum(areas)
    return (sum(a * f.x for a, f in zip(areas, group)) / total, sum(a * f.y for a, f in zip(areas, group)) / total)


def stress(group):
    """The mean over a group of fingers of 1/(sa + L/2) + 1/(sb + L/2), in 1/um.

    BSIM4 moves Vth and mobility in proportion to this sum, less its value at saref and sbref,
    so two devices that should match need equal figures.
    """
    if not group:
        raise ReadError("no finger in the group")
    return sum(1 / (f.sa + f.length / 2) + 1 / (f.sb + f.length / 2) for f in group) / len(group)


# GUARD RINGS

def rings(gds, cell=None):
    """Every tap loop that the cell itself draws (its children left out), merged, left to right.

    A closed ring is one loop with one hole. A ring cut anywhere, by as little as one database
    unit, has no hole.
    """
    path, layout, top = open_layout(gds, cell)

    def own(name):
        index = layout.find_layer(*tech.layer(name))
        return db.Region() if index is None else db.Region(top.shapes(index))

    licons = own("licon1.drawing")
    loops = []
    for polygon in own("tap.drawing").merged().each():
        holes = []
        for number in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(number))).bbox())
        sides = {}
        if len(holes) == 1:
            inside = licons.inside(db.Region(polygon))
            sides = _sides(polygon.bbox(), holes[0], inside, layout.dbu)
        box = polygon.bbox()
        loops.append(Loop(_box_um(box, layout.dbu), tuple(_box_um(hole, layout.dbu) for hole in holes), sides))
    return sorted(loops, key=lambda loop: (loop.box[0], loop.box[1]))


def _box_um(box, dbu):
    return tuple(round(v * dbu, 9) for v in (box.left, box.bottom, box.right, box.top))


def _sides(outer, hole, licons, dbu):
    """A Side for each band of the loop between its outer edge and the hole."""
    bands = {"bottom": (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x"),
             "top": (db.Box(outer.left, hole.top, outer.right, outer.top), "x"),
             "left": (db.Box(outer.left, outer.bottom, hole.left, outer.top), "y"),
             "right": (db.Box(hole.right, outer.bottom, outer.right, outer.top), "y")}
    sides = {}
    for name, (band, axis) in bands.items():
        found = [shape.bbox() for shape in licons.inside(db.Region(band)).each()]
        if axis == "x":
            spans, start, end = [(b.left, b.right) for b in found], hole.left, hole.right
        else:
            spans, start, end = [(b.bottom, b.top) for b in found], hole.bottom, hole.top
        longest, reached = 0, start
        for low, high in sorted(spans):
            longest = max(longest, low - reached)
            reached = max(reached, high)
        longest = max(longest, end - reached)
        sides[name] = Side(len(found), round(longest * dbu, 9))
    return sides
