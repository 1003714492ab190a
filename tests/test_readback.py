import klayout.db as db
import pytest

from brucell import readback, tech


def draw(path, boxes, labels=()):
    """A one-cell GDS: boxes as (layer, x1, y1, x2, y2) and li1 labels as (text, x, y), all in nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("T")
    for name, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.Box(x1, y1, x2, y2))
    for text, x, y in labels:
        cell.shapes(layout.layer(*tech.layer("li1.label"))).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def contact(net, x1, x2, y1=300, y2=700):
    """licon, li1 and a label on a source/drain region or a gate head."""
    middle = (x1 + x2) // 2
    return [("licon1.drawing", middle - 50, y1, middle + 50, y2), ("li1.drawing", middle - 60, y1, middle + 60, y2)], \
        (net, middle, (y1 + y2) // 2)


def row(path, diffusions, gates, regions=(), extra=()):
    """Diffusion boxes (x1, x2) 1 um wide, poly gates (x1, x2) from -0.5 to 1.3 um, labelled regions (net, x1, x2)."""
    boxes = [("diff.drawing", x1, 0, x2, 1000) for x1, x2 in diffusions]
    boxes += [("poly.drawing", x1, -500, x2, 1300) for x1, x2 in gates]
    labels = []
    for net, x1, x2 in regions:
        shapes, label = contact(net, x1, x2)
        boxes += shapes
        labels.append(label)
    return draw(path, boxes + list(extra), labels)


def near(value):
    return pytest.approx(value, abs=1e-6)


# SA AND SB

THREE = [(300, 450), (800, 950), (1500, 1650)]


def test_three_gates_on_one_diffusion(tmp_path):
    gds = row(tmp_path / "three.gds", [(0, 2000)], THREE,
              [("A", 0, 300), ("B", 450, 800), ("C", 950, 1500), ("D", 1650, 2000)])
    found = readback.fingers(gds)
    assert [(f.left, f.right) for f in found] == [("A", "B"), ("B", "C"), ("C", "D")]
    assert [f.sa for f in found] == [near(0.3), near(0.8), near(1.5)]
    assert [f.sb for f in found] == [near(1.55), near(1.05), near(0.35)]


def test_a_mirrored_row_swaps_sa_and_sb(tmp_path):
    mirrored = [(2000 - x2, 2000 - x1) for x1, x2 in reversed(THREE)]
    found = readback.fingers(row(tmp_path / "mirrored.gds", [(0, 2000)], mirrored))
    assert [f.sa for f in found] == [near(0.35), near(1.05), near(1.55)]
    assert [f.sb for f in found] == [near(1.5), near(0.8), near(0.3)]


def test_a_broken_diffusion_ends_sa_and_sb_at_the_break(tmp_path):
    found = readback.fingers(row(tmp_path / "broken.gds", [(0, 1000), (1270, 2500)], [(300, 450), (1700, 1850)]))
    assert [(f.sa, f.sb) for f in found] == [(near(0.3), near(0.55)), (near(0.43), near(0.65))]


def test_diffusions_that_touch_are_one_and_a_gap_of_one_nm_is_not(tmp_path):
    gates = [(300, 450), (1300, 1450)]
    joined = readback.fingers(row(tmp_path / "joined.gds", [(0, 1000), (1000, 2000)], gates))
    assert [(f.sa, f.sb) for f in joined] == [(near(0.3), near(1.55)), (near(1.3), near(0.55))]
    apart = readback.fingers(row(tmp_path / "apart.gds", [(0, 1000), (1001, 2000)], gates))
    assert [(f.sa, f.sb) for f in apart] == [(near(0.3), near(0.55)), (near(0.299), near(0.55))]


def test_a_butting_tap_lengthens_sa(tmp_path):
    tap = [("tap.drawing", -400, 0, 0, 1000)]
    found = readback.fingers(row(tmp_path / "tap.gds", [(0, 1000)], [(300, 450)], extra=tap))
    assert (found[0].sa, found[0].sb) == (near(0.7), near(0.55))


@pytest.mark.parametrize("notch_y, name", [((0, 500), "low"), ((500, 1000), "high")])
def test_a_notched_diffusion_combines_as_bsim4_does(tmp_path, notch_y, name):
    # half the width sees sa 0.8 um, half 0.3 um: 1/(sa + 0.075) = 0.5/0.875 + 0.5/0.375, so sa = 0.45 um
    notch = [("diff.drawing", -500, notch_y[0], 0, notch_y[1])]
    found = readback.fingers(row(tmp_path / f"{name}.gds", [(0, 2000)], [(300, 450)], extra=notch))
    assert (found[0].sa, found[0].sb) == (near(0.45), near(1.55))


def test_the_end_finger_of_a_row_like_the_old_pair(tmp_path):
    # 10 fingers of L 1 um at a pitch of 1.28 um with 0.28 um regions: the row is 13.08 um long,
    # so the first finger has sa 0.28 um and sb 13.08 - 1.28 = 11.80 um
    gates = [(280 + 1280 * k, 1280 + 1280 * k) for k in range(10)]
    found = readback.fingers(row(tmp_path / "pair.gds", [(0, 13080)], gates))
    assert (found[0].sa, found[0].sb) == (near(0.28), near(11.8))
    assert (found[-1].sa, found[-1].sb) == (near(11.8), near(0.28))
    assert (found[4].sa, found[4].sb) == (near(5.4), near(6.68))


def test_a_gate_with_no_diffusion_beside_it_fails(tmp_path):
    gds = row(tmp_path / "edge.gds", [(0, 1000)], [(850, 1100)])
    with pytest.raises(readback.ReadError, match="no diffusion on its left or right"):
        readback.fingers(gds)


def test_a_slanted_diffusion_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("T")
    cell.shapes(layout.layer(*tech.layer("diff.drawing"))).insert(
        db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2500, 1000), db.Point(0, 1000)]))
    cell.shapes(layout.layer(*tech.layer("poly.drawing"))).insert(db.Box(300, -500, 450, 1300))
    layout.write(str(tmp_path / "slant.gds"))
    with pytest.raises(readback.ReadError, match="slanted"):
        readback.fingers(tmp_path / "slant.gds")


# SOURCE AND DRAIN REGIONS

def test_regions_carry_their_net_area_and_whole_perimeter(tmp_path):
    gds = row(tmp_path / "three.gds", [(0, 2000)], THREE,
              [("A", 0, 300), ("B", 450, 800), ("A", 950, 1500), ("D", 1650, 2000)])
    regions = readback.diffusions(gds)
    assert [(r.net, r.area, r.perimeter) for r in regions] == [
        ("A", near(0.3), near(2.6)), ("B", near(0.35), near(2.7)), ("A", near(0.55), near(3.1)), ("D", near(0.35), near(2.7))]
    totals = readback.by_net(regions)
    assert totals["A"] == readback.Total(near(0.85), near(5.7), 2)
    assert set(totals) == {"A", "B", "D"}


def test_an_unlabelled_region_still_gets_a_net(tmp_path):
    regions = readback.diffusions(row(tmp_path / "bare.gds", [(0, 1000)], [(300, 450)], [("A", 0, 300)]))
    assert regions[0].net == "A" and regions[1].net.startswith("$")


def test_an_l_shaped_region_is_one_region(tmp_path):
    extra = [("diff.drawing", -500, 0, 0, 500)]
    regions = readback.diffusions(row(tmp_path / "l.gds", [(0, 1000)], [(300, 450)], [("A", 0, 300)], extra))
    assert regions[0].net == "A"
    assert (regions[0].area, regions[0].perimeter) == (near(0.3 + 0.25), near(2 * (0.8 + 1.0)))


# GROUPS

def test_the_stress_term_by_hand(tmp_path):
    found = readback.fingers(row(tmp_path / "three.gds", [(0, 2000)], THREE))
    hand = (1 / 0.375 + 1 / 1.625 + 1 / 0.875 + 1 / 1.125 + 1 / 1.575 + 1 / 0.425) / 3
    assert readback.stress(found) == pytest.approx(hand, rel=1e-9)
    assert readback.stress(found[1:2]) == pytest.approx(1 / 0.875 + 1 / 1.125, rel=1e-9)


def test_an_empty_group_fails():
    with pytest.raises(readback.ReadError, match="no finger"):
        readback.stress([])


# BAD FILES

@pytest.mark.parametrize("read", [readback.fingers, readback.diffusions])
def test_a_missing_gds_fails_clearly(tmp_path, read):
    with pytest.raises(readback.ReadError, match="no such GDS"):
        read(tmp_path / "none.gds")


@pytest.mark.parametrize("read", [readback.fingers, readback.diffusions])
def test_a_garbled_gds_fails_clearly(tmp_path, read):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage that is not a stream")
    with pytest.raises(readback.ReadError, match="not a readable GDS"):
        read(bad)


def test_a_gds_cut_short_fails_clearly(tmp_path):
    whole = row(tmp_path / "whole.gds", [(0, 2000)], THREE).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(readback.ReadError, match="not a readable GDS"):
        readback.fingers(cut)
