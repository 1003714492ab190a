import math
import os

import pytest

from brucell import inputs
from brucell.errors import BadArgument


def refused(keyword, call, *words):
    """Run call, which must raise BadArgument naming keyword and its option; return the message."""
    with pytest.raises(BadArgument) as caught:
        call()
    message = str(caught.value)
    option = "-o" if keyword == "out" else f"--{keyword}"
    assert caught.value.argument == keyword
    assert message.startswith(f"{option} (keyword {keyword}): ")
    for word in words:
        assert word in message
    return message


# MESSAGES

def test_the_message_names_the_keyword_and_the_option():
    problem = BadArgument("w", "0.415 um is under the kit's minimum of 0.42 um")
    assert str(problem) == "--w (keyword w): 0.415 um is under the kit's minimum of 0.42 um"
    assert (problem.argument, problem.problem) == ("w", "0.415 um is under the kit's minimum of 0.42 um")
    assert str(BadArgument("out", "x")) == "-o (keyword out): x"
    assert str(BadArgument("f0_hz", "x")) == "f0_hz: x"          # a library keyword with no option of bru


@pytest.mark.parametrize("keyword", ["o", "", "--w", None])
def test_o_and_other_non_keywords_are_refused(keyword):
    with pytest.raises(ValueError, match="keyword"):
        BadArgument(keyword, "x")


# NUMBER

W_MIN, W_MAX, GRID = 0.42, 100, 0.005


def width(value):
    return inputs.number("w", value, W_MIN, W_MAX, GRID)


@pytest.mark.parametrize("value, size", [
    ("0.42", 0.42), (0.42, 0.42), ("100", 100.0), (100, 100.0), ("4", 4.0), ("+4", 4.0), ("4.", 4.0),
    ("4.000", 4.0), ("4e0", 4.0), ("4E0", 4.0), ("0.42e+0", 0.42), ("420e-3", 0.42), ("99.995", 99.995),
])
def test_a_number_at_or_inside_its_bounds_is_taken(value, size):
    assert width(value) == size
    assert type(width(value)) is float


@pytest.mark.parametrize("value, words", [
    ("0.415", ["0.415 um is under the kit's minimum of 0.42 um"]),
    (0.415, ["0.415 um is under the kit's minimum of 0.42 um"]),
    ("100.005", ["100.005 um is over the most allowed, 100 um"]),
    (100.005, ["100.005 um is over the most allowed, 100 um"]),
    (101, ["101 um is over the most allowed, 100 um"]),
    ("-4", ["under"]),
    ("1e999", ["'1e999' um is over the most allowed"]),
    ("-1e999", ["under"]),
    (10 ** 400, ["over the most allowed"]),
    pytest.param(10 ** 5000, ["an int of 16610 bits um is over the most allowed"], id="int-of-5001-digits"),
])
def test_a_number_just_past_a_bound_is_refused(value, words):
    refused("w", lambda: width(value), *words)


@pytest.mark.parametrize("value, nearest", [
    ("0.4213", "0.42 um and 0.425 um"), ("0.421", "0.42 um and 0.425 um"), ("4.0001", "4 um and 4.005 um"),
    (0.4213, "0.42 um and 0.425 um"), ("99.9951", "99.995 um and 100 um"),
    ("0.42000000000000000000000000000001", "0.42 um and 0.425 um"),
])
def test_a_number_off_the_grid_is_refused_with_its_neighbours(value, nearest):
    refused("w", lambda: width(value), "off the 0.005 um grid", nearest)


def test_the_grid_is_only_checked_when_given():
    assert inputs.number("l", "0.4213", 0.15, 20) == 0.4213


@pytest.mark.parametrize("value", [
    "four", "", " ", " 4", "4 ", "4 .2", "4\n", "1_0", "4_2.0", "nan", "NaN", "inf", "-inf", "Infinity",
    "４", "٤", "4\u00a0", "0x10", "4e", "e4", ".", "+", "4.2.1", "4,2", "4um", "1/2",
])
def test_a_garbled_number_is_refused(value):
    refused("w", lambda: width(value), "is not a number of um in ASCII decimal notation")


