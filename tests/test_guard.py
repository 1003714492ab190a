import importlib
import json

import klayout.db as db
import pytest

import brucell
from brucell import cli, devices, readback, tech

CASES = [("pair", "ptap"), ("pair", "ntap"), ("mirror", "ptap"), ("mirror", "ntap")]
PITCH = (devices.LICON + tech.rule("licon_space")) * tech.DBU


def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """pair and mirror as bru builds them, and bru guard of each kind around each: (out folder, name -> files)."""
    out = tmp_path_factory.mktemp("guard") / "gds"
    assert cli.main(["pair", "-o", str(out)]) == 0
    assert cli.main(["mirror", "-o", str(out)]) == 0
    for inside, kind in CASES:
        assert cli.main(["guard", "--around", inside, "--kind", kind, "-o", str(out)]) == 0
    return out


def paths(out, name):
    return out / f"{name}.gds", out / f"{name}.nets.json", out.parent / "spice" / f"{name}.spice"


def layout_of(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def region(layout, cell, layer, own=False):
    index = layout.find_layer(*tech.layer(layer))
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)) if own else db.Region(cell.begin_shapes_rec(index))


def top_labels(layout, cell, metal):
    index = layout.find_layer(*tech.layer(f"{metal}.label"))
    if index is None:
        return []
    return [(s.text.string, s.text.x, s.text.y) for s in cell.shapes(index).each() if s.is_text()]


# CLOSURE

@pytest.mark.parametrize("inside, kind", CASES)
def test_the_ring_is_one_tap_loop_with_no_gap_around_the_cell(built, inside, kind):
    name = f"{inside}_{kind}"
    gds, _, _ = paths(built, name)
    loops = readback.rings(gds, name)
    assert len(loops) == 1 and loops[0].closed
    x1, y1, x2, y2 = loops[0].holes[0]
    layout = layout_of(gds)
    held = layout.cell(inside).dbbox()
    assert x1 < held.left and y1 < held.bottom and x2 > held.right and y2 > held.top


@pytest.mark.parametrize("inside, kind", CASES)
def test_licons_run_along_every_side(built, inside, kind):
    name = f"{inside}_{kind}"
    (loop,) = readback.rings(paths(built, name)[0], name)
    assert set(loop.sides) == {"bottom", "top", "left", "right"}
    for side in loop.sides.values():
        assert side.licons >= 2 and side.gap < PITCH


def test_the_wrapped_cell_has_no_loop_of_its_own(built):
    assert not any(loop.closed for loop in readback.rings(paths(built, "pair")[0], "pair"))


# SPACING AND WELLS

def test_the_gap_is_set_by_the_largest_rule_that_applies(built):
    rings = {name: json.loads(paths(built, name)[1].read_text())["rings"][0] for name in
             ("pair_ptap", "pair_ntap", "mirror_ptap", "mirror_ntap")}
    assert (rings["pair_ptap"]["gap"], rings["pair_ptap"]["rule"]) == (0.505, "psdm.1")        # 0.38 + 0.125 implant
    assert (rings["pair_ntap"]["gap"], rings["pair_ntap"]["rule"]) == (0.555, "diff/tap.9")    # 0.34 + 0.215 well
    assert (rings["mirror_ptap"]["gap"], rings["mirror_ptap"]["rule"]) == (0.505, "psdm.1")
    assert (rings["mirror_ntap"]["gap"], rings["mirror_ntap"]["rule"]) == (0.505, "nsdm.1")
    assert [rings[name]["well"] for name in ("pair_ptap", "pair_ntap", "mirror_ntap")] == [None, "ring", "merged"]


@pytest.mark.parametrize("inside, kind", CASES)
def test_the_ring_keeps_its_spacings_to_the_cell(built, inside, kind):
    name = f"{inside}_{kind}"
    layout = layout_of(paths(built, name)[0])
    top, child = layout.cell(name), layout.cell(inside)
    implant, space = {"ptap": ("psdm.drawing", "psdm_space"), "ntap": ("nsdm.drawing", "implant_space")}[kind]
    tap = region(layout, top, "tap.drawing", own=True)
    active = region(layout, child, "diff.drawing") + region(layout, child, "tap.drawing")
    assert tap.separation_check(active, tech.rule("difftap_space")).is_empty()
    assert region(layout, top, implant, own=True).separation_check(region(layout, child, implant), tech.rule(space)).is_empty()
    assert tap.separation_check(region(layout, child, "poly.drawing"), tech.rule("poly_tap_space")).is_empty()
    for layer, rule in (("li1.drawing", "li_space"), ("met1.drawing", "m1_space")):
        assert region(layout, top, layer, own=True).separation_check(region(layout, child, layer), tech.rule(rule)).is_empty()


