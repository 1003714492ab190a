import re

import pytest

import brucell
from brucell import amplifiers, cli

SUBCELLS = {"pair": "ota_pair", "load": "ota_load", "top": "ota_top", "pbias": "ota_pbias", "nbias": "ota_nbias"}
LONE = {"casp": ["XCP1", "XCP2"], "casn": ["XCN1", "XCN2"], "vcp": ["XDP"], "vcn": ["XDN"], "feed": ["XFV"]}
MOST = 64               # transistors of one OTA as drawn, dummies included


def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


def subcircuits(text):
    """name -> list of (instance, model, W, L) read back from the rendered SPICE."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            name = line.split()[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            fields = line.split()
            sizes = dict(re.findall(r"\b(W|L)=(\S+)", line))
            found[name].append((fields[0], fields[5] if len(fields) > 5 else fields[-1], sizes.get("W"), sizes.get("L")))
    return found


def fingers_of(devices):
    return [d for d in devices if d[2] is not None]


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota") / "gds"
    return brucell.ota(out=out).read_text()


def test_default_counts_and_sizes(default):
    cells = subcircuits(default)
    assert set(cells) == {"ota", *SUBCELLS.values()}
    # pair 4 + 4 fingers and a dummy each end; load 4 + 4, no dummies; top 6 + 6 and a dummy each end;
    # p mirror 1 + 1 and a dummy each end; n mirror 2 + 16 + 2, no dummies; 7 lone fingers
    counts = {name: len(fingers_of(devices)) for name, devices in cells.items()}
    assert counts == {"ota_pair": 10, "ota_load": 8, "ota_top": 14, "ota_pbias": 4, "ota_nbias": 20, "ota": 7}
    assert sum(counts.values()) == 63 <= MOST
    for role, cell in SUBCELLS.items():
        keys = amplifiers.ROLES[role]
        sizes = {(w, l) for _, _, w, l in cells[cell]}
        assert sizes == {(f"{keys['w']:g}", f"{keys['l']:g}")}, role
    top = {name: (w, l) for name, _, w, l in fingers_of(cells["ota"])}
    for role, names in LONE.items():
        for name in names:
            assert top[name] == (f"{amplifiers.ROLES[role]['w']:g}", f"{amplifiers.ROLES[role]['l']:g}"), role


def test_every_instance_placed_once(default):
    body = default.split(".subckt ota ")[1]
    for cell in SUBCELLS.values():
        assert len(re.findall(rf"^X\S+ .* {cell}$", body, flags=re.M)) == 1, cell


def test_given_sizes_read_back(tmp_path):
    sizes = {"pair": {"w": "2", "l": "0.5", "fingers": "2"}, "casp": {"w": "3", "l": "2"}, "vcn": {"w": "0.42", "l": "12"},
             "nbias": {"ratio": "1:4:1", "pattern": "BBACBB"}}
    text = brucell.ota(sizes, out=tmp_path / "gds").read_text()
    cells = subcircuits(text)
    pair = [d for d in cells["ota_pair"] if not d[0].startswith("XDUM")]
    assert len(pair) == 4 and {(w, l) for _, _, w, l in pair} == {("2", "0.5")}
    assert len([d for d in cells["ota_nbias"] if not d[0].startswith("XDUM")]) == 6 * 2
    top = {name: (w, l) for name, _, w, l in fingers_of(cells["ota"])}
    assert top["XCP1"] == top["XCP2"] == ("3", "2")
    assert top["XDN"] == ("0.42", "12")


def test_subcells_are_the_primitives_own(tmp_path):
    text = brucell.ota(out=tmp_path / "gds").read_text()
    for role, cell in SUBCELLS.items():
        primitive = brucell.pair if amplifiers.PRIMITIVES[role][0] == "pair" else brucell.mirror
        drawn = primitive(name=cell, **amplifiers.ROLES[role])
        assert drawn.spice.rstrip("\n") in text, role


def test_same_input_same_bytes(tmp_path):
    first = brucell.ota(out=tmp_path / "a" / "gds").read_bytes()
    assert brucell.ota(out=tmp_path / "b" / "gds").read_bytes() == first


BAD = [
    (["--set", "pair.w=0.415"], "pair.w"),            # just under the kit's 0.42 um
    (["--set", "casp.l=0.145"], "casp.l"),            # just under the kit's 0.15 um
    (["--set", "vcn.w=0.415"], "vcn.w"),
    (["--set", "casp.dev=nokit"], "casp.dev"),
    (["--set", "pair.dev=nokit"], "pair.dev"),
    (["--set", "casp.dev=nfet_01v8"], "casp.dev"),    # an n-channel device where a p one is wired
    (["--set", "top.dev=nfet_01v8"], "top.dev"),
    (["--set", "nbias.ratio=1:8"], "nbias.ratio"),    # two parts where the OTA wires three
    (["--set", "pbias.ratio=1:1:1:1"], "pbias.ratio"),
    (["--set", "pair.fingers=0"], "pair.fingers"),
    (["--set", "nokit.w=4"], "'nokit' is not a role"),
    (["--set", "pair.ratio=1:2"], "'ratio' is not one of its keywords"),
    (["--set", "pair.w"], "not ROLE.KEY=VALUE"),
    (["--set", "pairw=4"], "not ROLE.KEY=VALUE"),
    (["--set", "pair.w=4", "--set", "pair.w=2"], "set twice"),
    (["--name", "1ota"], "--name"),
]


@pytest.mark.parametrize("arguments,named", BAD, ids=[" ".join(a) for a, _ in BAD])
def test_bad_input_exits_2_and_writes_nothing(tmp_path, capsys, arguments, named):
    out = tmp_path / "build" / "gds"
    assert cli.main(["ota", *arguments, "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert named in error and "error" in error
    assert files(tmp_path) == []


def test_least_sizes_pass(tmp_path):
    out = tmp_path / "gds"
    brucell.ota({"pair": {"w": "0.42", "l": "0.15"}, "casp": {"w": "0.42", "l": "0.15"}}, out=out)
    assert files(tmp_path) == [out.relative_to(tmp_path).parent / "spice" / "ota.spice"]


def test_sizes_must_be_a_mapping(tmp_path):
    with pytest.raises(brucell.BadArgument, match="--set"):
        brucell.ota(["pair.w=4"], out=tmp_path / "gds")
    with pytest.raises(brucell.BadArgument, match="pair"):
        brucell.ota({"pair": "w=4"}, out=tmp_path / "gds")
    assert files(tmp_path) == []


# THE OUTPUT FOLDER

@pytest.mark.parametrize("command", ["ota", "pair", "mirror", "caparray"])
def test_an_output_that_is_a_file_is_refused_naming_o(tmp_path, capsys, command):
    taken = tmp_path / "F"
    taken.write_text("a file\n")
    assert cli.main([command, "-o", str(taken)]) == 2
    error = capsys.readouterr().err
    assert "-o (keyword out)" in error and "not a folder" in error
    assert files(tmp_path) == [taken.relative_to(tmp_path)]


def test_an_empty_output_is_refused_naming_o_not_set(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["ota", "-o", ""]) == 2
    error = capsys.readouterr().err
    assert "-o (keyword out)" in error and "--set" not in error
    with pytest.raises(brucell.BadArgument) as problem:
        brucell.ota(out="")
    assert problem.value.argument == "out"
    assert files(tmp_path) == []
