"""Pattern tiling, common-centroid order and the diffusion plan."""

import pytest

from brucell import patterns
from brucell.errors import BadArgument
from brucell.patterns import Break, Gate, Region


def test_abba_tiles_over_eight_fingers():
    assert patterns.pair_letters("ABBA", 4) == "ABBAABBA"


def test_abab_tiles_over_eight_fingers():
    assert patterns.pair_letters("ABAB", 4) == "ABABABAB"


def test_a_pattern_that_cannot_give_equal_devices_fails():
    with pytest.raises(BadArgument, match="pattern"):
        patterns.pair_letters("AAB", 2)


def test_ratio_1_2_2_stands_in_common_centroid():
    assert patterns.centroid_fingers([1, 2, 2], 2) == "CCBBAABBCC"


def centres(row):
    return {letter: sum(at for at, x in enumerate(row) if x == letter) / row.count(letter) for letter in set(row)}


@pytest.mark.parametrize("ratio, fingers", [([1, 1], 2), ([1, 4], 1), ([4, 1], 1), ([2, 1, 3, 1], 2), ([3, 2], 1), ([2, 3], 1)])
def test_every_device_of_a_mirror_shares_the_centre(ratio, fingers):
    row = patterns.centroid_fingers(ratio, fingers)
    assert sorted(row) == sorted("".join(chr(65 + k) * n * fingers for k, n in enumerate(ratio)))
    assert len(set(centres(row).values())) == 1, row


@pytest.mark.parametrize("ratio", [[1, 1], [1, 2, 3], [3, 2, 1]])
def test_two_odd_finger_counts_cannot_share_a_centre(ratio):
    with pytest.raises(BadArgument, match="ratio"):
        patterns.centroid_fingers(ratio, 1)


@pytest.mark.parametrize("text", ["1-2-2", "1:x:2", "0:2:2", "1:2:", "", "1", "1:-2:2", "1.5:2:2"])
def test_a_ratio_not_of_the_form_1_2_2_fails(text):
    with pytest.raises(BadArgument, match="ratio"):
        patterns.parse_ratio(text)


def breaks(items):
    return sum(isinstance(item, Break) for item in items)


PAIR = {"A": ("S", "DA"), "B": ("S", "DB")}
GATES = {"A": "GA", "B": "GB"}


def test_abba_shares_every_diffusion_and_puts_drains_at_the_ends():
    items = patterns.plan("ABBAABBA", PAIR, GATES, "B", 0)
    assert breaks(items) == 0
    assert items[0].net == "DA" and items[-1].net == "DA"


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
    assert patterns.dummy_drains(items) == ["B", "DA", "DA", "B"]
