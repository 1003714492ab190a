"""Pattern tiling, common-centroid order and the diffusion plan."""

import pytest

from brucell import patterns
from brucell.errors import BadArgument
from brucell.patterns import Break, Gate, Region


def test_abba_tiles_over_units_of_two_fingers():
    assert patterns.pair_letters("ABBA", 4) == "AABBBBAA"
    assert patterns.pair_letters("ABBA", 8) == "AABBBBAAAABBBBAA"


def test_abab_tiles_over_units_and_keeps_its_centroids_apart():
    assert patterns.pair_letters("ABAB", 4) == "AABBAABB"


@pytest.mark.parametrize("pattern, fingers", [("ABBABAAB", 4), ("AB", 1), ("ABAB", 2), ("BA", 1)])
def test_a_pattern_of_the_whole_row_is_taken_as_it_stands(pattern, fingers):
    assert patterns.pair_letters(pattern, fingers) == pattern


def test_a_tiled_pattern_needs_an_even_count_of_fingers():
    with pytest.raises(BadArgument, match="even"):
        patterns.pair_letters("ABBA", 3)


def test_a_pattern_that_cannot_give_equal_devices_fails():
    with pytest.raises(BadArgument, match="pattern"):
        patterns.pair_letters("AAB", 2)


def test_ratio_1_2_2_stands_in_common_centroid():
    assert patterns.centroid_fingers([1, 2, 2], 2) == "CCBBAABBCC"


@pytest.mark.parametrize("ratio, fingers", [([1, 2, 2], 1), ([1, 3], 1)])
def test_a_device_with_an_odd_count_of_fingers_fails(ratio, fingers):
    with pytest.raises(BadArgument, match="even"):
        patterns.centroid_fingers(ratio, fingers)


def centres(row):
    return {letter: sum(at for at, x in enumerate(row) if x == letter) / row.count(letter) for letter in set(row)}


@pytest.mark.parametrize("ratio, fingers", [([1, 1], 4), ([1, 4], 2), ([4, 1], 2), ([2, 1, 3, 1], 4), ([3, 2], 2), ([2, 3], 2)])
def test_every_device_of_a_mirror_shares_the_centre(ratio, fingers):
    row = patterns.centroid_fingers(ratio, fingers)
    assert sorted(row) == sorted("".join(chr(65 + k) * n * fingers for k, n in enumerate(ratio)))
    assert len(set(centres(row).values())) == 1, row
    assert all(row[k] == row[k + 1] for k in range(0, len(row), 2)), row    # couples on a shared drain


@pytest.mark.parametrize("ratio", [[1, 1], [1, 2, 3], [3, 2, 1]])
def test_two_odd_counts_of_couples_cannot_share_a_centre(ratio):
    with pytest.raises(BadArgument, match="centre"):
        patterns.centroid_fingers(ratio, 2)


# MIRROR ROWS GIVEN LETTER BY LETTER

def test_a_row_of_units_tiles_each_letter_over_its_fingers():
    assert patterns.mirror_row("BBBBACBBBB", [1, 8, 1], 2) == "BBBBBBBBAACCBBBBBBBB"
    assert patterns.mirror_row("BAACDAAE", [4, 1, 1, 1, 1], 2) == "BBAAAACCDDAAAAEE"
    assert patterns.mirror_row("AB", [1, 1], 1) == "AB"


@pytest.mark.parametrize("pattern, ratio, says", [("BBBACBBBB", [1, 8, 1], "B 7 units"), ("BBBBBACBBBB", [1, 8, 1], "B 9 units"),
                                                  ("BBBBXCBBBB", [1, 8, 1], "only the letters ABC"), ("", [1, 1], "only"),
                                                  ("AAB", [1, 1], "A 2 units")])
def test_a_row_that_does_not_give_each_device_its_units_fails(pattern, ratio, says):
    with pytest.raises(BadArgument, match=says):
        patterns.mirror_row(pattern, ratio, 2)


