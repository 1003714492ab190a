import re

import pytest

import brucell
from brucell import cli


def files(folder):
    return sorted(p.relative_to(folder) for p in folder.rglob("*") if p.is_file()) if folder.exists() else []


def test_bru_pair_writes_its_three_files(tmp_path, capsys):
    out = tmp_path / "build" / "gds"
    assert cli.main(["pair", "--dev", "nfet_01v8", "--w", "4", "--l", "1", "--fingers", "4",
                     "--pattern", "ABBA", "--dummies", "1", "-o", str(out)]) == 0
    assert [str(p) for p in files(tmp_path)] == ["build/gds/pair.gds", "build/gds/pair.nets.json", "build/spice/pair.spice"]


def test_bru_mirror_writes_its_three_files(tmp_path):
    out = tmp_path / "build" / "gds"
    assert cli.main(["mirror", "--dev", "pfet_01v8", "--ratio", "1:2:2", "--pattern", "common-centroid", "-o", str(out)]) == 0
    assert [str(p) for p in files(tmp_path)] == ["build/gds/mirror.gds", "build/gds/mirror.nets.json", "build/spice/mirror.spice"]


def test_bru_mirror_draws_a_row_given_letter_by_letter(tmp_path):
    out = tmp_path / "gds"
    assert cli.main(["mirror", "--dev", "nfet_01v8", "--ratio", "1:8:1", "--w", "2", "--fingers", "2", "--pattern",
                     "BBBBACBBBB", "--dummies", "0", "--name", "tail", "-o", str(out)]) == 0
    assert "row BBBBBBBBAACCBBBBBBBB" in (tmp_path / "spice" / "tail.spice").read_text()


BAD = [
    (["mirror", "--ratio", "1:8:1", "--pattern", "BBBACBBBB"], "--pattern"),
    (["mirror", "--ratio", "1:1:1", "--fingers", "1", "--pattern", "BAC", "--dummies", "1"], "--ratio"),
    (["pair", "--dev", "nokit"], "--dev"),
    (["mirror", "--dev", "nokit"], "--dev"),
    (["pair", "--w", "0.415"], "--w"),           # just under the kit's 0.42 um
    (["pair", "--l", "0.145"], "--l"),           # just under the kit's 0.15 um
    (["mirror", "--w", "0.415"], "--w"),
    (["mirror", "--l", "0.145"], "--l"),
    (["pair", "--w", "100.005"], "--w"),         # just over brucell's 100 um a finger
    (["pair", "--l", "20.005"], "--l"),          # just over the kit's longest bin, cut to 20 um
    (["pair", "--w", "four"], "--w"),
    (["pair", "--w", "nan"], "--w"),
    (["pair", "--w", "0.4213"], "--w"),          # off the 0.005 um grid
    (["pair", "--fingers", "0"], "--fingers"),
    (["mirror", "--fingers", "0"], "--fingers"),
    (["pair", "--fingers", "2.5"], "--fingers"),
    (["pair", "--pattern", "ABCA"], "--pattern"),
    (["pair", "--pattern", "abba"], "--pattern"),
    (["pair", "--pattern", "AAAA"], "--pattern"),
    (["pair", "--dummies", "-1"], "--dummies"),
    (["mirror", "--ratio", "1-2-2"], "--ratio"),
    (["mirror", "--ratio", "1:0:2"], "--ratio"),
    (["mirror", "--pattern", "ABBA"], "--pattern"),
    (["pair", "--name", "a/b"], "--name"),
    (["pair", "--name", "../x"], "--name"),
    (["pair", "--name", "/tmp/x"], "--name"),
    (["pair", "--name", ""], "--name"),
    (["pair", "--name", "my pair"], "--name"),
    (["pair", "--name", "1pair"], "--name"),
    (["mirror", "--name", "a/b"], "--name"),
    (["mirror", "--ratio", "\u00b2:1"], "--ratio"),           # superscript two
    (["mirror", "--ratio", "\uff11:2"], "--ratio"),           # fullwidth one
    (["pair", "--w", "\uff14"], "--w"),                       # fullwidth four
    (["pair", "--fingers", "\uff14"], "--fingers"),
    (["pair", "--w", "1_0"], "--w"),
    (["pair", "--fingers", "1_0"], "--fingers"),
    (["pair", "--dummies", "1_0"], "--dummies"),
    (["pair", "--fingers", "200000"], "--fingers"),
    (["pair", "--l", "19.72", "--fingers", "24", "--dummies", "1"], "--fingers"),   # 50 x 20.00 + 0.28 um: just over 1 mm
    (["pair", "--fingers", "2", "--pattern", "ABBA"], "--pattern"),  # the whole row ABBA: DA at both ends
    (["pair", "--fingers", "3", "--pattern", "ABBA"], "--pattern"),  # units of two fingers need an even count
    (["mirror", "--ratio", "1:1", "--fingers", "2"], "--fingers"),   # one couple each: two devices for one centre
    (["mirror", "--ratio", "1:2:2", "--fingers", "1"], "--fingers"),  # an odd count of fingers on IN
    (["mirror", "--dummies", "2000"], "(--dummies makes it long)"),
    (["pair", "--dummies", "2000"], "(--dummies makes it long)"),
    (["mirror", "--ratio", ":".join(["1"] * 50000)], "(--ratio makes it long)"),
    (["mirror", "--ratio", "1:2:2", "--fingers", "400"], "(--fingers makes it long)"),
    (["mirror", "--ratio", "1:20:20", "--fingers", "40", "--dummies", "300"],
     "(--dummies and --fingers and --ratio make it long)"),   # without the dummies still 1640 fingers
    (["pair", "--l", "19.72", "--fingers", "24", "--dummies", "1"], "(--fingers and --dummies make it long)"),
]


