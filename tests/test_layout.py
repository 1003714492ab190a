import json
import re

import pytest

import brucell
from brucell import devices, prims, readback, tech


def letters(cell):
    """Fingers of a pair by device: A are gated by GA, B by GB."""
    found = readback.fingers(cell.gds)
    return {letter: [f for f in found if f.net == f"G{letter}"] for letter in "AB"}, found


def mirror_devices(cell):
    """Active fingers of a mirror by the drain beside them."""
    groups = {}
    for f in readback.fingers(cell.gds):
        if f.net == "IN":
            groups.setdefault(f.left if f.right == "S" else f.right, []).append(f)
    return groups


# CENTROIDS

@pytest.mark.parametrize("cell", ["abba", "balanced"])
def test_matched_pairs_share_their_centroid(drawn, cell):
    groups, _ = letters(drawn[cell])
    (ax, ay), (bx, by) = readback.centroid(groups["A"]), readback.centroid(groups["B"])
    assert abs(ax - bx) < 0.01 and abs(ay - by) < 0.01


def test_abab_centroids_are_two_pitches_apart(drawn):
    groups, found = letters(drawn["abab"])
    assert [f.net for f in found[1:5]] == ["GA", "GA", "GB", "GB"]     # units of two fingers
    ax, _ = readback.centroid(groups["A"])
    bx, _ = readback.centroid(groups["B"])
    assert bx - ax == pytest.approx(2 * devices.pitch(1) * tech.DBU, abs=0.001)


@pytest.mark.parametrize("cell, wanted", [("abba", {"GA": 4, "GB": 4, "B": 2}), ("abab", {"GA": 4, "GB": 4, "B": 2}),
                                          ("balanced", {"GA": 4, "GB": 4, "B": 4})])
def test_the_pair_has_the_fingers_requested(drawn, cell, wanted):
    found = readback.fingers(drawn[cell].gds)
    assert {net: sum(f.net == net for f in found) for net in {f.net for f in found}} == wanted


@pytest.mark.parametrize("cell, counts", [("mirror", {"IN": 2, "OUT1": 4, "OUT2": 4}), ("mirror_min", {"IN": 4, "OUT1": 4})])
def test_the_mirror_has_its_units_in_common_centroid(drawn, cell, counts):
    groups = mirror_devices(drawn[cell])
    assert {drain: len(group) for drain, group in groups.items()} == counts
    centres = [readback.centroid(group)[0] for group in groups.values()]
    assert max(centres) - min(centres) < 0.01
    assert sum(f.net == "S" for f in readback.fingers(drawn[cell].gds)) == 2 * prims.MIRROR_DUMMIES


# DRAINS

@pytest.mark.parametrize("cell", ["abba", "abab", "balanced"])
def test_the_drains_of_a_pair_are_equal_in_area_and_perimeter(drawn, cell):
    totals = readback.by_net(readback.diffusions(drawn[cell].gds))
    da, db = totals["DA"], totals["DB"]
    assert db.area == pytest.approx(da.area, rel=0.01) and db.perimeter == pytest.approx(da.perimeter, rel=0.01)


@pytest.mark.parametrize("cell, units", [("mirror", {"IN": 1, "OUT1": 2, "OUT2": 2}), ("mirror_min", {"IN": 1, "OUT1": 1})])
def test_the_drains_of_a_mirror_are_equal_per_unit(drawn, cell, units):
    totals = readback.by_net(readback.diffusions(drawn[cell].gds))
    for net, count in units.items():
        assert totals[net].area / count == pytest.approx(totals["IN"].area, rel=0.01)
        assert totals[net].perimeter / count == pytest.approx(totals["IN"].perimeter, rel=0.01)


def test_the_specifications_pair_drains_are_what_the_hand_gives(drawn):
    # AA BB BB AA: each drain is two regions between fingers of its own device, 0.28 x 4 um each
    sd, _ = devices.geometry(tech.nm(1))
    totals = readback.by_net(readback.diffusions(drawn["abba"].gds))
    assert sd == 280
    assert totals["DA"].regions == 2
    assert totals["DA"].area == pytest.approx(2 * 0.28 * 4, abs=1e-6)
    assert totals["DA"].perimeter == pytest.approx(2 * 2 * (0.28 + 4), abs=1e-6)


# STRESS IN THE SCHEMATIC

def instances(cell):
    found = []
    for line in cell.spice.read_text().splitlines():
        if line.startswith("X"):
            fields = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append((line.split()[0], line.split()[1:5], {k: float(v) for k, v in fields.items()}))
    return found


@pytest.mark.parametrize("cell", ["abba", "balanced", "mirror", "mirror_min"])
def test_each_finger_of_the_schematic_carries_the_drawn_sa_and_sb(drawn, cell):
    gds = [f for f in readback.fingers(drawn[cell].gds)]
    spice = instances(drawn[cell])
    assert len(spice) == len(gds)
    for finger, (_, _, values) in zip(sorted(gds, key=lambda f: f.x1), spice):
        assert values["sa"] == pytest.approx(finger.sa, abs=0.001)
        assert values["sb"] == pytest.approx(finger.sb, abs=0.001)


@pytest.mark.parametrize("cell, nets", [("abba", ["DA", "DB", "S", "B"]), ("mirror", ["IN", "OUT1", "OUT2", "S"])])
def test_the_schematic_shares_of_diffusion_add_up_to_the_drawn_regions(drawn, cell, nets):
    totals = readback.by_net(readback.diffusions(drawn[cell].gds))
    area, perimeter = {}, {}
    for _, (d, _, s, _), values in instances(drawn[cell]):
        for net, a, p in ((d, values["ad"], values["pd"]), (s, values["as"], values["ps"])):
            area[net] = area.get(net, 0) + a
            perimeter[net] = perimeter.get(net, 0) + p
    for net in nets:
        assert area[net] == pytest.approx(totals[net].area, abs=1e-4), net
        assert perimeter[net] == pytest.approx(totals[net].perimeter, abs=1e-3), net