@pytest.mark.parametrize("value", [True, False, None, [4], b"4", 4j])
def test_a_bool_or_other_type_is_not_a_number(value):
    refused("w", lambda: width(value), "is not a number of um")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_float_that_is_not_finite_is_refused(value):
    refused("w", lambda: width(value), "is not a finite number of um")


def test_a_long_garbled_number_is_cut_short_in_the_message():
    message = refused("w", lambda: width("4" * 1000 + "x"))
    assert len(message) < 200


# COUNT

@pytest.mark.parametrize("value, whole", [(1, 1), ("1", 1), (64, 64), ("64", 64), ("+3", 3), ("007", 7)])
def test_a_count_at_or_inside_its_bounds_is_taken(value, whole):
    assert inputs.count("fingers", value, 1, 64) == whole
    assert type(inputs.count("fingers", value, 1, 64)) is int


@pytest.mark.parametrize("value, words", [
    (0, ["0 is under the least allowed, 1"]), ("0", ["0 is under the least allowed, 1"]),
    (65, ["65 is over the most allowed, 64"]), ("65", ["65 is over the most allowed, 64"]),
    ("-1", ["-1 is under the least allowed, 1"]),
    ("9" * 5000, ["too many digits", "1 to 64"]),
    pytest.param(10 ** 5000, ["an int of 16610 bits is over the most allowed, 64"], id="int-of-5001-digits"),
    pytest.param(-(10 ** 5000), ["is under the least allowed, 1"], id="negative-int-of-5001-digits"),
])
def test_a_count_just_past_a_bound_is_refused(value, words):
    refused("fingers", lambda: inputs.count("fingers", value, 1, 64), *words)


def test_zero_dummies_is_taken_but_not_fewer():
    assert inputs.count("dummies", "0", 0, 10) == 0
    refused("dummies", lambda: inputs.count("dummies", "-1", 0, 10), "-1 is under the least allowed, 0")


@pytest.mark.parametrize("value", [2.5, 2.0, math.nan])
def test_a_float_is_not_a_count(value):
    refused("fingers", lambda: inputs.count("fingers", value, 1, 64), "a count is a whole number")


@pytest.mark.parametrize("value", ["2.5", "2.0", "2e0", "", " 2", "2 ", "1_0", "４", "²", "two", "0x2", "nan"])
def test_a_garbled_count_is_refused(value):
    refused("fingers", lambda: inputs.count("fingers", value, 1, 64), "is not a whole number in ASCII digits")


@pytest.mark.parametrize("value", [True, False, None, [2]])
def test_a_bool_or_other_type_is_not_a_count(value):
    refused("fingers", lambda: inputs.count("fingers", value, 1, 64), "is not a whole number")


# NAME

@pytest.mark.parametrize("value", ["pair", "P", "pair_v2", "a" * 64, "Pair__1_"])
def test_a_good_name_is_taken(value):
    assert inputs.name("name", value) == value


@pytest.mark.parametrize("value", [
    "", "a/b", "../x", "/abs", "my pair", "1pair", "pair.v2", "_pair", "pair-2", "pairé", "ペア", "pаir",
    "pair\n", "pair\x00", "a" * 65,
])
def test_a_bad_name_is_refused_saying_what_a_name_holds(value):
    refused("name", lambda: inputs.name("name", value), "a letter, then letters, digits and underscores", "at most 64")


@pytest.mark.parametrize("value", [None, 1, b"pair", ["pair"]])
def test_a_name_must_be_text(value):
    refused("name", lambda: inputs.name("name", value), "is not text", "a letter, then letters")


# TEXT

def test_text_is_taken_as_it_is():
    assert inputs.text("pattern", "ABBA") == "ABBA"
    assert inputs.text("dev", "pfet_01v8", ("nfet_01v8", "pfet_01v8")) == "pfet_01v8"


def test_text_outside_its_choices_is_refused_listing_them():
    refused("dev", lambda: inputs.text("dev", "nfet", ("nfet_01v8", "pfet_01v8")), "'nfet'", "nfet_01v8, pfet_01v8")


@pytest.mark.parametrize("value", [None, 4, b"ABBA", ["A", "B"], True])
def test_text_must_be_a_str(value):
    refused("pattern", lambda: inputs.text("pattern", value), "is not text")


# RATIO

