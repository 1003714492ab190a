import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from . import inputs, netlist, tech
from .cells import Cell
from .drawing import Drawing, um
from .errors import BadArgument
from .sizing import mim

R = tech.rule
MODELS = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}
SIDE = 10.0
SIDE_LEAST, SIDE_MOST = 2.5, 30.0       # room for two stubs and a shield; brucell's own bound above
SIDE_GRID = 0.01                        # so that a unit's middle lies on the 5 nm grid
UNITS_MOST = 400
GROUP_NAME = re.compile(r"[a-z][a-z0-9]*", re.ASCII)
VSS = "VSS"
PATTERNS = ("cc",)
DUMMIES = ("ring", "none")
CAPACITANCE = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)fF", re.ASCII)

# TRACKS, STUBS AND SHIELDS (nm)
PLATE = R("m3_capm_enclose")            # bottom plate past the capm
ROW_GAP = R("capm_plate_space")         # bottom plate to bottom plate
PLATE_CLEAR = R("capm_plate_m3_space")  # any other met3 to a bottom plate
SHEET_INSET = 1450                      # sheet from a plate: keeps top stubs 2 um from the plates across
TRACK, TRACK_PITCH = 300, 460           # met2: a via2 and its enclosure across
STUB = 400                              # met3 and met4 stubs: 0.1 um of metal round a via
STUB_OFFSET = 850                       # stub from the unit's middle; facing stubs, their shield and holes clear
SHIELD = 400                            # met4 shield lines: via3 with its enclosure
ISLAND = 500                            # met3 under a via stack, for its area
HOLE = ISLAND + 2 * R("m3_wide_space")  # the sheet round it is wide metal
SHEET_MARGIN = 500                      # sheet past its outer tracks: the shield lines' vias sit there
STUB_REACH = 1400                       # a bottom stub ends this far from the plate across its channel
BUS, BUS_PITCH = 400, 1700              # top-plate buses, a shield line between each two
LOW_BUS, LOW_BUS_PITCH = 400, 700       # bottom-plate buses
VIA_PITCH = 800                         # via3 on a top plate
BUS_LEAST = 1000                        # m3.6 and m4.4a
V2, V3 = R("via2"), R("via3")


@dataclass
class Unit:
    """One unit of the array: its slot in the drawn grid, its group (None for a dummy) and its nets."""
    row: int
    column: int
    group: str = None
    ring: bool = False

    @property
    def top(self):
        return f"{self.group}_top" if self.group else VSS

    @property
    def bottom(self):
        return f"{self.group}_bot" if self.group else VSS


@dataclass
class Plan:
    """Units in common centroid: rows x columns of the array, the ring around it, the group at the centre."""
    rows: int
    columns: int
    ring: bool
    groups: list
    centre: str = None
    units: list = field(default_factory=list)

    @property
    def drawn_rows(self):
        return self.rows + 2 * self.ring

    @property
    def drawn_columns(self):
        return self.columns + 2 * self.ring


def caparray(unit="cap_mim_m3_1", groups="int=10,sw=1,trim=1,2,4,8", pattern="cc", dummies="ring", size=SIDE,
             name="caparray"):
    """MIM units of cap_mim_m3_1 in two-dimensional common centroid, one top and one bottom net a group.

    groups: NAME=COUNT joined by commas; a list (trim=1,2,4,8) is a binary bank, trim0 to trim3.
    size: the unit's side in um, or a capacitance such as 41.3fF that sizes it by the kit's model.
    dummies: ring puts a full ring of dummy units round the array, both plates on VSS.
    The cell is returned in memory; Cell.write puts it on disk.
    """
    model = _model(unit)
    chosen = parse_groups(groups)
    inputs.text("pattern", pattern, choices=PATTERNS)
    ring = inputs.text("dummies", dummies, choices=DUMMIES) == "ring"
    side = tech.nm(parse_size(size))
    name = inputs.name("name", name)

    plan = place(chosen, ring, side)
    array = Geometry(plan, side)
    d = Drawing(name, notes=("units", "groups", "channels", "pins"))
    array.draw(d, name)
    ports = [net for group, _ in chosen for net in (f"{group}_top", f"{group}_bot")] + [VSS]
    text = netlist.render("caparray", name=name, model=model, side=f"{um(side):g}", rows=plan.rows,
                          columns=plan.columns, ring=ring, ports=ports, units=_instances(plan))
    return Cell(d, text, ports, report=array.report())