def test_a_gap_one_grid_step_short_breaks_the_implant_spacing(monkeypatch):
    module = importlib.import_module("brucell.guard")
    needs = module._needs
    monkeypatch.setattr(module, "_needs", lambda *args: [(gap - tech.GRID, rule) for gap, rule in needs(*args)])
    cell = brucell.guard(brucell.pair())
    layout, top, child = cell.layout, cell.top, cell.layout.cell("pair")
    near = region(layout, top, "psdm.drawing", own=True).separation_check(region(layout, child, "psdm.drawing"),
                                                                          tech.rule("psdm_space"))
    assert cell.drawing.notes["rings"][0]["gap"] == 0.5 and not near.is_empty()


def test_a_separate_well_ring_is_one_loop_wide_enough_and_clear_of_the_n_diffusion(built):
    layout = layout_of(paths(built, "pair_ntap")[0])
    top, child = layout.cell("pair_ntap"), layout.cell("pair")
    well = region(layout, top, "nwell.drawing", own=True).merged()
    assert well.count() == 1 and next(iter(well.each())).holes() == 1
    assert well.width_check(tech.rule("nwell_width")).is_empty()
    assert well.separation_check(region(layout, child, "diff.drawing"), tech.rule("ndiff_nwell_space")).is_empty()
    assert (region(layout, top, "tap.drawing", own=True) - well).is_empty()


def test_the_ntap_well_fills_the_ring_and_merges_with_the_cell_well(built):
    layout = layout_of(paths(built, "mirror_ntap")[0])
    top = layout.cell("mirror_ntap")
    wells = region(layout, top, "nwell.drawing").merged()
    assert wells.count() == 1 and next(iter(wells.each())).holes() == 0
    assert (region(layout, top, "tap.drawing") - wells).is_empty()


# PORTS AND NETS

@pytest.mark.parametrize("inside, kind, net, new", [("pair", "ptap", "B", False), ("pair", "ntap", "VDD", True),
                                                    ("mirror", "ptap", "VSS", True), ("mirror", "ntap", "B", False)])
def test_the_ports_are_labelled_in_the_top_cell_and_the_ring_net_is_one(built, inside, kind, net, new):
    name = f"{inside}_{kind}"
    gds, nets, _ = paths(built, name)
    record, wrapped = json.loads(nets.read_text()), json.loads(paths(built, inside)[1].read_text())
    assert record["ports"] == wrapped["ports"] + ([net] if new else [])
    assert record["substrate" if kind == "ptap" else "well"] == net

    layout = layout_of(gds)
    top = layout.cell(name)
    labels = top_labels(layout, top, "met1") + top_labels(layout, top, "met2")
    assert {text for text, _, _ in labels} == set(record["ports"])
    for pin in wrapped["pins"]:
        assert (pin["net"], tech.nm(pin["at"][0]), tech.nm(pin["at"][1])) in labels

    # the ring's label stands on the ring's own met1
    ring = record["rings"][0]
    metal = region(layout, top, "met1.drawing", own=True)
    assert ring["net"] == net
    assert any(text == net and metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count()
               for text, x, y in top_labels(layout, top, "met1"))
    assert {s["net"] for s in record["segments"]} == {net}
    assert {s["layer"] for s in record["segments"]} == {"tap.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing",
                                                        "met1.drawing"}
    assert record["instances"] == [{"cell": inside, "at": [0.0, 0.0], "turned": False}]


@pytest.mark.parametrize("inside, kind, ports", [("pair", "ptap", "DA DB GA GB S B"), ("pair", "ntap", "DA DB GA GB S B VDD"),
                                                 ("mirror", "ptap", "IN OUT1 OUT2 S B VSS"),
                                                 ("mirror", "ntap", "IN OUT1 OUT2 S B")])
