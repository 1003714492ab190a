from dataclasses import asdict, dataclass, field

from . import tech
from .drawing import um
from .patterns import DUMMY, Break, Gate, Region

R = tech.rule
LICON, MCON, VIA = R("licon"), R("mcon"), R("via")
HALF_LICON, HALF_VIA = LICON // 2, VIA // 2
STRIPE = VIA + 2 * R("m1_via_enclose")          # met1 over a diffusion or a gate: 0.26 um, a via fits
TRACK = 340                                       # met2 track width: a via and 0.095 um each side (m2.5 across)
TRACK_PITCH = 500
CONTACT_TO_DIFF = 300                             # gate licon to diffusion: licon.14 and licon.9 + psdm.5a
FIRST_TOP_TRACK = 400                             # above the diffusion
FIRST_GATE_TRACK = 1000                           # below the diffusion
TAP = LICON + 2 * R("tap_licon_enclose_dir")      # body-tie strip height: 0.41 um
RAIL = LICON + 2 * R("li_licon_enclose_dir")      # met1 rail over it: 0.33 um


def up(value, step=10):
    return -(-value // step) * step


@dataclass
class Finger:
    """One drawn gate and the diffusions beside it; lengths in um, areas in um2."""
    device: str
    gate: str
    left: str
    right: str
    x1: float
    x2: float
    sa: float                 # gate edge to the diffusion's left end
    sb: float                 # gate edge to its right end
    left_area: float          # each diffusion shared equally by the gates beside it, as Magic counts it
    left_perimeter: float
    right_area: float
    right_perimeter: float


@dataclass
class Row:
    """What the row drew: its fingers, the outline and the tracks (nm), for the ports and the schematic."""
    fingers: list = field(default_factory=list)
    box: tuple = ()                               # (left, bottom, right, top) of the rails
    tracks: dict = field(default_factory=dict)    # top and gate: {net: y}; x: (from, to); rail: (bottom y, top y)


def geometry(l):
    """(source/drain width, gate-head width) for a gate length l, both in nm."""
    head = max(l, LICON + 2 * R("poly_licon_enclose") + 2 * tech.GRID)
    sd = max(LICON + 2 * R("licon_gate_space"),            # licon.11 on both sides
             STRIPE + R("m1_space") - l,                   # met1 stripes side by side
             LICON + R("li_space") - l,                    # li stripes side by side
             head + R("poly_space") - l)                   # gate heads side by side
    return up(sd), head


def pitch(l):
    """Finger pitch in nm for a gate length l in um."""
    L = tech.nm(l)
    return geometry(L)[0] + L


def length(items, l):
    """Length of a row of items in nm, from its first diffusion to its last."""
    L = tech.nm(l)
    sd = geometry(L)[0]
    gap = up(R("difftap_space"))
    return sum(sd if isinstance(item, Region) else L if isinstance(item, Gate) else gap for item in items)


def mos_row(d, dev, w, l, items, top_nets, gate_nets, rail_net, rail_up, diode=None):
    """Draw the row of items into the Drawing d, sizes in nm.

    From the bottom up: a body-tie strip under a met1 rail, the gate tracks (met2), the gate
    contacts, the fingers, the source/drain tracks (met2), a second tie strip and rail; met1
    straps join the rails at both ends.
    top_nets: the diffusion nets with a met2 track above, in order from the row up.
    gate_nets: the gate nets with a met2 track below, in order from the row down.
    rail_net: the body net, on both rails. rail_up: diffusion nets whose stripes run
    straight into the rails instead of to a track (the body net, where dummies tie to it).
    diode: a gate net whose diffusions join the gate contacts beside them in li, below the
    row, so that it needs no track above.
    """
    kind = tech.device(dev)
    W, L = tech.nm(w), tech.nm(l)
    sd, head = geometry(L)
    gap = up(R("difftap_space"))
    row = Row()

    # x of every item, left to right
    x, regions, gates, segments, start = 0, [], [], [], 0
    placed = []
    for item in items:
        if isinstance(item, Region):
            regions.append((item.net, x, x + sd))
            placed.append(("region", item, x, x + sd, len(segments)))
            x += sd
        elif isinstance(item, Gate):
            gates.append((item, x, x + L))
            placed.append(("gate", item, x, x + L, len(segments)))
            x += L
        elif isinstance(item, Break):
            segments.append((start, x))
            placed.append(("break", item, x, x + gap, None))
            x += gap
            start = x
    segments.append((start, x))
    right = x
    row.fingers = _fingers(placed, segments, W)
    for finger in row.fingers:
        entry = asdict(finger)
        if finger.device == DUMMY:
            entry["tie"] = entry.pop("gate")
            d.note("dummies", entry)
        else:
            d.note("fingers", entry)

    # diffusion and its implant
    for x1, x2 in segments:
        d.rect("diff.drawing", x1, 0, x2, W)
    for net, x1, x2 in regions:
        d.note("regions", {"net": net, "layer": "diff.drawing", "box": [um(x1), 0.0, um(x2), um(W)],
                           "area": round(um(x2 - x1) * um(W), 6)})
    enclose = R("implant_enclose")
    d.rect(f"{kind['implant']}.drawing", -enclose, -enclose, right + enclose, W + enclose)

    # source/drain contacts: a licon column, li over it, mcons, and a met1 stripe
    enc = R("diff_licon_enclose_dir")
    count = (W - 2 * enc - LICON) // (LICON + R("licon_space")) + 1
    span = count * LICON + (count - 1) * R("licon_space")
    y0 = tech.snap((W - span) // 2)
    licons = [y0 + k * (LICON + R("licon_space")) for k in range(count)]
    li_lo, li_hi = licons[0] - R("li_licon_enclose_dir"), licons[-1] + LICON + R("li_licon_enclose_dir")
    mcount = (li_hi - li_lo - MCON) // (MCON + R("mcon_space")) + 1
    mspan = mcount * MCON + (mcount - 1) * R("mcon_space")
    m0 = li_lo + tech.snap((li_hi - li_lo - mspan) // 2)
    mcons = [m0 + k * (MCON + R("mcon_space")) for k in range(mcount)]
    stripe_lo = mcons[0] - R("m1_mcon_enclose_dir")

    top_y = {net: W + FIRST_TOP_TRACK + k * TRACK_PITCH for k, net in enumerate(top_nets)}
    top_last = W + FIRST_TOP_TRACK + (len(top_nets) - 1) * TRACK_PITCH if top_nets else W
    rail_top = up(top_last + HALF_VIA + R("m1_via_enclose_dir") + R("m1_space") + RAIL // 2, 50)
    gate_y = {net: -FIRST_GATE_TRACK - k * TRACK_PITCH for k, net in enumerate(gate_nets)}
    gate_last = -FIRST_GATE_TRACK - (len(gate_nets) - 1) * TRACK_PITCH if gate_nets else -FIRST_GATE_TRACK + TRACK_PITCH
    rail_bottom = -up(-gate_last + HALF_VIA + R("m1_via_enclose_dir") + R("m1_space") + RAIL // 2, 50)

    head_hi = -CONTACT_TO_DIFF
    head_lo = head_hi - LICON
    pad_lo = head_lo - R("li_licon_enclose_dir") - 40    # li pad a little longer, for li.6
    pad_hi = head_hi + R("li_licon_enclose_dir")

    for net, x1, x2 in regions:
        c = tech.snap((x1 + x2) // 2)
        for y in licons:
            d.rect("licon1.drawing", c - HALF_LICON, y, c + HALF_LICON, y + LICON, net)
        d.rect("li1.drawing", c - HALF_LICON, li_lo, c + HALF_LICON, li_hi, net)
        if net != diode:
            for y in mcons:
                d.rect("mcon.drawing", c - MCON // 2, y, c + MCON // 2, y + MCON, net)
        if net in rail_up:
            d.rect("met1.drawing", c - STRIPE // 2, rail_bottom, c + STRIPE // 2, rail_top, net)
        elif net == diode:
            # to the gate pads of the diode's own fingers beside it; a dummy's pad beside it is on another net
            own = [tech.snap(g1 + L // 2) for item, g1, g2 in gates
                   if (g2 == x1 or g1 == x2) and item.device != DUMMY and item.net == diode]
            d.rect("li1.drawing", c - HALF_LICON, pad_hi, c + HALF_LICON, li_lo, net)
            d.rect("li1.drawing", min(own + [c]) - HALF_LICON, pad_lo, max(own + [c]) + HALF_LICON, pad_hi, net)
        else:
            yt = top_y[net]
            d.rect("met1.drawing", c - STRIPE // 2, stripe_lo, c + STRIPE // 2,
                   yt + HALF_VIA + R("m1_via_enclose_dir"), net)
            d.rect("via.drawing", c - HALF_VIA, yt - HALF_VIA, c + HALF_VIA, yt + HALF_VIA, net)

    # gates: poly over the diffusion, a head below it with licon, li, mcon and a met1 stub
    for item, x1, x2 in gates:
        c = tech.snap(x1 + L // 2)
        net = item.net
        d.rect("poly.drawing", x1, head_lo - R("poly_licon_enclose_dir"), x2, W + up(R("poly_past_diff"), 50), net)
        if L < head:
            half = head // 2
            d.rect("poly.drawing", c - half, head_lo - R("poly_licon_enclose_dir"), c + half,
                   head_hi + R("poly_licon_enclose_dir"), net)
        d.rect("licon1.drawing", c - HALF_LICON, head_lo, c + HALF_LICON, head_hi, net)
        d.rect("li1.drawing", c - HALF_LICON, pad_lo, c + HALF_LICON, pad_hi, net)
        if item.device == DUMMY:
            continue                # joined to the diffusion beside it in li, below
        d.rect("mcon.drawing", c - MCON // 2, head_lo, c + MCON // 2, head_hi, net)
        yg = gate_y[net]
        d.rect("met1.drawing", c - STRIPE // 2, yg - HALF_VIA - R("m1_via_enclose_dir"), c + STRIPE // 2,
               head_hi + R("m1_mcon_enclose_dir"), net)
        d.rect("via.drawing", c - HALF_VIA, yg - HALF_VIA, c + HALF_VIA, yg + HALF_VIA, net)

    # the dummies at each end: their gates and the tie diffusions beside them join in one li bar
    actives = [at for at, (item, _, _) in enumerate(gates) if item.device != DUMMY]
    active_edges = {x for at in actives for x in gates[at][1:]}
    ends = [gates[:actives[0]], gates[actives[-1] + 1:]] if actives else [gates]
    for zone in ends:
        if not zone:
            continue
        net = zone[0][0].net
        lo, hi = zone[0][1], zone[-1][2]
        xs = [tech.snap(x1 + L // 2) for _, x1, _ in zone]
        for rnet, x1, x2 in regions:
            # the diffusion that a dummy shares with an active finger stays out: its li would pass that finger's gate pad
            if rnet == net and x2 >= lo - sd and x1 <= hi + sd and x1 not in active_edges and x2 not in active_edges:
                rc = tech.snap((x1 + x2) // 2)
                xs.append(rc)
                d.rect("li1.drawing", rc - HALF_LICON, pad_lo, rc + HALF_LICON, li_lo, net)
        d.rect("li1.drawing", min(xs) - HALF_LICON, pad_lo, max(xs) + HALF_LICON, pad_hi, net)

    # npc over every gate contact
    heads = [tech.snap(x1 + L // 2) for _, x1, _ in gates]
    npc = R("npc_enclose")
    d.rect("npc.drawing", min(heads) - HALF_LICON - npc, head_lo - npc, max(heads) + HALF_LICON + npc, head_hi + npc)

    # body straps at both ends
    first = tech.snap((regions[0][1] + regions[0][2]) // 2) - STRIPE // 2
    last = tech.snap((regions[-1][1] + regions[-1][2]) // 2) + STRIPE // 2
    step = STRIPE + R("m1_space")
    straps = (first - step + STRIPE // 2, last + step - STRIPE // 2)
    outer_lo, outer_hi = straps[0] - STRIPE // 2, straps[1] + STRIPE // 2
    for c in straps:
        d.rect("met1.drawing", c - STRIPE // 2, rail_bottom, c + STRIPE // 2, rail_top, rail_net)

    # met2 tracks over the whole row
    track_lo, track_hi = first, last
    for net, y in list(top_y.items()) + list(gate_y.items()):
        d.rect("met2.drawing", track_lo, y - TRACK // 2, track_hi, y + TRACK // 2, net, track=f"met2:{y * tech.DBU:.3f}")

    # body ties: a strip of tap under each rail
    for y in (rail_bottom, rail_top):
        body_tie(d, kind, outer_lo, outer_hi, y, rail_net)

    if kind["nwell"]:
        margin = R("nwell_ntap_enclose") + 20
        d.rect("nwell.drawing", outer_lo - margin, rail_bottom - TAP // 2 - margin,
               outer_hi + margin, rail_top + TAP // 2 + margin)

    row.box = (outer_lo, rail_bottom - RAIL // 2, outer_hi, rail_top + RAIL // 2)
    row.tracks = {"top": top_y, "gate": gate_y, "x": (track_lo, track_hi), "rail": (rail_bottom, rail_top)}
    return row


def _fingers(placed, segments, W):
    """Each gate with its sa, sb and its share of the diffusions beside it."""
    beside = {}
    for at, (what, _, x1, x2, _) in enumerate(placed):
        if what == "region":
            gates = sum(0 <= k < len(placed) and placed[k][0] == "gate" for k in (at - 1, at + 1))
            beside[at] = gates
    fingers = []
    for at, (what, item, x1, x2, segment) in enumerate(placed):
        if what != "gate":
            continue
        lo, hi = segments[segment]
        shares = []
        for k in (at - 1, at + 1):
            _, region, r1, r2, _ = placed[k]
            area = (r2 - r1) * W / beside[k]
            perimeter = 2 * ((r2 - r1) + W) / beside[k]
            shares.append((region.net, area * 1e-6, perimeter * 1e-3))
        (left, left_area, left_perimeter), (right, right_area, right_perimeter) = shares
        fingers.append(Finger(item.device, item.net, left, right, um(x1), um(x2), um(x1 - lo), um(hi - x2),
                              round(left_area, 6), round(left_perimeter, 6), round(right_area, 6), round(right_perimeter, 6)))
    return fingers


def body_tie(d, kind, x1, x2, y, net):
    """A horizontal tap strip centred on y from x1 to x2, contacted along its length, with li and a met1 rail."""
    t1, t2 = y - TAP // 2, y + TAP // 2
    d.rect("tap.drawing", x1, t1, x2, t2, net)
    enclose = R("implant_enclose")
    d.rect(f"{kind['tie']}.drawing", x1 - enclose, t1 - enclose, x2 + enclose, t2 + enclose)
    pitch = LICON + R("licon_space")
    inner = x2 - x1 - 2 * R("tap_licon_enclose_dir")
    count = (inner - LICON) // pitch + 1
    first = x1 + tech.snap((x2 - x1 - (count * LICON + (count - 1) * R("licon_space"))) // 2)
    for k in range(count):
        d.rect("licon1.drawing", first + k * pitch, y - HALF_LICON, first + k * pitch + LICON, y + HALF_LICON, net)
    li1, li2 = first - R("li_licon_enclose_dir"), first + (count - 1) * pitch + LICON + R("li_licon_enclose_dir")
    d.rect("li1.drawing", li1, y - HALF_LICON, li2, y + HALF_LICON, net)
    mpitch = MCON + R("mcon_space")
    mcount = (li2 - li1 - MCON) // mpitch + 1
    mfirst = li1 + tech.snap((li2 - li1 - (mcount * MCON + (mcount - 1) * R("mcon_space"))) // 2)
    for k in range(mcount):
        d.rect("mcon.drawing", mfirst + k * mpitch, y - MCON // 2, mfirst + k * mpitch + MCON, y + MCON // 2, net)
    d.rect("met1.drawing", x1, y - RAIL // 2, x2, y + RAIL // 2, net)