# INPUT

def _model(unit):
    unit = inputs.text("unit", unit)
    if unit not in MODELS:
        raise BadArgument("unit", f"{inputs.shown(unit)} is not a capacitor unit of this kit; known: {', '.join(MODELS)}")
    return MODELS[unit]


def parse_groups(text):
    """'int=10,sw=1,trim=1,2,4,8' -> [('int', 10), ('sw', 1), ('trim0', 1), ('trim1', 2), ('trim2', 4), ('trim3', 8)]."""
    form = "NAME=COUNT joined by commas, a list of counts for a bank (such as int=10,sw=1,trim=1,2,4,8)"
    if not isinstance(text, str):
        raise BadArgument("groups", f"{inputs.shown(text)} is not text; groups are {form}")
    if not text:
        raise BadArgument("groups", f"is empty; groups are {form}")
    given = []
    for token in text.split(","):
        if "=" in token:
            group, _, count = token.partition("=")
            if not group:
                raise BadArgument("groups", f"{inputs.shown(token)} has no name before '='; groups are {form}")
            if not GROUP_NAME.fullmatch(group) or len(group) > 16:
                raise BadArgument("groups", f"{inputs.shown(group)} is not a group name: a small letter, then small "
                                            "letters and digits, at most 16 characters")
            given.append((group, [count]))
        elif not given:
            raise BadArgument("groups", f"{inputs.shown(token)} comes before any NAME=; groups are {form}")
        else:
            given[-1][1].append(token)

    chosen, seen = [], set()
    for group, counts in given:
        for count in counts:
            if not inputs.UNITS.fullmatch(count) or len(count.lstrip("0")) > 3 or int(count) < 1:
                raise BadArgument("groups", f"{group}: {inputs.shown(count)} is not a count of units from 1 to {UNITS_MOST}")
        names = [group] if len(counts) == 1 else [f"{group}{k}" for k in range(len(counts))]
        for member, count in zip(names, counts):
            if member in seen:
                raise BadArgument("groups", f"{member} is named twice")
            seen.add(member)
            chosen.append((member, int(count)))
    total = sum(count for _, count in chosen)
    if total > UNITS_MOST:
        raise BadArgument("groups", f"{total} units; at most {UNITS_MOST}")
    return chosen


def parse_size(size):
    """A side in um, or a capacitance in fF that the kit's model turns into the nearest side."""
    if isinstance(size, str) and size.endswith("fF"):
        match = CAPACITANCE.fullmatch(size)
        if not match:
            raise BadArgument("size", f"{inputs.shown(size)} is not a capacitance in fF (such as 41.3fF)")
        target = float(match[1]) * 1e-15
        exact = math.sqrt(target / mim.CORNERS["nom"]["ca"]) - mim.CORNERS["nom"]["dw"]
        low = math.floor(exact / SIDE_GRID) * SIDE_GRID
        sides = [round(s, 2) for s in (low, low + SIDE_GRID) if SIDE_LEAST <= round(s, 2) <= SIDE_MOST]
        if not sides:
            raise BadArgument("size", f"{size} needs a side of {exact:.3f} um; the unit's side runs from "
                                      f"{SIDE_LEAST:g} to {SIDE_MOST:g} um")
        return min(sides, key=lambda s: abs(mim.capacitance(s) - target))
    return inputs.number("size", size, SIDE_LEAST, SIDE_MOST, grid_um=SIDE_GRID)


# PLACEMENT

