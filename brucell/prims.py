from . import devices, inputs, netlist, patterns, tech
from .cells import Cell
from .drawing import Drawing
from .errors import BadArgument, option

ROW_MAX_UM = 1000           # dummies included
COUNT_MAX = 2000            # a first bound on fingers and dummies, before the row's length is known
MIRROR_DUMMIES = 5
CENTROID = ("common-centroid", "cc")


def pair(dev="nfet_01v8", w=4, l=1, fingers=4, pattern="ABBA", dummies=1, name="pair"):
    """A differential pair: devices A (DA, GA) and B (DB, GB) on a common source S, body B.

    w and l in um are each finger's; fingers is each device's count. The pattern is tiled
    over units of two fingers that share a drain, or gives the whole row (2 x fingers
    letters). Dummy fingers at each end have gate and outer diffusion on B. The cell is
    returned in memory; Cell.write puts it on disk.
    """
    kind, w, l = _device(dev, w, l)
    fingers = inputs.count("fingers", fingers, 1, COUNT_MAX)
    dummies = inputs.count("dummies", dummies, 0, COUNT_MAX)
    pattern = inputs.text("pattern", pattern)
    name = inputs.name("name", name)
    given, least = {"fingers": fingers, "dummies": dummies}, {"fingers": 1, "dummies": 0}
    _row_length(_pair_fingers, given, least, l)

    letters = patterns.pair_letters(pattern, fingers)
    terminals = {"A": ("S", "DA"), "B": ("S", "DB")}
    items = patterns.plan(letters, terminals, {"A": "GA", "B": "GB"}, "B", dummies)
    patterns.check_drains(items, ["DA", "DB"], [1, 1], "pattern")
    _row_length(_pair_fingers, given, least, l, items)

    d = Drawing(name)
    row = devices.mos_row(d, kind["name"], w, l, items, top_nets=["S", "DA", "DB"], gate_nets=["GA", "GB"],
                          rail_net="B", rail_up={"B"})
    _ports(d, row, ["S", "DA", "DB"], ["GA", "GB"])
    text = netlist.render("pair", name=name, model=kind["model"], w=f"{w:g}", l=f"{l:g}", fingers=fingers,
                          row=_row_text(row), dev=kind["name"], instances=_instances(row, terminals, "B"))
    return Cell(d, text, ["DA", "DB", "GA", "GB", "S", "B"], row=row, items=items, **_body(kind, "B"))


def mirror(dev="pfet_01v8", ratio="1:2:2", pattern="common-centroid", w=2, l=2, fingers=2, dummies=MIRROR_DUMMIES,
           name="mirror"):
    """A current mirror: IN (diode: drain and every gate), OUT1, OUT2, ... on a common source S, body B.

    ratio counts units of each device, the first the input; each unit is fingers fingers
    of w by l um. The fingers stand in one row, in common centroid in couples that share a
    drain, or in the order of pattern, one letter a unit (A the input, B the first output).
    Dummies at each end have gate and both diffusions on S. The cell is returned
    in memory; Cell.write puts it on disk.
    """
    kind, w, l = _device(dev, w, l)
    units = inputs.ratio("ratio", ratio)
    pattern = inputs.text("pattern", pattern)
    fingers = inputs.count("fingers", fingers, 1, COUNT_MAX)
    dummies = inputs.count("dummies", dummies, 0, COUNT_MAX)
    name = inputs.name("name", name)
    given = {"ratio": units, "fingers": fingers, "dummies": dummies}
    least = {"ratio": [1, 1], "fingers": 1, "dummies": 0}
    _row_length(_mirror_fingers, given, least, l)

    if pattern in CENTROID:
        letters = patterns.centroid_fingers(units, fingers)
    else:
        letters = patterns.mirror_row(pattern, units, fingers)
    outputs = [f"OUT{k}" for k in range(1, len(units))]
    drains = ["IN"] + outputs
    terminals = {chr(ord("A") + k): ("S", net) for k, net in enumerate(drains)}
    items = patterns.plan(letters, terminals, {letter: "IN" for letter in terminals}, "S", dummies)
    patterns.check_drains(items, drains, units, "ratio")
    _row_length(_mirror_fingers, given, least, l, items)

    d = Drawing(name)
    row = devices.mos_row(d, kind["name"], w, l, items, top_nets=["S"] + outputs, gate_nets=["IN"], rail_net="B",
                          rail_up=set(), diode="IN")
    _ports(d, row, ["S"] + outputs, ["IN"])
    text = netlist.render("mirror", name=name, model=kind["model"], w=f"{w:g}", l=f"{l:g}", fingers=fingers,
                          units=units, outputs=outputs, row=_row_text(row), dev=kind["name"], ratio=":".join(map(str, units)),
                          instances=_instances(row, terminals, "S"))
    return Cell(d, text, ["IN", *outputs, "S", "B"], row=row, items=items, **_body(kind, "B"))