@pytest.mark.parametrize("value, units", [
    ("1:2:2", [1, 2, 2]), ("1:1", [1, 1]), ("64:1", [64, 1]), ("1:64:3:4", [1, 64, 3, 4]), ("01:2", [1, 2]),
])
def test_a_good_ratio_is_split(value, units):
    assert inputs.ratio("ratio", value) == units


@pytest.mark.parametrize("value, words", [
    ("1:0", ["out of range"]), ("0:1", ["out of range"]), ("1:65", ["out of range", "1 to 64"]),
    ("65:1", ["out of range"]), ("1:" + "9" * 5000, ["out of range"]), ("1:" + "0" * 5000, ["out of range"]),
])
def test_a_ratio_part_just_past_a_bound_is_refused(value, words):
    refused("ratio", lambda: inputs.ratio("ratio", value), *words)


@pytest.mark.parametrize("value", [
    "²:1", "１:2", "1_0:2", "1-2", "", "1", ":", "1:", ":1", "1::2", "1:2:", "1 :2", "1:-2", "1:+2", "1:2.0", "a:b",
])
def test_a_garbled_ratio_is_refused(value):
    refused("ratio", lambda: inputs.ratio("ratio", value), "is not a ratio", "joined by ':'")


@pytest.mark.parametrize("value", [None, [1, 2, 2], (1, 2), 12])
def test_a_ratio_must_be_text(value):
    refused("ratio", lambda: inputs.ratio("ratio", value), "is not text")


# WRITE ALL

def snapshot(folder):
    """Every entry under folder: its path -> the bytes of a file, or None for a folder."""
    return {path.relative_to(folder).as_posix(): (path.read_bytes() if path.is_file() else None)
            for path in sorted(folder.rglob("*"))}


def identities(folder):
    """Every file under folder: its path -> inode and modification time, which a put-back file must keep."""
    return {path: (path.stat().st_ino, path.stat().st_mtime_ns) for path in folder.rglob("*") if path.is_file()}


def three(tmp_path, text="new"):
    gds = tmp_path / "build" / "gds"
    return [(gds / "pair.gds", text.encode() + b"\x00\xff"), (gds / "pair.nets.json", text + " nets\n"),
            (tmp_path / "build" / "spice" / "pair.spice", text + " spice\n")]


WRITTEN = {"build": None, "build/gds": None, "build/spice": None, "build/gds/pair.gds": b"new\x00\xff",
           "build/gds/pair.nets.json": b"new nets\n", "build/spice/pair.spice": b"new spice\n"}


def test_write_all_makes_its_folders_and_files(tmp_path):
    inputs.write_all(three(tmp_path))
    assert snapshot(tmp_path) == WRITTEN


def test_new_files_take_the_usual_mode(tmp_path):
    umask = os.umask(0o022)
    os.umask(umask)
    inputs.write_all(three(tmp_path))
    assert (tmp_path / "build" / "gds" / "pair.gds").stat().st_mode & 0o777 == 0o666 & ~umask


def test_write_all_gives_identical_bytes_for_identical_content(tmp_path):
    inputs.write_all(three(tmp_path / "first"))
    inputs.write_all(three(tmp_path / "second"))
    assert snapshot(tmp_path / "first") == snapshot(tmp_path / "second")


def test_write_all_replaces_existing_files_and_leaves_no_old_copy(tmp_path):
    inputs.write_all(three(tmp_path, "old"))
    inputs.write_all(three(tmp_path, "new"))
    assert snapshot(tmp_path) == WRITTEN


@pytest.mark.parametrize("existing", [False, True])
def test_a_folder_in_place_of_the_third_file_is_caught_before_anything_is_written(tmp_path, existing):
    if existing:
        inputs.write_all(three(tmp_path, "old")[:2])
    (tmp_path / "build" / "spice" / "pair.spice").mkdir(parents=True)
    before = snapshot(tmp_path)
    refused("out", lambda: inputs.write_all(three(tmp_path)), "pair.spice cannot be written: it is a folder, not a file")
    assert snapshot(tmp_path) == before


def test_a_link_in_place_of_a_file_is_refused(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "elsewhere").write_text("keep\n")
    (tmp_path / "build" / "gds" / "pair.gds").symlink_to(tmp_path / "elsewhere")
    before = snapshot(tmp_path)
    refused("out", lambda: inputs.write_all(three(tmp_path)), "it is a symbolic link")
    assert snapshot(tmp_path) == before