def place(groups, ring, side):
    """Groups in two-dimensional common centroid on the smallest odd grid that holds them.

    Every pair of slots mirrored through the centre holds one group, so every even group is
    centred exactly. The first odd group takes the centre slot; any other odd group puts its
    last unit in the free slot nearest the centre and a dummy in its mirror. Pairs go out from
    the centre, each to the group furthest behind its share; spare slots are dummies.
    """
    odd = [group for group, count in groups if count % 2]
    pairs = sum(count // 2 for _, count in groups) + max(len(odd) - 1, 0)
    least = 2 * pairs + 1
    best = None
    for columns in range(1, least + 1, 2):
        rows = -(-least // columns)
        rows += 1 - rows % 2
        plan = _assign(groups, odd, rows, columns, ring, side)
        width, height = Geometry(plan, side).size()
        aspect = max(width, height) / min(width, height)
        key = (aspect > 2, width * height if aspect <= 2 else aspect, columns)
        if best is None or key < best[0]:
            best = (key, plan)
        if rows == 1:
            break
    return best[1]


def _assign(groups, odd, rows, columns, ring, side):
    plan = Plan(rows, columns, ring, groups)
    middle = (rows // 2, columns // 2)
    pitch_x, pitch_y = Geometry.pitches(side, 6 * len(groups))
    slots = {}
    if odd:
        plan.centre = odd[0]
        slots[middle] = odd[0]

    def distance(slot):
        return ((slot[0] - middle[0]) * pitch_y) ** 2 + ((slot[1] - middle[1]) * pitch_x) ** 2

    mirrored = sorted(((r, c) for r in range(rows) for c in range(columns) if (r, c) < (rows - 1 - r, columns - 1 - c)),
                      key=lambda slot: (distance(slot), slot))
    free = iter(mirrored)
    for group in odd[1:]:
        slot = next(free)
        slots[slot] = group
        slots[(rows - 1 - slot[0], columns - 1 - slot[1])] = None

    wanted = {group: count // 2 for group, count in groups}
    left = dict(wanted)
    order = [group for group, _ in groups]
    for slot in free:
        waiting = [group for group in order if left[group]]
        group = max(waiting, key=lambda g: (left[g] / wanted[g], -order.index(g))) if waiting else None
        if group:
            left[group] -= 1
        slots[slot] = slots[(rows - 1 - slot[0], columns - 1 - slot[1])] = group

    shift = int(ring)
    for r in range(plan.drawn_rows):
        for c in range(plan.drawn_columns):
            inside = (r - shift, c - shift) in slots
            plan.units.append(Unit(r, c, slots.get((r - shift, c - shift)), ring=not inside))
    return plan


# GEOMETRY

class Geometry:
    """Coordinates of a plan (nm): units on a regular grid, channels between the columns.

    Channels alternate: even ones carry top-plate tracks on met2 under a grounded met3 sheet,
    with a grounded track between each two; odd ones carry bottom-plate tracks on met2. Each
    unit reaches the top channel on one side with a met4 stub and the bottom channel on the
    other with a met3 stub. Top-plate tracks leave upward to met4 buses over the sheet, each
    bus between grounded met4 lines; bottom-plate tracks leave downward to met3 buses.
    """

    def __init__(self, plan, side):
        self.plan, self.side = plan, side
        self.plate = side + 2 * PLATE
        self.columns = plan.drawn_columns
        self.rows = plan.drawn_rows
        self.nets = {}
        for k in range(self.columns + 1):
            beside = [u for u in plan.units if u.column in (k - 1, k) and u.group]
            kind = "top" if k % 2 == 0 else "bottom"
            order = [group for group, _ in plan.groups]
            used = sorted({u.group for u in beside}, key=order.index)
            self.nets[k] = [f"{g}_top" if kind == "top" else f"{g}_bot" for g in used]
        self.gap = max(self.channel_width(k) for k in self.nets)
        self.pitch_x = self.plate + self.gap
        self.pitch_y = self.plate + ROW_GAP

    @staticmethod
    def pitches(side, tracks):
        gap = 2 * SHEET_INSET + 2 * SHEET_MARGIN + tracks * TRACK_PITCH
        return side + 2 * PLATE + gap, side + 2 * PLATE + ROW_GAP

    def kind(self, k):
        return "top" if k % 2 == 0 else "bottom"

    def channel_width(self, k):
        count = len(self.nets[k])
        if self.kind(k) == "top":
            tracks = 2 * count + 1
            return 2 * SHEET_INSET + 2 * SHEET_MARGIN + tracks * TRACK_PITCH - (TRACK_PITCH - TRACK)
        return 2 * STUB_REACH + max(count - 1, 0) * TRACK_PITCH + TRACK

    def size(self):
        low, high = self.low_region(), self.high_region()
        return self.width() * tech.DBU, (high[1] - low[0]) * tech.DBU

    def width(self):
        return self.columns * self.pitch_x + self.gap

    # places
    def channel(self, k):
        """x of the channel's left and right edges."""
        left = k * self.pitch_x
        return left, left + self.gap

    def capm(self, unit):
        x = self.gap + unit.column * self.pitch_x + PLATE
        y = unit.row * self.pitch_y + PLATE
        return x, y, x + self.side, y + self.side

    def middle(self, unit):
        x1, y1, x2, y2 = self.capm(unit)
        return tech.snap((x1 + x2) // 2), tech.snap((y1 + y2) // 2)

    def faces_left(self, unit):
        """True where the unit's top channel is on its left."""
        return unit.column % 2 == 0

    def sheet(self, k):
        left, right = self.channel(k)
        return left + SHEET_INSET, right - SHEET_INSET

    def tracks(self, k):
        """{net: x} of the channel's tracks; a top channel's grounded tracks come as VSS0, VSS1, ..."""
        left, right = self.channel(k)
        nets = self.nets[k]
        if self.kind(k) == "top":
            names = [f"{VSS}{i // 2}" if i % 2 == 0 else nets[i // 2] for i in range(2 * len(nets) + 1)]
        else:
            names = list(nets)
        span = (len(names) - 1) * TRACK_PITCH
        first = tech.snap((left + right - span) // 2)
        return {net: first + i * TRACK_PITCH for i, net in enumerate(names)}

    def rows_span(self):
        return 0, (self.rows - 1) * self.pitch_y + self.plate

    def high_region(self):
        """y of the top region: from the sheet's edge to the last shield line's top."""
        low = self.rows_span()[1] + PLATE_CLEAR
        count = len(self.top_buses())
        return low, low + SHEET_MARGIN + count * BUS_PITCH + SHEET_MARGIN

    def low_region(self):
        top = -PLATE_CLEAR - 100
        count = len(self.low_buses())
        return top - (count - 1) * LOW_BUS_PITCH - LOW_BUS, top

    def top_buses(self):
        return [f"{g}_top" for g, _ in self.plan.groups]

    def low_buses(self):
        return [VSS] + [f"{g}_bot" for g, _ in self.plan.groups]

    def top_bus_y(self, net):
        low, _ = self.high_region()
        return low + SHEET_MARGIN + self.top_buses().index(net) * BUS_PITCH + BUS_PITCH // 2

    def low_bus_y(self, net):
        _, top = self.low_region()
        return top - LOW_BUS // 2 - self.low_buses().index(net) * LOW_BUS_PITCH

    # drawing
    def draw(self, d, name):
        unit_cell = self.unit_cell(f"{name}_unit")
        for unit in self.plan.units:
            x1, y1, x2, y2 = self.capm(unit)
            d.place(unit_cell, x1, y1)
            d.account("capm.drawing", (x1, y1, x2, y2), unit.top)
            d.account("met4.drawing", (x1, y1, x2, y2), unit.top)
            d.account("met3.drawing", (x1 - PLATE, y1 - PLATE, x2 + PLATE, y2 + PLATE), unit.bottom)
            d.note("units", {"row": unit.row, "column": unit.column, "group": unit.group, "ring": unit.ring,
                             "top": unit.top, "bottom": unit.bottom, "capm": [um(v) for v in (x1, y1, x2, y2)]})
        sheet = db.Region()
        holes = db.Region()
        for k in self.nets:
            left, right = self.channel(k)
            d.note("channels", {"channel": k, "kind": self.kind(k), "x": [um(left), um(right)],
                                "tracks": {net: um(x) for net, x in self.tracks(k).items()}})
            if self.kind(k) == "top":
                self.top_channel(d, k, sheet, holes)
            else:
                self.bottom_channel(d, k)
        self.row_shields(d, sheet)
        self.high(d, sheet, holes)
        self.low(d)
        d.polygons("met3.drawing", sheet - holes, VSS, shield=True)
        for group, _ in self.plan.groups:
            d.note("groups", self.centroid(group))

    def unit_cell(self, name):
        cell = Drawing(name, notes=())
        S = self.side
        cell.rect("capm.drawing", 0, 0, S, S)
        cell.rect("met3.drawing", -PLATE, -PLATE, S + PLATE, S + PLATE)
        cell.rect("met4.drawing", 0, 0, S, S)
        inset = R("capm_via3_enclose")
        count = (S - 2 * inset - V3) // VIA_PITCH + 1
        start = tech.snap((S - (count - 1) * VIA_PITCH - V3) // 2)
        for i in range(count):
            for j in range(count):
                x, y = start + i * VIA_PITCH, start + j * VIA_PITCH
                cell.rect("via3.drawing", x, y, x + V3, y + V3)
        return Cell(cell, "", [])

    def stubs(self, unit):
        """(y, from x, to x, channel) of the unit's top stub and of its bottom stub."""
        x1, _, x2, _ = self.capm(unit)
        _, y = self.middle(unit)
        left_channel, right_channel = unit.column, unit.column + 1
        if self.faces_left(unit):
            return (y + STUB_OFFSET, x1, left_channel), (y - STUB_OFFSET, x2 + PLATE, right_channel)
        return (y - STUB_OFFSET, x2, right_channel), (y + STUB_OFFSET, x1 - PLATE, left_channel)

    def top_channel(self, d, k, sheet, holes):
        left, right = self.channel(k)
        sheet_left, sheet_right = self.sheet(k)
        tracks = self.tracks(k)
        bottom, top = self.rows_span()
        sheet.insert(db.Box(sheet_left, bottom - PLATE_CLEAR + 300, sheet_right, self.high_region()[0]))
        lowest = {}
        for unit in self.plan.units:
            (y, start, channel), _ = self.stubs(unit)
            if channel != k:
                continue
            net = unit.top
            if unit.group is None:
                end = sheet_left + SHEET_MARGIN // 2 if start < sheet_left else sheet_right - SHEET_MARGIN // 2
                self.via3(d, end, y, VSS)
            else:
                end = tracks[net]
                self.stack(d, end, y, net, holes)
                lowest[net] = min(lowest.get(net, y), y)
            reach = V3 // 2 + 100
            x1, x2 = (end - reach, start) if start > end else (start, end + reach)
            d.rect("met4.drawing", x1, y - STUB // 2, x2, y + STUB // 2, net, track=f"met4:stub:{um(y):.3f}")
        for net, x in tracks.items():
            if net.startswith(VSS):
                y1, y2 = self.low_bus_y(VSS) - LOW_BUS // 2, self.high_region()[1] - SHEET_MARGIN // 2
                d.rect("met2.drawing", x - TRACK // 2, y1, x + TRACK // 2, y2, VSS,
                       track=f"met2:channel{k}:{um(x):.3f}", shield=True)
                self.via2(d, x, self.low_bus_y(VSS), VSS)
            else:
                y1, y2 = lowest[net] - V2 // 2 - 100, self.top_bus_y(net) + V2 // 2 + 100
                d.rect("met2.drawing", x - TRACK // 2, y1, x + TRACK // 2, y2, net, track=f"met2:channel{k}:{um(x):.3f}")
        grounded = [x for net, x in tracks.items() if net.startswith(VSS)]
        for row in range(self.rows + 1):
            y = self.row_gap(row)
            for x in grounded:
                self.via2(d, x, y, VSS)

        # shield lines between facing stubs
        for row in range(self.rows):
            _, y = self.middle(Unit(row, 0))
            x1 = left + R("m4_wide_space") if k > 0 else sheet_left
            x2 = right - R("m4_wide_space") if k < self.columns else sheet_right
            d.rect("met4.drawing", x1, y - SHIELD // 2, x2, y + SHIELD // 2, VSS, track=f"met4:shield:{um(y):.3f}",
                   shield=True)
            for x in (sheet_left + SHEET_MARGIN // 2, sheet_right - SHEET_MARGIN // 2):
                self.via3(d, x, y, VSS)

    def bottom_channel(self, d, k):
        left, right = self.channel(k)
        tracks = self.tracks(k)
        middle = tech.snap((left + right) // 2)
        highest = {}
        for unit in self.plan.units:
            _, (y, start, channel) = self.stubs(unit)
            if channel != k:
                continue
            net = unit.bottom
            if unit.group is None:
                end = middle
                self.via3(d, end, y, VSS, island=False)
            else:
                end = tracks[net]
                self.via2(d, end, y, net)
                highest[net] = max(highest.get(net, y), y)
            reach = V2 // 2 + 100
            x1, x2 = (end - reach, start) if start > end else (start, end + reach)
            d.rect("met3.drawing", x1, y - STUB // 2, x2, y + STUB // 2, net, track=f"met3:stub:{um(y):.3f}")
        for net, x in tracks.items():
            y1, y2 = self.low_bus_y(net) - LOW_BUS // 2, highest[net] + V2 // 2 + 100
            d.rect("met2.drawing", x - TRACK // 2, y1, x + TRACK // 2, y2, net, track=f"met2:channel{k}:{um(x):.3f}")
            self.via2(d, x, self.low_bus_y(net), net)

        # grounded line down the channel, over the tracks
        bottom, top = self.rows_span()
        d.rect("met4.drawing", middle - SHIELD // 2, self.row_gap(0) - SHIELD // 2, middle + SHIELD // 2,
               self.row_gap(self.rows) + SHIELD // 2, VSS, track=f"met4:channel{k}", shield=True)

    def row_gap(self, row):
        """y of the middle of the gap below drawn row `row` (row = rows: above the last)."""
        return row * self.pitch_y - ROW_GAP // 2

    def row_shields(self, d, sheet):
        """A grounded met4 line in every gap between rows, and below and above the array, joined to each sheet."""
        for row in range(self.rows + 1):
            y = self.row_gap(row)
            d.rect("met4.drawing", 0, y - SHIELD // 2, self.width(), y + SHIELD // 2, VSS,
                   track=f"met4:row{row}", shield=True)
            for k in self.nets:
                if self.kind(k) == "top":
                    sheet_left, sheet_right = self.sheet(k)
                    for x in (sheet_left + SHEET_MARGIN // 2, sheet_right - SHEET_MARGIN // 2):
                        self.via3(d, x, y, VSS)

    def high(self, d, sheet, holes):
        """The top-plate buses on met4 over the sheet, each between grounded lines."""
        low, high = self.high_region()
        left = self.sheet(0)[0]
        right = self.sheet(max(k for k in self.nets if self.kind(k) == "top"))[1]
        sheet.insert(db.Box(left, low, right, high))
        for i, net in enumerate(self.top_buses()):
            y = self.top_bus_y(net)
            places = [x for k in self.nets if self.kind(k) == "top" for n, x in self.tracks(k).items() if n == net]
            if not places:
                continue
            x1, x2 = _bus(places, V3)
            d.rect("met4.drawing", x1, y - BUS // 2, x2, y + BUS // 2, net, track=f"met4:bus:{net}")
            for x in places:
                self.stack(d, x, y, net, holes)
            d.label("met4", net, tech.snap((x1 + x2) // 2), y, (x1, y - BUS // 2, x2, y + BUS // 2))
        for i in range(len(self.top_buses()) + 1):
            y = low + SHEET_MARGIN + i * BUS_PITCH
            d.rect("met4.drawing", left, y - SHIELD // 2, right, y + SHIELD // 2, VSS, track=f"met4:bus_shield{i}",
                   shield=True)
            for x in (left + SHEET_MARGIN // 2, right - SHEET_MARGIN // 2):
                self.via3(d, x, y, VSS)

    def low(self, d):
        """The bottom-plate buses on met3, below the array."""
        for net in self.low_buses():
            y = self.low_bus_y(net)
            places = [x for k in self.nets for n, x in self.tracks(k).items()
                      if n == net or (net == VSS and n.startswith(VSS))]
            if not places:
                continue
            x1, x2 = _bus(places, V2)
            d.rect("met3.drawing", x1, y - LOW_BUS // 2, x2, y + LOW_BUS // 2, net, track=f"met3:bus:{net}")
            d.label("met3", net, tech.snap((x1 + x2) // 2), y, (x1, y - LOW_BUS // 2, x2, y + LOW_BUS // 2))

    # vias
    def via2(self, d, x, y, net):
        half = V2 // 2
        d.rect("via2.drawing", x - half, y - half, x + half, y + half, net)

    def via3(self, d, x, y, net, island=False):
        half = V3 // 2
        d.rect("via3.drawing", x - half, y - half, x + half, y + half, net)

    def stack(self, d, x, y, net, holes):
        """met2 track up to a met4 stub or bus: via2, a met3 island in a hole of the sheet, via3."""
        self.via2(d, x, y, net)
        half = ISLAND // 2
        d.rect("met3.drawing", x - half, y - half, x + half, y + half, net)
        self.via3(d, x, y, net)
        holes.insert(db.Box(x - HOLE // 2, y - HOLE // 2, x + HOLE // 2, y + HOLE // 2))

    # report
    def centroid(self, group):
        centres = [self.middle_exact(u) for u in self.plan.units if u.group == group]
        middle = self.middle_exact(Unit(self.plan.rows // 2 + self.plan.ring, self.plan.columns // 2 + self.plan.ring))
        x = sum(c[0] for c in centres) / len(centres)
        y = sum(c[1] for c in centres) / len(centres)
        return {"group": group, "units": len(centres), "centroid": [round(x * tech.DBU, 4), round(y * tech.DBU, 4)],
                "offset": [round((x - middle[0]) * tech.DBU, 4), round((y - middle[1]) * tech.DBU, 4)],
                "centre": [round(middle[0] * tech.DBU, 4), round(middle[1] * tech.DBU, 4)]}

    def middle_exact(self, unit):
        x1, y1, x2, y2 = self.capm(unit)
        return (x1 + x2) / 2, (y1 + y2) / 2

    def report(self):
        plan = self.plan
        width, height = self.size()
        lines = [f"{plan.rows} x {plan.columns} units{' in a ring of dummies' if plan.ring else ''}, "
                 f"unit {um(self.side):g} x {um(self.side):g} um, cell {width:.2f} x {height:.2f} um"]
        for group, count in plan.groups:
            found = self.centroid(group)
            dx, dy = found["offset"]
            where = "at the centre" if group == plan.centre else f"centroid {math.hypot(dx, dy):.3f} um from the centre"
            lines.append(f"{group}: {count} unit{'s' if count > 1 else ''}, {where} (offset {dx:.3f}, {dy:.3f} um)")
        return lines


def _bus(places, via):
    """x of a bus's ends: past its outer vias, and at least BUS_LEAST long for the metal's least area."""
    reach = via // 2 + 100
    x1, x2 = min(places) - reach, max(places) + reach
    grow = -(-max(BUS_LEAST - (x2 - x1), 0) // (2 * tech.GRID)) * tech.GRID
    return x1 - grow, x2 + grow


def _instances(plan):
    found, counts = [], {}
    order = [group for group, _ in plan.groups]
    for unit in sorted(plan.units, key=lambda u: (order.index(u.group) if u.group else len(order), u.row, u.column)):
        prefix = f"XC_{unit.group}_" if unit.group else "XDUM"
        counts[prefix] = counts.get(prefix, 0) + 1
        found.append({"name": f"{prefix}{counts[prefix]}", "top": unit.top, "bottom": unit.bottom,
                      "group": unit.group})
    return found