def test_a_row_of_single_fingers_keeps_equal_drains_or_is_refused():
    letters = patterns.mirror_row("AB", [1, 1], 1)
    terminals = {"A": ("S", "IN"), "B": ("S", "OUT1")}
    gates = {"A": "IN", "B": "IN"}
    patterns.check_drains(patterns.plan(letters, terminals, gates, "S", 1), ["IN", "OUT1"], [1, 1], "ratio")
    letters = patterns.mirror_row("BAC", [1, 1, 1], 1)
    terminals["C"], gates["C"] = ("S", "OUT2"), "IN"
    with pytest.raises(BadArgument, match="unequal drain"):
        patterns.check_drains(patterns.plan(letters, terminals, gates, "S", 1), ["IN", "OUT1", "OUT2"], [1, 1, 1], "ratio")


def breaks(items):
    return sum(isinstance(item, Break) for item in items)


PAIR = {"A": ("S", "DA"), "B": ("S", "DB")}
GATES = {"A": "GA", "B": "GB"}


def test_abba_by_units_shares_every_diffusion_and_ends_on_the_source():
    items = patterns.plan("AABBBBAA", PAIR, GATES, "B", 0)
    assert breaks(items) == 0
    assert items[0].net == "S" and items[-1].net == "S"
    patterns.check_drains(items, ["DA", "DB"], [1, 1], "pattern")


def test_abba_finger_by_finger_gives_da_both_ends_and_is_refused():
    items = patterns.plan("ABBAABBA", PAIR, GATES, "B", 1)
    assert patterns.drain_kinds(items, "DA") != patterns.drain_kinds(items, "DB")
    with pytest.raises(BadArgument, match="unequal drain"):
        patterns.check_drains(items, ["DA", "DB"], [1, 1], "pattern")


@pytest.mark.parametrize("row", ["ABBA", "BAAB"])       # the wider drain on either side
def test_unequal_drains_are_refused_whichever_device_has_more(row):
    items = patterns.plan(row, PAIR, GATES, "B", 0)
    with pytest.raises(BadArgument, match="unequal drain"):
        patterns.check_drains(items, ["DA", "DB"], [1, 1], "pattern")


def test_the_balanced_row_has_equal_drains_at_one_break():
    items = patterns.plan("ABBABAAB", PAIR, GATES, "B", 2)
    assert breaks(items) == 1
    patterns.check_drains(items, ["DA", "DB"], [1, 1], "pattern")


def test_a_mirror_has_equal_drains_per_unit():
    terminals = {"A": ("S", "IN"), "B": ("S", "OUT1"), "C": ("S", "OUT2")}
    items = patterns.plan("CCBBAABBCC", terminals, dict.fromkeys("ABC", "IN"), "S", 1)
    patterns.check_drains(items, ["IN", "OUT1", "OUT2"], [1, 2, 2], "ratio")
    with pytest.raises(BadArgument, match="unequal drain"):
        patterns.check_drains(items, ["IN", "OUT1", "OUT2"], [1, 2, 1], "ratio")


def test_the_turning_with_fewer_breaks_wins_whichever_side_the_source_is_on():
    # the least-break turning of the first finger is drain-left here ...
    first = patterns.plan("ABBA", PAIR, GATES, "B", 0)
    # ... and source-left once the terminals are swapped: the choice follows the count, not the order
    swapped = patterns.plan("ABBA", {"A": ("DA", "S"), "B": ("DB", "S")}, GATES, "B", 0)
    assert breaks(first) == breaks(swapped) == 0
    assert [item.net for item in first if isinstance(item, Region)] == \
           [item.net for item in swapped if isinstance(item, Region)]


def test_abab_needs_a_break_between_each_couple():
    assert breaks(patterns.plan("ABABABAB", PAIR, GATES, "B", 0)) == 3
    assert breaks(patterns.plan("AB", PAIR, GATES, "B", 0)) == 0


def test_dummies_sit_at_both_ends_on_the_tie_net():
    items = patterns.plan("ABBA", PAIR, GATES, "B", 2)
    gates = [item for item in items if isinstance(item, Gate)]
    assert [g.device for g in gates] == ["dummy", "dummy", "A", "B", "B", "A", "dummy", "dummy"]
    assert items[0].net == items[-1].net == "B"
    assert [items[1].net, items[3].net, items[-4].net, items[-2].net] == ["B", "B", "B", "B"]