def test_a_file_in_place_of_a_folder_is_named(tmp_path):
    (tmp_path / "build").write_text("not a folder\n")
    before = snapshot(tmp_path)
    refused("out", lambda: inputs.write_all(three(tmp_path)), f"{tmp_path / 'build'} is a file, not a folder")
    assert snapshot(tmp_path) == before


def test_a_linked_build_folder_is_followed(tmp_path):
    (tmp_path / "scratch").mkdir()
    os.symlink(tmp_path / "scratch", tmp_path / "build")
    inputs.write_all(three(tmp_path))
    assert (tmp_path / "scratch" / "spice" / "pair.spice").read_text() == "new spice\n"


class Failing:
    """A stand-in for an os function that fails on its nth call and otherwise does the real thing."""

    def __init__(self, real, nth):
        self.real, self.nth, self.calls = real, nth, 0

    def __call__(self, *arguments, **options):
        self.calls += 1
        if self.calls == self.nth:
            raise OSError(5, "Input/output error")
        return self.real(*arguments, **options)


# Renames with no old files: the three files into place. With old files each is set aside first.
@pytest.mark.parametrize("existing, nth", [(False, 1), (False, 2), (False, 3),
                                           (True, 1), (True, 2), (True, 3), (True, 4), (True, 5), (True, 6)])
def test_a_failed_rename_puts_everything_back(tmp_path, monkeypatch, existing, nth):
    if existing:
        inputs.write_all(three(tmp_path, "old"))
    before, files = snapshot(tmp_path), identities(tmp_path)
    monkeypatch.setattr(os, "replace", Failing(os.replace, nth))
    refused("out", lambda: inputs.write_all(three(tmp_path)), "(Input/output error); nothing was changed")
    monkeypatch.undo()
    assert snapshot(tmp_path) == before
    assert identities(tmp_path) == files


def test_the_third_rename_failing_with_no_old_files_removes_the_new_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "replace", Failing(os.replace, 3))
    refused("out", lambda: inputs.write_all(three(tmp_path)), "pair.spice cannot be put in place")
    monkeypatch.undo()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("call, nth, words", [
    ("mkdir", 3, "the folder"), ("mkdir", 1, "cannot be made"), ("fsync", 3, "cannot be written"),
    ("open", 2, "cannot be written"),
])
def test_a_failed_folder_or_write_leaves_nothing_behind(tmp_path, monkeypatch, call, nth, words):
    inputs.write_all([(tmp_path / "kept.txt", "kept\n")])
    before = snapshot(tmp_path)
    monkeypatch.setattr(os, call, Failing(getattr(os, call), nth))
    refused("out", lambda: inputs.write_all(three(tmp_path)), words, "nothing was changed")
    monkeypatch.undo()
    assert snapshot(tmp_path) == before


def test_a_put_back_that_fails_is_reported(tmp_path, monkeypatch):
    inputs.write_all(three(tmp_path, "old"))
    real = os.replace
    calls = []

    def replace(source, target):
        calls.append(target)
        if len(calls) == 5 or (len(calls) > 5 and str(target).endswith("pair.gds")):
            raise OSError(5, "Input/output error")
        return real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    message = refused("out", lambda: inputs.write_all(three(tmp_path)), "cannot be put back from")
    assert "nothing was changed" not in message


def test_an_old_copy_that_cannot_be_removed_is_reported(tmp_path, monkeypatch):
    inputs.write_all(three(tmp_path, "old"))
    monkeypatch.setattr(os, "unlink", Failing(os.unlink, 1))
    refused("out", lambda: inputs.write_all(three(tmp_path)), "every file was written", "cannot be removed")
    monkeypatch.undo()
    assert (tmp_path / "build" / "spice" / "pair.spice").read_text() == "new spice\n"


def test_write_all_refuses_bad_contents_and_a_path_given_twice(tmp_path):
    with pytest.raises(TypeError):
        inputs.write_all([(tmp_path / "a", 4)])
    with pytest.raises(ValueError, match="twice"):
        inputs.write_all([(tmp_path / "a", "x"), (tmp_path / "b" / ".." / "a", "y")])
    assert list(tmp_path.iterdir()) == []