def test_the_subcircuit_instances_the_cell_once(built, inside, kind, ports):
    name = f"{inside}_{kind}"
    text = paths(built, name)[2].read_text()
    assert text.startswith(paths(built, inside)[2].read_text())
    lines = text.splitlines()
    assert f".subckt {name} {ports}" in lines and f".ends {name}" in lines
    body = lines[lines.index(f".subckt {name} {ports}") + 1:lines.index(f".ends {name}")]
    wrapped = next(line for line in lines if line.startswith(f".subckt {inside} ")).split()[2:]
    assert body == [f"X{inside} {' '.join(wrapped)} {inside}"]


def test_a_ring_around_a_ring_cell_reads_its_own_loop_only(tmp_path):
    outer = brucell.guard(brucell.guard(brucell.pair()), "ntap")
    files = outer.write(tmp_path / "gds")
    (loop,) = readback.rings(files.gds, "pair_ptap_ntap")
    assert loop.closed and outer.ports == ["DA", "DB", "GA", "GB", "S", "B", "VDD"]
    assert readback.rings(files.gds, "pair_ptap")[0].closed


# SAME INPUT, SAME BYTES

def test_identical_input_gives_identical_gds(built, tmp_path):
    again = tmp_path / "gds"
    for command in (["pair"], ["guard", "--around", "pair", "--kind", "ptap"]):
        assert cli.main(command + ["-o", str(again)]) == 0
    assert (again / "pair_ptap.gds").read_bytes() == paths(built, "pair_ptap")[0].read_bytes()
    assert brucell.guard(brucell.mirror(), "ntap").gds() == brucell.guard(brucell.mirror(), "ntap").gds()


# BAD INPUT

BAD = [
    (["--around", "nokit_cell"], "--around"),
    (["--around", "pair/../pair"], "--around"),
    (["--around", "pair", "--kind", "ntapx"], "--kind"),
    (["--around", "pair", "--kind", "PTAP"], "--kind"),
    (["--around", "pair", "--kind", ""], "--kind"),
    (["--around", "pair", "--name", "pair"], "--name"),
    (["--around", "pair", "--name", "1ring"], "--name"),
]


@pytest.mark.parametrize("argv, named", BAD)
def test_a_bad_argument_is_named_and_nothing_is_written(tmp_path, capsys, argv, named):
    out = tmp_path / "build" / "gds"
    assert cli.main(["pair", "-o", str(out)]) == 0
    before = files(tmp_path)
    capsys.readouterr()
    assert cli.main(["guard"] + argv + ["-o", str(out)]) == 2
    assert named in capsys.readouterr().err
    assert files(tmp_path) == before


def test_a_ring_around_a_cell_with_a_schematic_alone_says_it_has_no_layout(tmp_path, capsys):
    out = tmp_path / "build" / "gds"
    assert cli.main(["block", "wien", "-o", str(out)]) == 0
    capsys.readouterr()
    assert cli.main(["guard", "--around", "fsel", "--kind", "ptap", "-o", str(out)]) == 2
    said = capsys.readouterr().err
    assert "fsel has a schematic" in said and "no layout yet" in said
    assert not (out / "fsel_ptap.gds").exists()


def test_guard_needs_around(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["guard", "--kind", "ptap"])
    assert stop.value.code == 2 and "--around" in capsys.readouterr().err


