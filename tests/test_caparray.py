import json
import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from brucell import capacitors, cli, plates, tech
from brucell.sizing import mim

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
EXAMPLE = ["caparray", "--unit", "cap_mim_m3_1", "--groups", "int=10,sw=1,trim=1,2,4,8", "--pattern", "cc",
           "--dummies", "ring"]
WANTED = {"int": 10, "sw": 1, "trim0": 1, "trim1": 2, "trim2": 4, "trim3": 8}


def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    out = tmp_path_factory.mktemp("caparray") / "gds"
    assert cli.main(EXAMPLE + ["-o", str(out)]) == 0
    return out / "caparray.gds"


def by_group(found):
    groups = {}
    for c in found:
        groups.setdefault(c.top[:-4] if c.top.endswith("_top") else c.top, []).append(c)
    return groups


def centre_of(found):
    """Middle of the grid of capms, ring included: the array's centre."""
    xs, ys = sorted({c.x for c in found}), sorted({c.y for c in found})
    return (xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2


def centroid(group):
    return sum(c.x for c in group) / len(group), sum(c.y for c in group) / len(group)


# READ BACK FROM THE GDS

def test_each_group_has_its_count_on_its_own_nets(example):
    found = plates.capacitors(example)
    groups = by_group(found)
    assert {g: len(units) for g, units in groups.items() if g != "VSS"} == WANTED
    for group, units in groups.items():
        bottom = "VSS" if group == "VSS" else f"{group}_bot"
        assert {c.bottom for c in units} == {bottom}, group


def test_every_even_group_and_the_centre_group_are_centred(example):
    found = plates.capacitors(example)
    x0, y0 = centre_of(found)
    for group, units in by_group(found).items():
        if group in ("VSS", "trim0"):
            continue
        x, y = centroid(units)
        assert abs(x - x0) <= 0.01 and abs(y - y0) <= 0.01, group
    sw = by_group(found)["sw"][0]
    assert (sw.x, sw.y) == pytest.approx((x0, y0), abs=1e-6)


def test_the_other_odd_group_is_one_row_pitch_from_the_centre(example):
    # by hand: a 10 um capm, 0.14 um of met3 round it, 1.2 um between bottom plates (capm.2b)
    found = plates.capacitors(example)
    x0, y0 = centre_of(found)
    x, y = centroid(by_group(found)["trim0"])
    assert abs(x - x0) <= 0.01
    assert abs(y - y0) == pytest.approx(10 + 2 * 0.14 + 1.2, abs=1e-6)


def test_the_report_states_each_offset(tmp_path, capsys):
    assert cli.main(EXAMPLE + ["-o", str(tmp_path / "gds")]) == 0
    said = capsys.readouterr().out
    assert "trim0: 1 unit, centroid 11.480 um from the centre (offset 0.000, -11.480 um)" in said
    assert "sw: 1 unit, at the centre" in said
    record = json.loads((tmp_path / "gds" / "caparray.nets.json").read_text())
    offsets = {g["group"]: g["offset"] for g in record["groups"]}
    assert offsets["trim0"] == [0.0, -11.48] and offsets["int"] == [0.0, 0.0]


def test_the_reported_size_is_the_drawn_box():
    cell = capacitors.caparray()
    box = cell.top.dbbox()
    assert f"cell {box.width():.2f} x {box.height():.2f} um" in cell.report[0]


def test_the_dummy_ring_is_complete(example):
    found = plates.capacitors(example)
    xs, ys = sorted({c.x for c in found}), sorted({c.y for c in found})
    outer = [c for c in found if c.x in (xs[0], xs[-1]) or c.y in (ys[0], ys[-1])]
    assert len(outer) == 2 * len(xs) + 2 * len(ys) - 4
    assert all(c.top == "VSS" and c.bottom == "VSS" for c in outer)
    assert len(found) == len(xs) * len(ys)


def test_no_dummies_leaves_no_ring(tmp_path):
    found = plates.capacitors(capacitors.caparray(groups="a=2,b=1", dummies="none", size=5).write(tmp_path / "gds").gds)
    assert sorted(c.top for c in found) == ["a_top", "a_top", "b_top"]


def test_no_top_plate_is_exposed(example):
    assert plates.exposures(example) == []


def test_the_same_input_gives_a_byte_identical_gds(tmp_path):
    first = capacitors.caparray().write(tmp_path / "one" / "gds").gds.read_bytes()
    second = capacitors.caparray().write(tmp_path / "two" / "gds").gds.read_bytes()
    assert first == second


# PLACEMENT

def test_the_first_odd_group_takes_the_centre_in_either_order():
    for groups, centre in (("a=1,b=1,c=2", "a"), ("b=1,a=1,c=2", "b")):
        plan = capacitors.place(capacitors.parse_groups(groups), True, 10000)
        assert plan.centre == centre
        middle = [u for u in plan.units if (u.row, u.column) == (plan.rows // 2 + 1, plan.columns // 2 + 1)]
        assert middle[0].group == centre


def test_a_group_of_even_count_alone_leaves_the_centre_a_dummy():
    plan = capacitors.place([("a", 4)], False, 10000)
    assert plan.centre is None
    assert Counter(u.group for u in plan.units) == Counter({"a": 4, None: plan.rows * plan.columns - 4})


def test_the_grid_is_the_smallest_that_holds_the_pairs():
    plan = capacitors.place(capacitors.parse_groups("int=10,sw=1,trim=1,2,4,8"), True, 10000)
    # 12 pairs, sw at the centre, trim0 and a dummy in one more pair: 27 slots
    assert plan.rows * plan.columns == 27


def test_a_denser_grid_wins_only_while_it_stays_within_an_aspect_of_two():
    wide = capacitors.place([("a", 14)], False, 10000)    # 15 slots: 1 x 15 and 3 x 5 hold them, 5 x 3 is squarer
    assert (wide.rows, wide.columns) in ((5, 3), (3, 5))
    width, height = capacitors.Geometry(wide, 10000).size()
    assert max(width, height) / min(width, height) <= 2


# THE UNIT'S CAPACITANCE

def model_expression():
    text = (KIT / "models_capacitors.spice").read_text()
    block = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", text, re.S)
    assert block, "the model file has no cap_mim_m3_1"
    body = block[1].replace("\n+", " ")
    params = dict(re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", body))
    return params


def test_the_unit_law_is_the_model_files_expression():
    params = model_expression()
    assert set(params) >= {"wc", "lc", "carea"}
    values = {"sw_cap_mim_ca": mim.CORNERS["nom"]["ca"], "sw_cap_mim_dw": mim.CORNERS["nom"]["dw"] * 1e-6,
              "sw_mm_cmim": mim.MISMATCH, "mismatch_factor": 0, "MC_MM_SWITCH": 0, "mult": 1, "sqrt": lambda v: v ** 0.5,
              "AGAUSS": lambda *a: 0}
    for w, l in ((10, 10), (4.39, 4.39), (5, 20)):
        local = dict(values, w=w, l=l)
        local["wc"] = eval(params["wc"], {}, local)
        local["lc"] = eval(params["lc"], {}, local)
        assert eval(params["carea"], {}, local) == pytest.approx(mim.capacitance(w, l), rel=1e-12)


def test_a_size_in_ff_takes_the_nearest_side():
    # by hand: sqrt(41.2 fF / 2 fF/um2) - 0.15 um = 4.389 um
    assert capacitors.parse_size("41.2fF") == 4.39
    assert capacitors.parse_size("206fF") == 10.0
    assert capacitors.parse_size("10") == 10.0


# BAD INPUT

BAD = [
    (["--unit", "nokit"], "--unit"),
    (["--groups", ""], "--groups"),
    (["--groups", "int=0"], "--groups"),
    (["--groups", "int=a"], "--groups"),
    (["--groups", "=3"], "--groups"),
    (["--groups", "int=10,int=2"], "--groups"),
    (["--groups", "trim0=1,trim=1,2"], "--groups"),      # trim0 twice, once from the bank
    (["--groups", "3,int=2"], "--groups"),
    (["--groups", "Int=2"], "--groups"),
    (["--groups", "int=401"], "--groups"),                # just over the most units
    (["--groups", "a=200,b=201"], "--groups"),
    (["--pattern", "abba"], "--pattern"),
    (["--pattern", "CC"], "--pattern"),
    (["--dummies", "rings"], "--dummies"),
    (["--dummies", ""], "--dummies"),
    (["--size", "2.49"], "--size"),                       # just under the least side
    (["--size", "30.01"], "--size"),                      # just over the most
    (["--size", "10.005"], "--size"),                     # off the 0.01 um grid
    (["--size", "ten"], "--size"),
    (["--size", "fF"], "--size"),
    (["--size", "1fF"], "--size"),                        # a side under the least
    (["--name", "1array"], "--name"),
]


@pytest.mark.parametrize("argv, named", BAD)
def test_a_bad_argument_is_named_and_nothing_is_written(tmp_path, capsys, argv, named):
    assert cli.main(["caparray"] + argv + ["-o", str(tmp_path / "build" / "gds")]) == 2
    error = capsys.readouterr().err
    assert named in error and "Traceback" not in error
    assert files(tmp_path) == []


def test_the_least_and_most_sides_are_drawn():
    for side in (2.5, 30):
        assert capacitors.caparray(groups="a=1", dummies="none", size=side).ports == ["a_top", "a_bot", "VSS"]


# THE EXPOSURE CHECK

def gds(path, boxes, labels):
    """A one-cell GDS of boxes (layer, x1, y1, x2, y2) and labels (layer, text, x, y), in nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("T")
    for name, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.Box(x1, y1, x2, y2))
    for name, text, x, y in labels:
        cell.shapes(layout.layer(*tech.layer(name))).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path


def unit(net, x, y=0):
    """A 5 um unit with its met3 bottom plate on net_bot, labelled."""
    return [("met3.drawing", x - 140, y - 140, x + 5140, y + 5140), ("capm.drawing", x, y, x + 5000, y + 5000),
            ("via3.drawing", x + 2400, y + 2400, x + 2600, y + 2600), ("met4.drawing", x, y, x + 5000, y + 5000)], \
        [("met4.label", f"{net}_top", x + 2500, y + 2500), ("met3.label", f"{net}_bot", x - 70, y + 2500)]


def vss(boxes):
    return boxes + [("met2.drawing", -20000, -20000, -19000, -19000)], [("met2.label", "VSS", -19500, -19500)]


def case(tmp_path, name, *parts):
    boxes, labels = vss([])
    for more_boxes, more_labels in parts:
        boxes, labels = boxes + more_boxes, labels + more_labels
    return gds(tmp_path / f"{name}.gds", boxes, labels)


@pytest.mark.parametrize("gap, exposed", [(1990, True), (2010, False)])
def test_two_top_plates_are_exposed_just_inside_the_distance(tmp_path, gap, exposed):
    path = case(tmp_path, "two", unit("a", 0), unit("b", 5000 + gap))
    found = plates.exposures(path, distance=2.0)
    assert bool(found) == exposed
    if exposed:
        assert {(e.net, e.other, e.how, e.level) for e in found} == {("a_top", "b_top", "beside", "top"),
                                                                     ("b_top", "a_top", "beside", "top")}


def test_a_grounded_line_between_shields_them(tmp_path):
    line = ([("met4.drawing", 5600, 0, 5900, 5000), ("via3.drawing", 5650, 2400, 5850, 2600),
             ("met3.drawing", 5590, 2300, 5910, 2700), ("via2.drawing", 5650, 2400, 5850, 2600),
             ("met2.drawing", 5600, -20000, 5900, 2700), ("met2.drawing", -20000, -20000, 5900, -19000)], [])
    assert plates.exposures(case(tmp_path, "shielded", unit("a", 0), unit("b", 6500), line), distance=2.0) == []


def crossing(covered):
    """A met4 stub of a_top from the unit to x = 9 um, over a met2 track of c_bot at x = 7 um; a grounded met3
    patch from covered[0] to covered[1] between them, where given."""
    stub = [("met4.drawing", 5000, 2000, 9000, 2400)]
    track = [("met2.drawing", 6850, -3000, 7150, 8000), ("via2.drawing", 6900, 7700, 7100, 7900),
             ("met3.drawing", 6750, 7600, 7250, 8100)]
    labels = [("met3.label", "c_bot", 7000, 7850)]
    if covered is not None:
        x1, x2 = covered
        feed = x1 if x1 + 300 <= 6850 else x2 - 300      # clear of the c_bot track
        track += [("met3.drawing", x1, 1000, x2, 3400), ("via2.drawing", feed + 50, 1100, feed + 250, 1300),
                  ("met2.drawing", feed, -20000, feed + 300, 1400), ("met2.drawing", -20000, -20000, feed + 300, -19000)]
    return stub + track, labels


@pytest.mark.parametrize("covered, exposed", [(None, True), ((6500, 7500), False), ((6500, 7000), True),
                                              ((7000, 7500), True)])
def test_a_track_under_a_top_plate_needs_ground_over_all_of_it(tmp_path, covered, exposed):
    found = plates.exposures(case(tmp_path, "cross", unit("a", 0), crossing(covered)), distance=0.5)
    assert bool([e for e in found if e.how == "over" and e.other == "c_bot"]) == exposed


def test_the_units_own_bottom_plate_is_no_exposure(tmp_path):
    assert plates.exposures(case(tmp_path, "alone", unit("a", 0))) == []


def test_a_foreign_bottom_plate_under_a_top_plate_is(tmp_path):
    boxes, labels = unit("a", 0)
    stub = ([("met4.drawing", 5000, 2000, 9000, 2400)], [])
    plate = ([("met3.drawing", 8000, 1000, 12000, 4000), ("via2.drawing", 11000, 1100, 11200, 1300),
              ("met2.drawing", 10950, 1050, 11250, 1350)], [("met3.label", "c_bot", 11500, 3000)])
    found = plates.exposures(case(tmp_path, "foreign", (boxes, labels), stub, plate), distance=0.5)
    assert [(e.net, e.other, e.how) for e in found] == [("a_top", "c_bot", "over")]


def test_the_check_fails_clearly_on_missing_or_garbled_input(tmp_path):
    with pytest.raises(plates.PlateError, match="no such GDS"):
        plates.exposures(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a gds")
    with pytest.raises(plates.PlateError, match="not a readable GDS"):
        plates.capacitors(garbled)
    lonely = gds(tmp_path / "lonely.gds", unit("a", 0)[0], unit("a", 0)[1])
    with pytest.raises(plates.PlateError, match="no net VSS"):
        plates.exposures(lonely)
    empty = gds(tmp_path / "empty.gds", [("met2.drawing", 0, 0, 300, 300)], [])
    with pytest.raises(plates.PlateError, match="no capm"):
        plates.capacitors(empty)
    with pytest.raises(plates.PlateError, match="distance"):
        plates.exposures(lonely, distance=0)


# THE ARRAY'S OWN SIZES AGAINST THE KIT'S RULES

def test_the_tracks_stubs_and_islands_keep_the_kits_rules():
    R, c = tech.rule, capacitors
    assert c.TRACK >= max(R("m2_width"), c.V2 + 2 * R("m2_via2_enclose"))
    assert c.TRACK_PITCH - c.TRACK >= R("m2_space")
    assert c.STUB >= max(c.V2 + 2 * R("m3_via2_enclose"), c.V3 + 2 * R("m3_via3_enclose"), c.V3 + 2 * R("m4_via3_enclose"))
    assert c.SHIELD >= c.V3 + 2 * R("m4_via3_enclose")
    assert c.ISLAND >= c.V3 + 2 * R("m3_via3_enclose_dir") and c.ISLAND ** 2 >= R("m3_area") * 1000
    assert c.HOLE ** 2 >= R("m3_hole_area") * 1000
    assert c.VIA_PITCH - c.V3 >= R("via3_space")
    assert c.BUS_LEAST * c.BUS >= max(R("m3_area"), R("m4_area")) * 1000
    # facing stubs a channel apart in y, their holes and the shield line between
    assert 2 * c.STUB_OFFSET - c.HOLE >= R("m3_width")
    assert c.STUB_OFFSET - c.STUB // 2 - c.SHIELD // 2 >= R("m4_space")


def test_the_plates_keep_the_capm_rules():
    R, c = tech.rule, capacitors
    assert c.PLATE == R("m3_capm_enclose") and c.ROW_GAP >= R("capm_plate_space")
    assert 2 * c.PLATE + c.ROW_GAP >= R("capm_space")
    assert tech.nm(c.SIDE_LEAST) >= R("capm_width")
    assert c.PLATE + c.SHEET_INSET >= R("capm_other_m3_space") and c.PLATE + c.PLATE_CLEAR >= R("capm_other_m3_space")
    assert c.STUB_REACH >= c.PLATE_CLEAR + c.STUB // 2
    assert c.PLATE_CLEAR >= R("capm_m3_space")
