"""bru on good and bad input: a bad argument is named, the exit status is 2, and nothing is written."""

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


BAD = [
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
    cell = brucell.pair(w=0.42, l=0.15, fingers=1, pattern="AB", out=tmp_path / "gds")
    assert cell.gds.is_file()


def test_an_unknown_option_exits_2(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["pair", "--width", "4"])
    assert stop.value.code == 2