def test_the_balanced_row_gives_both_devices_the_same_stress(drawn):
    groups, _ = letters(drawn["balanced"])
    assert readback.stress(groups["A"]) == pytest.approx(readback.stress(groups["B"]), rel=1e-6)


def test_the_specifications_pair_puts_more_stress_on_a(drawn):
    groups, _ = letters(drawn["abba"])
    assert readback.stress(groups["A"]) > 1.1 * readback.stress(groups["B"])


# TRACKS

def tracks(cell):
    record = json.loads(cell.nets.read_text())
    return {s["net"]: float(s["track"].split(":")[1]) for s in record["segments"] if s["track"]}


def test_the_source_track_stands_between_the_poly_ends_and_the_drains(drawn):
    y = tracks(drawn["abba"])
    assert 4 < y["S"] < y["DA"] < y["DB"]               # diffusion top at 4 um
    assert y["GA"] < 0 and y["GB"] < 0


def test_the_mirror_input_has_no_track_beside_its_outputs(drawn):
    y = tracks(drawn["mirror"])
    assert y["IN"] < 0 < y["S"] < y["OUT1"] < y["OUT2"]
    record = json.loads(drawn["mirror"].nets.read_text())
    above = [s for s in record["segments"] if s["net"] == "IN" and s["layer"] in ("met1.drawing", "met2.drawing")
             and max(p[1] for p in s["points"]) > 0]
    assert above == []


# NET RECORD

def test_the_net_record_holds_every_region_pin_and_dummy(drawn):
    for cell, pins in (("abba", {"DA", "DB", "GA", "GB", "S", "B"}), ("mirror", {"IN", "OUT1", "OUT2", "S", "B"})):
        record = json.loads(drawn[cell].nets.read_text())
        regions = readback.diffusions(drawn[cell].gds)
        assert sorted((r["net"], round(r["box"][0], 3)) for r in record["regions"]) == \
               sorted((r.net, round(r.x1, 3)) for r in regions)
        assert {p["net"] for p in record["pins"]} == pins
        dummies = [f for f in readback.fingers(drawn[cell].gds) if f.net in ("B", "S")]
        assert len(record["dummies"]) == len(dummies) == (2 if cell == "abba" else 2 * prims.MIRROR_DUMMIES)
        assert all(d["tie"] == dummies[0].net for d in record["dummies"])
        for segment in record["segments"]:
            assert segment["layer"] in tech.LAYERS and len(segment["points"]) == 4


def test_the_same_input_gives_a_byte_identical_gds(tmp_path):
    first = brucell.pair().write(tmp_path / "one" / "gds").gds.read_bytes()
    second = brucell.pair().write(tmp_path / "two" / "gds").gds.read_bytes()
    assert first == second


def test_the_spice_lists_each_device_and_says_what_the_dummies_are_tied_to(drawn):
    text = drawn["abba"].spice.read_text()
    assert ".subckt abba DA DB GA GB S B" in text
    assert len(re.findall(r"^XDA_\d DA GA S B sky130_fd_pr__nfet_01v8 W=4 L=1 ", text, re.M)) == 4
    assert text.count("* dummy: gate and outer diffusion on B, inner diffusion on S\nXDUM") == 2
    mirror = drawn["mirror"].spice.read_text()
    assert mirror.count("* dummy: gate and both diffusions on S\nXDUM") == 2 * prims.MIRROR_DUMMIES
    assert len(re.findall(r"^XDUM\d+ S S S B ", mirror, re.M)) == 2 * prims.MIRROR_DUMMIES


@pytest.mark.parametrize("l_um, ruling", [(0.15, "gate heads"), (1.0, "licon.11")])
def test_the_finger_pitch_takes_the_largest_need(l_um, ruling):
    sd, head = devices.geometry(tech.nm(l_um))
    heads = head + tech.rule("poly_space") - tech.nm(l_um)
    contacts = tech.rule("licon") + 2 * tech.rule("licon_gate_space")
    if ruling == "gate heads":       # a short gate: its widened head sets the pitch
        assert heads > contacts and sd == devices.up(heads)
    else:                            # a long gate: the contacts beside it do
        assert contacts > heads and sd == devices.up(contacts)


# NETS APART ON LOCAL INTERCONNECT

def li_by_net(cell):
    import klayout.db as db
    found = {}
    for shape in cell.drawing.record:
        if shape["layer"] == "li1.drawing":
            (x1, y1), _, (x2, y2), _ = shape["points"]
            box = db.Box(round(x1 / tech.DBU), round(y1 / tech.DBU), round(x2 / tech.DBU), round(y2 / tech.DBU))
            found.setdefault(shape["net"], db.Region()).insert(box)
    return found


@pytest.mark.parametrize("keywords", [
    {"dev": "pfet_01v8", "ratio": "1:1", "w": 4, "l": 4, "fingers": 1, "pattern": "AB", "dummies": 1},
    {"dev": "nfet_01v8", "ratio": "1:8:1", "w": 2, "l": 2, "fingers": 2, "pattern": "BBBBACBBBB", "dummies": 0},
    {"dev": "pfet_01v8", "ratio": "1:2:2"},
])
def test_no_two_nets_touch_on_local_interconnect(keywords):
    # a diode's drain beside a dummy once reached the dummy's gate pad on li, which shorted IN to S
    nets = li_by_net(prims.mirror(**keywords))
    names = sorted(nets)
    for k, first in enumerate(names):
        for second in names[k + 1:]:
            assert nets[first].interacting(nets[second]).is_empty(), (first, second)