@pytest.mark.parametrize("argv, named", BAD)
def test_a_bad_argument_is_named_and_nothing_is_written(tmp_path, capsys, argv, named):
    out = tmp_path / "build" / "gds"
    assert cli.main(argv + ["-o", str(out)]) == 2
    assert named in capsys.readouterr().err
    assert files(tmp_path) == []


def test_an_output_folder_that_cannot_be_written_is_named(tmp_path, capsys):
    blocker = tmp_path / "a-file"
    blocker.write_text("not a folder\n")
    assert cli.main(["pair", "-o", str(blocker / "gds")]) == 2
    assert "-o" in capsys.readouterr().err
    assert files(tmp_path) == [blocker.relative_to(tmp_path)]


def test_the_kit_minimum_itself_is_accepted(tmp_path):
    files = brucell.pair(w=0.42, l=0.15, fingers=1, pattern="AB").write(tmp_path / "gds")
    assert files.gds.is_file()


def test_an_unknown_option_exits_2(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["pair", "--width", "4"])
    assert stop.value.code == 2


def test_a_row_just_inside_1_mm_is_drawn(tmp_path):
    files = brucell.pair(l=19.71, fingers=24, dummies=1).write(tmp_path / "gds")    # 50 x 19.99 + 0.28 um: 999.78 um
    assert files.gds.is_file()


def test_a_folder_in_place_of_the_spice_file_leaves_nothing_written(tmp_path, capsys):
    out = tmp_path / "build" / "gds"
    (tmp_path / "build" / "spice" / "pair.spice").mkdir(parents=True)
    assert cli.main(["pair", "-o", str(out)]) == 2
    error = capsys.readouterr().err
    assert "-o" in error and "Traceback" not in error
    assert files(tmp_path) == []


def test_a_failed_run_leaves_the_files_of_the_last_good_run_as_they_were(tmp_path):
    out = tmp_path / "gds"
    brucell.pair().write(out)
    before = {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    with pytest.raises(brucell.BadArgument):
        brucell.pair(w=0.415).write(out)
    assert {path: path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()} == before


@pytest.mark.parametrize("keyword, value", [("fingers", True), ("dummies", False), ("w", True), ("l", False),
                                            ("name", None), ("name", 7), ("pattern", None), ("dev", 1)])
def test_the_call_refuses_a_wrong_type_and_names_keyword_and_option(keyword, value):
    with pytest.raises(brucell.BadArgument) as problem:
        brucell.pair(**{keyword: value})
    assert problem.value.argument == keyword
    assert f"--{keyword} (keyword {keyword})" in str(problem.value)


def test_a_primitive_call_writes_nothing_until_asked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cell = brucell.mirror()
    assert files(tmp_path) == [] and cell.files is None
    assert cell.write().gds == tmp_path.joinpath("build/gds/mirror.gds").relative_to(tmp_path)
    assert len(files(tmp_path)) == 3


def test_the_mirror_call_refuses_a_ratio_that_is_not_a_string():
    with pytest.raises(brucell.BadArgument, match=r"--ratio \(keyword ratio\)"):
        brucell.mirror(ratio=[1, 2, 2])


@pytest.mark.parametrize("command", ["pair", "mirror"])
def test_the_help_shows_defaults_ports_and_files(capsys, command):
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    text = capsys.readouterr().out
    assert "(default: " in text and "ports:" in text
    assert "OUT/CELL.gds" in text and "OUT/CELL.nets.json" in text and "OUT/../spice/CELL.spice" in text
    assert re.search(r"at\s+most\s+1\s+mm", text)