def _body(kind, net):
    """The body net is the substrate under an nfet row and the n-well of a pfet row."""
    return {"well": net} if kind["nwell"] else {"substrate": net}


def _device(dev, w, l):
    kind = dict(tech.device(inputs.text("dev", dev)), name=dev)
    w = inputs.number("w", w, kind["w_min"], kind["w_max"], grid_um=tech.GRID * tech.DBU)
    l = inputs.number("l", l, kind["l_min"], kind["l_max"], grid_um=tech.GRID * tech.DBU)
    return kind, w, l


def _row_length(fingers_of, given, least, l, items=None):
    """Refuse a row longer than ROW_MAX_UM: first from its count of fingers, then from the plan.

    fingers_of(values) counts the row's fingers, dummies included, for the arguments in values;
    given holds the arguments as called and least each one's least value. The refusal names the
    arguments that make the row long on their own, then, where the row is still long without
    them, each other that adds to it.
    """
    pitch = devices.pitch(l) * tech.DBU
    length = fingers_of(given) * pitch if items is None else devices.length(items, l) * tech.DBU
    if length <= ROW_MAX_UM:
        return
    alone = {k: fingers_of({**least, k: given[k]}) for k in given}
    named = [k for k in given if alone[k] * pitch > ROW_MAX_UM]
    if fingers_of({**given, **{k: least[k] for k in named}}) * pitch > ROW_MAX_UM or not named:
        named += sorted((k for k in given if k not in named and given[k] != least[k]), key=lambda k: -alone[k])
    options = " and ".join(option(k) for k in named)
    raise BadArgument(named[0], f"the row, dummies included, would be {length:.0f} um long; at most {ROW_MAX_UM} um "
                                f"({options} {'make' if len(named) > 1 else 'makes'} it long)")


def _pair_fingers(values):
    return 2 * values["fingers"] + 2 * values["dummies"]


def _mirror_fingers(values):
    return sum(values["ratio"]) * values["fingers"] + 2 * values["dummies"]


def _row_text(row):
    return "".join("d" if f.device == patterns.DUMMY else f.device for f in row.fingers)


def _instances(row, terminals, tie):
    """One schematic instance a finger, left to right: nets, stress and diffusion shares."""
    counts, instances = {}, []
    for finger in row.fingers:
        if finger.device == patterns.DUMMY:
            inner_left = finger.left != finger.gate
            drain, source = (finger.left, finger.right) if inner_left else (finger.right, finger.left)
            prefix, comment = "XDUM", _dummy_comment(finger, tie)
        else:
            source, drain = terminals[finger.device]
            inner_left = finger.left == drain
            prefix, comment = f"X{drain}_", None
        counts[prefix] = counts.get(prefix, 0) + 1
        ad, pd = (finger.left_area, finger.left_perimeter) if inner_left else (finger.right_area, finger.right_perimeter)
        as_, ps = (finger.right_area, finger.right_perimeter) if inner_left else (finger.left_area, finger.left_perimeter)
        instances.append({"name": f"{prefix}{counts[prefix]}", "d": drain, "g": finger.gate, "s": source,
                          "sa": f"{finger.sa:g}", "sb": f"{finger.sb:g}", "ad": f"{ad:.6g}", "as_": f"{as_:.6g}",
                          "pd": f"{pd:.6g}", "ps": f"{ps:.6g}", "comment": comment})
    return instances


def _dummy_comment(finger, tie):
    nets = {finger.left, finger.right}
    if nets == {finger.gate}:
        return f"dummy: gate and both diffusions on {finger.gate}"
    inner = (nets - {finger.gate}).pop()
    return f"dummy: gate and outer diffusion on {finger.gate}, inner diffusion on {inner}"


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
