from . import cells, devices, inputs, netlist, prims, tech
from .errors import BadArgument

# Subcells drawn by the primitives, each with the primitive's own keywords
PRIMITIVES = {
    "pair": ("pair", "n", {"dev": "nfet_01v8", "w": 4, "l": 1, "fingers": 4, "pattern": "ABBABAAB", "dummies": 1}),
    "load": ("pair", "n", {"dev": "nfet_01v8", "w": 1, "l": 2, "fingers": 4, "pattern": "ABBABAAB", "dummies": 0}),
    "top": ("pair", "p", {"dev": "pfet_01v8", "w": 4, "l": 4, "fingers": 6, "pattern": "ABBAABBABAAB", "dummies": 1}),
    "pbias": ("mirror", "p", {"dev": "pfet_01v8", "ratio": "1:1", "w": 4, "l": 4, "fingers": 1, "pattern": "AB",
                              "dummies": 1}),
    "nbias": ("mirror", "n", {"dev": "nfet_01v8", "ratio": "1:8:1", "w": 2, "l": 2, "fingers": 2,
                              "pattern": "BBBBACBBBB", "dummies": 0}),
}

# Lone devices: the cascodes, the two cascode-bias diodes and the feed of VCN
LONE = {
    "casp": ("p", {"dev": "pfet_01v8", "w": 4, "l": 1}),
    "casn": ("n", {"dev": "nfet_01v8", "w": 4, "l": 1}),
    "vcp": ("p", {"dev": "pfet_01v8", "w": 0.42, "l": 6}),
    "vcn": ("n", {"dev": "nfet_01v8", "w": 0.42, "l": 10}),
    "feed": ("p", {"dev": "pfet_01v8", "w": 4, "l": 4}),
}

# parts of each mirror's ratio: the input and its outputs, as the template wires them
RATIO_PARTS = {"pbias": 2, "nbias": 3}
ROLES = {**{role: keys for role, (_, _, keys) in PRIMITIVES.items()}, **{role: keys for role, (_, keys) in LONE.items()}}


def ota(sizes=None, out=None, name="ota"):
    """The folded-cascode OTA as one SPICE subcircuit, ports INP INN OUT VDD VSS IBIAS, written to out.

    sizes maps a role (pair, load, top, pbias, nbias, casp, casn, vcp, vcn) to keywords that
    replace its defaults: the primitive's own (dev, w, l, fingers, pattern, dummies, ratio)
    or, for a lone device, dev, w and l. The pair, the load, the top sources and both bias mirrors are drawn
    by the primitives in memory, so each finger keeps its drawn sa and sb. Only the SPICE
    file is written; the OTA has no layout yet.
    """
    name = inputs.name("name", name)
    spice = cells.outputs(out, name).spice
    text = ota_text(sizes, name)
    inputs.write_all([(spice, text)])
    return spice


def ota_text(sizes=None, name="ota"):
    """The OTA's SPICE text, held in memory: its subcircuit and those of its primitives."""
    name = inputs.name("name", name)
    chosen = _sizes(sizes)
    subcells, roles = [], {}
    for role, (primitive, channel, _) in PRIMITIVES.items():
        keys = chosen[role]
        _channel(role, keys["dev"], channel)
        if role in RATIO_PARTS:
            _ratio_parts(role, keys["ratio"])
        draw = prims.pair if primitive == "pair" else prims.mirror
        cell = f"{name}_{role}"
        try:
            drawn = draw(name=cell, **keys)
        except BadArgument as problem:
            raise BadArgument("sizes", f"{role}.{problem.argument}: {problem.problem}") from None
        subcells.append(drawn.spice.rstrip("\n"))
        roles[role] = cell
    lone = {role: _lone(role, chosen[role], channel) for role, (channel, _) in LONE.items()}
    text = netlist.render("ota", name=name, subcells=subcells, cells=roles, lone=lone,
                          pbias=chosen["pbias"], nbias=chosen["nbias"])
    return text


def _sizes(sizes):
    if sizes is None:
        sizes = {}
    if not isinstance(sizes, dict):
        raise BadArgument("sizes", f"{inputs.shown(sizes)} is not a mapping of role to keywords")
    chosen = {}
    for role in sizes:
        if role not in ROLES:
            raise BadArgument("sizes", f"{inputs.shown(role)} is not a role; roles: {', '.join(ROLES)}")
    for role, defaults in ROLES.items():
        given = sizes.get(role, {})
        if not isinstance(given, dict):
            raise BadArgument("sizes", f"{role}: {inputs.shown(given)} is not a mapping of keyword to value")
        for key in given:
            if key not in defaults:
                raise BadArgument("sizes", f"{role}: {inputs.shown(key)} is not one of its keywords ({', '.join(defaults)})")
        chosen[role] = {**defaults, **given}
    return chosen


def _channel(role, dev, channel):
    try:
        kind = tech.device(inputs.text("dev", dev))
    except BadArgument as problem:
        raise BadArgument("sizes", f"{role}.dev: {problem.problem}") from None
    if kind["nwell"] != (channel == "p"):
        raise BadArgument("sizes", f"{role}.dev: {dev} is not a {channel}-channel device, which the {role} needs")
    return kind


def _ratio_parts(role, ratio):
    try:
        units = inputs.ratio("ratio", ratio)
    except BadArgument as problem:
        raise BadArgument("sizes", f"{role}.ratio: {problem.problem}") from None
    if len(units) != RATIO_PARTS[role]:
        raise BadArgument("sizes", f"{role}.ratio: {ratio} has {len(units)} parts; the OTA wires {RATIO_PARTS[role]}")


def _lone(role, keys, channel):
    """One finger as a row would draw it alone: its sa, sb and end diffusions."""
    kind = _channel(role, keys["dev"], channel)
    try:
        w = inputs.number("w", keys["w"], kind["w_min"], kind["w_max"], grid_um=tech.GRID * tech.DBU)
        l = inputs.number("l", keys["l"], kind["l_min"], kind["l_max"], grid_um=tech.GRID * tech.DBU)
    except BadArgument as problem:
        raise BadArgument("sizes", f"{role}.{problem.argument}: {problem.problem}") from None
    end = devices.geometry(tech.nm(l))[0] * tech.DBU
    return {"model": kind["model"], "w": f"{w:g}", "l": f"{l:g}", "sa": f"{end:g}", "sb": f"{end:g}",
            "area": f"{w * end:.6g}", "perimeter": f"{2 * (w + end):.6g}"}
