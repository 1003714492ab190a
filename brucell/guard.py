import klayout.db as db

from . import devices, inputs, netlist, tech
from .cells import Cell
from .drawing import Drawing, um
from .errors import BadArgument

R = tech.rule
KINDS = ("ptap", "ntap")
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
IMPLANT_SPACE = {"ptap": "psdm_space", "ntap": "implant_space"}
OWN_NET = {"ptap": "VSS", "ntap": "VDD"}
BODY = {"ptap": "substrate", "ntap": "n-well"}
WIDTH = devices.TAP                            # tap across the ring: 0.41 um
CONTACT_IN = R("tap_licon_enclose_dir")        # tap edge to licon and mcon: 0.12 um
METAL_IN = (WIDTH - devices.RAIL) // 2         # tap edge to li and met1: 0.04 um
LAYERS = ("diff", "tap", "poly", "npc", "li1", "met1", "nwell", "psdm", "nsdm")


def guard(cell, kind="ptap", name=None):
    """A closed ring of tap around cell, which is placed by reference at the origin.

    kind ptap: a p tap in psdm on the substrate net that cell taps, or on a new port VSS where it
    taps none. kind ntap: an n tap in nsdm over an n-well; around a cell with an n-well the well
    fills the whole ring and takes its net, else it is a ring of its own on a new port VDD. The
    ring stands off the cell's bounding box (every layer) by the largest spacing that applies.
    The cell is returned in memory; Cell.write puts it on disk.
    """
    if not isinstance(cell, Cell):
        raise BadArgument("cell", f"{inputs.shown(cell)} is not a Cell (brucell.pair, brucell.mirror or cells.read give one)")
    kind = inputs.text("kind", kind, choices=KINDS)
    name = inputs.name("name", f"{cell.name}_{kind}" if name is None else name)
    taken = {cell.layout.cell(index).name for index in cell.top.called_cells()} | {cell.name}
    if name in taken:
        raise BadArgument("name", f"{name!r} is already a cell in {cell.name}; the ring cell needs a name of its own")
    order = _subcircuit_ports(cell)
    pins = _pins(cell)
    box = cell.box()
    if box.empty():
        raise BadArgument("cell", f"{cell.name} has nothing drawn")

    # net and well
    shapes = {layer: _flat(cell, f"{layer}.drawing") for layer in LAYERS}
    body = cell.substrate if kind == "ptap" else cell.well
    net = body or OWN_NET[kind]
    merged = kind == "ntap" and bool(body)
    if merged:
        outside = (shapes["diff"] + shapes["tap"]) - shapes["nwell"]
        if not outside.is_empty():
            where = outside.bbox()
            raise BadArgument("cell", f"{cell.name} has diffusion or tap outside its n-well (at {um(where.center().x)}, "
                                      f"{um(where.center().y)} um), which an n-well over the whole ring would cover")
        enclose = R("nwell_ntap_enclose")
    else:
        enclose = max(R("nwell_ntap_enclose"), devices.up((R("nwell_width") - WIDTH + 1) // 2, tech.GRID))

    gap, rule = max(_needs(kind, shapes, merged, enclose, box), key=lambda need: need[0])
    inner = (box.left - gap, box.bottom - gap, box.right + gap, box.top + gap)
    outer = (inner[0] - WIDTH, inner[1] - WIDTH, inner[2] + WIDTH, inner[3] + WIDTH)

    d = Drawing(name, notes=("pins", "rings", "instances"))
    d.place(cell, 0, 0)
    d.note("instances", {"cell": cell.name, "at": [0.0, 0.0], "turned": False})
    _ring(d, outer, kind, net, enclose if kind == "ntap" else None, merged)
    d.note("rings", {"net": net, "kind": kind, "outer": [um(v) for v in outer], "inner": [um(v) for v in inner],
                     "gap": um(gap), "rule": tech.RULES[rule][1],
                     "well": "merged" if merged else "ring" if kind == "ntap" else None})

    # ports in the top cell
    for pin in pins:
        d.label(pin["metal"], pin["net"], pin["x"], pin["y"], pin["box"])
    x1, y1, x2, _ = outer
    strip = (x1 + METAL_IN, y1 + METAL_IN, x2 - METAL_IN, y1 + WIDTH - METAL_IN)
    d.label("met1", net, tech.snap((x1 + x2) // 2), tech.snap((strip[1] + strip[3]) // 2), strip)

    new = net not in order
    ports = order + [net] if new else list(order)
    text = netlist.render("guard", name=name, around=cell.name, kind=kind, net=net, new=new, body=BODY[kind],
                          ports=ports, wrapped=order)
    spice = cell.spice if cell.spice.endswith("\n") else cell.spice + "\n"
    return Cell(d, spice + text, ports, substrate=net if kind == "ptap" else cell.substrate,
                well=net if kind == "ntap" else cell.well)


def _needs(kind, shapes, merged, enclose, box):
    """(gap in nm, rule) for every spacing that applies between the ring and the cell's box.

    The gap runs from the box to the tap's inner edge; a layer of the ring that stands further
    in (implant, n-well) or further out (licon, li, met1) moves its rule by as much.
    """
    needs = [(R("difftap_space"), "difftap_space")]
    if not shapes[IMPLANT[kind]].is_empty():
        needs.append((R(IMPLANT_SPACE[kind]) + R("implant_enclose"), IMPLANT_SPACE[kind]))
    if not shapes["poly"].is_empty():
        needs.append((R("poly_tap_space"), "poly_tap_space"))
    if not shapes["npc"].is_empty():
        needs.append((R("npc_diff_licon_space") - CONTACT_IN, "npc_diff_licon_space"))
    if not shapes["li1"].is_empty():
        needs.append((R("li_space") - METAL_IN, "li_space"))
    if not shapes["met1"].is_empty():
        needs.append((R("m1_space") - METAL_IN, "m1_space"))
    well = shapes["nwell"]
    if kind == "ptap" and not well.is_empty():
        needs.append((R("ptap_nwell_space"), "ptap_nwell_space"))
    if kind == "ntap" and not merged:
        if not (shapes["diff"] - well).is_empty():
            needs.append((enclose + R("ndiff_nwell_space"), "ndiff_nwell_space"))
        if not (shapes["tap"] - well).is_empty():
            needs.append((enclose + R("ptap_nwell_space"), "ptap_nwell_space"))
        if not well.is_empty():
            needs.append((enclose + R("nwell_space"), "nwell_space"))

        # the well ring's hole
        across = enclose + devices.up((R("nwell_space") - min(box.width(), box.height()) + 1) // 2, tech.GRID)
        needs.append((across, "nwell_space"))
    return [(devices.up(gap, tech.GRID), rule) for gap, rule in needs]


def _ring(d, outer, kind, net, enclose, merged):
    """Tap, implant, licons, li, mcons and met1 around the box outer, and the n-well of an ntap ring."""
    x1, y1, x2, y2 = outer

    # tap and implant
    for box in _sides(outer, WIDTH, 0):
        d.rect("tap.drawing", *box, net=net)
    for box in _sides(outer, WIDTH, R("implant_enclose")):
        d.rect(f"{IMPLANT[kind]}.drawing", *box)

    if kind == "ntap":
        if merged:
            d.rect("nwell.drawing", x1 - enclose, y1 - enclose, x2 + enclose, y2 + enclose)
        else:
            for box in _sides(outer, WIDTH, enclose):
                d.rect("nwell.drawing", *box)

    # li and met1
    for layer in ("li1.drawing", "met1.drawing"):
        for box in _sides(outer, WIDTH, -METAL_IN):
            d.rect(layer, *box, net=net)

    # licons and mcons: rows the whole length, columns between them
    inset = CONTACT_IN
    for layer, size, space in (("licon1.drawing", devices.LICON, R("licon_space")),
                               ("mcon.drawing", devices.MCON, R("mcon_space"))):
        for x in _run(x1 + inset, x2 - inset, size, space):
            d.rect(layer, x, y1 + inset, x + size, y1 + inset + size, net)
            d.rect(layer, x, y2 - inset - size, x + size, y2 - inset, net)
        for y in _run(y1 + inset + size + space, y2 - inset - size - space, size, space):
            d.rect(layer, x1 + inset, y, x1 + inset + size, y + size, net)
            d.rect(layer, x2 - inset - size, y, x2 - inset, y + size, net)


def _sides(outer, width, grow):
    """Four boxes of a ring width wide inside outer, each grown by grow: bottom, top, left, right."""
    x1, y1, x2, y2 = outer
    return [(x1 - grow, y1 - grow, x2 + grow, y1 + width + grow),
            (x1 - grow, y2 - width - grow, x2 + grow, y2 + grow),
            (x1 - grow, y1 + width + grow, x1 + width + grow, y2 - width - grow),
            (x2 - width - grow, y1 + width + grow, x2 + grow, y2 - width - grow)]


def _run(lo, hi, size, space):
    """Starts of squares of size at the least pitch, centred from lo to hi."""
    count = (hi - lo - size) // (size + space) + 1
    if count < 1:
        return []
    first = lo + tech.snap((hi - lo - (count * size + (count - 1) * space)) // 2)
    return [first + k * (size + space) for k in range(count)]


def _flat(cell, layer):
    index = cell.layout.find_layer(*tech.layer(layer))
    if index is None:
        return db.Region()
    return db.Region(cell.top.begin_shapes_rec(index))


def _subcircuit_ports(cell):
    """The port order of the cell's own subcircuit, which the ring cell's instance follows."""
    lines = []
    for line in cell.spice.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell.name:
            ports = [field for field in fields[2:] if "=" not in field]
            if sorted(ports) != sorted(cell.ports):
                raise BadArgument("cell", f"the subcircuit {cell.name} has ports {' '.join(ports)}, but the cell "
                                          f"has {' '.join(cell.ports)}")
            return ports
    raise BadArgument("cell", f"the SPICE text of {cell.name} has no subcircuit {cell.name}")


def _pins(cell):
    """Every pin of the cell's net record, in nm, with its metal; each port needs one."""
    found = []
    try:
        for pin in cell.drawing.notes.get("pins", []):
            metal, kind = pin["layer"].split(".")
            tech.layer(f"{metal}.label")
            box = tuple(tech.nm(v) for v in pin["box"])
            x, y = (tech.nm(v) for v in pin["at"])
            if kind != "pin" or len(box) != 4 or any(v % tech.GRID for v in (*box, x, y)):
                raise ValueError(pin)
            found.append({"net": str(pin["net"]), "metal": metal, "x": x, "y": y, "box": box})
    except (KeyError, TypeError, ValueError, AttributeError) as problem:
        raise BadArgument("cell", f"the pins of {cell.name} in its net record are garbled ({problem!r})") from None
    missing = [port for port in cell.ports if port not in {pin["net"] for pin in found}]
    if missing:
        raise BadArgument("cell", f"{cell.name} has no pin for {', '.join(missing)}, so the ring cell cannot label it")
    return [pin for pin in found if pin["net"] in cell.ports]