@pytest.mark.parametrize("spoil", ["gds", "nets", "spice", "cut"])
def test_a_garbled_built_cell_is_refused_naming_around(tmp_path, capsys, spoil):
    out = tmp_path / "build" / "gds"
    assert cli.main(["pair", "-o", str(out)]) == 0
    gds, nets, spice = paths(out, "pair")
    if spoil == "gds":
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    elif spoil == "nets":
        nets.write_text("{not json")
    elif spoil == "spice":
        spice.write_text("* no subcircuit here\n")
    else:
        gds.write_bytes(gds.read_bytes()[:1000])
    before = files(tmp_path)
    capsys.readouterr()
    assert cli.main(["guard", "--around", "pair", "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert "--around" in error and "Traceback" not in error
    assert files(tmp_path) == before


def test_a_cell_whose_ports_lack_pins_is_refused(tmp_path, capsys):
    out = tmp_path / "gds"
    assert cli.main(["pair", "-o", str(out)]) == 0
    nets = paths(out, "pair")[1]
    record = json.loads(nets.read_text())
    record["pins"] = [pin for pin in record["pins"] if pin["net"] != "GA"]
    nets.write_text(json.dumps(record))
    assert cli.main(["guard", "--around", "pair", "-o", str(out)]) == 2
    assert "--around" in capsys.readouterr().err


def test_an_ntap_well_over_n_diffusion_is_refused():
    cell = brucell.pair()
    cell.well = "B"           # an n-well net on an nfet row: the well would cover its diffusion
    with pytest.raises(brucell.BadArgument, match="outside its n-well") as problem:
        brucell.guard(cell, "ntap")
    assert problem.value.argument == "cell"


@pytest.mark.parametrize("value", [None, "pair", 7])
def test_the_call_refuses_what_is_not_a_cell(value):
    with pytest.raises(brucell.BadArgument) as problem:
        brucell.guard(value)
    assert problem.value.argument == "cell"


def test_the_help_shows_defaults_ports_and_files(capsys):
    with pytest.raises(SystemExit):
        cli.main(["guard", "--help"])
    text = capsys.readouterr().out
    assert "(default: ptap)" in text and "ports:" in text and "VSS" in text and "VDD" in text
    assert "OUT/CELL.gds" in text and "OUT/NAME.gds" in text and "OUT/NAME.nets.json" in text
    assert "OUT/../spice/NAME.spice" in text


# THE RING READER

def ring_gds(tmp_path, pieces):
    """pair_ptap with the right side of its tap replaced by pieces(side box), a list of boxes."""
    gds = brucell.guard(brucell.pair()).write(tmp_path / "gds").gds
    layout = layout_of(gds)
    top = layout.cell("pair_ptap")
    shapes = top.shapes(layout.find_layer(*tech.layer("tap.drawing")))
    right = max(shapes.each(), key=lambda s: (s.bbox().left, s.bbox().height()))
    side = right.bbox()
    shapes.erase(right)
    for box in pieces(side):
        shapes.insert(box)
    changed = tmp_path / "changed.gds"
    layout.write(str(changed))
    return changed


def test_a_ring_with_one_segment_removed_shows_open(tmp_path):
    (loop,) = readback.rings(ring_gds(tmp_path, lambda side: []), "pair_ptap")
    assert not loop.closed and loop.holes == () and loop.sides == {}


@pytest.mark.parametrize("cut, closed", [(5, False), (0, True)])
def test_a_cut_of_one_grid_step_opens_the_ring_and_abutting_pieces_close_it(tmp_path, cut, closed):
    def split(side):
        middle = (side.bottom + side.top) // 2 // tech.GRID * tech.GRID
        return [db.Box(side.left, side.bottom, side.right, middle), db.Box(side.left, middle + cut, side.right, side.top)]
    (loop,) = readback.rings(ring_gds(tmp_path, split), "pair_ptap")
    assert loop.closed == closed


def test_a_missing_licon_shows_as_a_gap_past_a_pitch(tmp_path):
    gds = brucell.guard(brucell.pair()).write(tmp_path / "gds").gds
    layout = layout_of(gds)
    top = layout.cell("pair_ptap")
    index = layout.find_layer(*tech.layer("licon1.drawing"))
    right = max(s.bbox().right for s in top.shapes(index).each())
    column = sorted((s for s in top.shapes(index).each() if s.bbox().right == right), key=lambda s: s.bbox().bottom)
    top.shapes(index).erase(column[len(column) // 2])
    layout.write(str(tmp_path / "thin.gds"))
    (loop,) = readback.rings(tmp_path / "thin.gds", "pair_ptap")
    assert loop.sides["right"].gap > PITCH and loop.sides["left"].gap < PITCH


def test_the_ring_reader_fails_clearly_on_a_missing_or_garbled_gds_or_cell(tmp_path, built):
    with pytest.raises(readback.ReadError, match="no such GDS"):
        readback.rings(tmp_path / "none.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage that is not a stream")
    with pytest.raises(readback.ReadError, match="not a readable GDS"):
        readback.rings(bad)
    with pytest.raises(readback.ReadError, match="no cell nokit_ring"):
        readback.rings(paths(built, "pair_ptap")[0], "nokit_ring")
    layout = db.Layout()
    layout.create_cell("A")
    layout.create_cell("B")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(readback.ReadError, match="2 top cells"):
        readback.rings(tmp_path / "two.gds")
