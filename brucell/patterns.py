"""Finger patterns: tiling, common-centroid order, and the diffusion plan of one row.

A row is a list of fingers, each the letter of its device. Each finger has its source
on one side and its drain on the other; neighbours share a diffusion where the nets
agree, and the row is broken where they cannot.
"""

from dataclasses import dataclass

from .errors import BadArgument

DUMMY = "dummy"   # the device of a dummy finger; device letters are single capitals


def tile(pattern, count):
    """The pattern repeated over count fingers: ABBA over 8 is ABBAABBA."""
    if not pattern:
        raise BadArgument("pattern", "is empty")
    return (pattern * (count // len(pattern) + 1))[:count]


def pair_letters(pattern, fingers):
    """The fingers of a pair: the pattern tiled over 2 x fingers, each letter fingers times."""
    if not pattern or set(pattern) - set("AB"):
        raise BadArgument("pattern", f"'{pattern}' may hold only the letters A and B")
    if set(pattern) != set("AB"):
        raise BadArgument("pattern", f"'{pattern}' must hold both A and B")
    letters = tile(pattern, 2 * fingers)
    if letters.count("A") != fingers:
        raise BadArgument("pattern", f"'{pattern}' over {2 * fingers} fingers gives {letters}: "
                                     f"{letters.count('A')} A and {letters.count('B')} B, not {fingers} of each")
    return letters


def parse_ratio(text):
    """'1:2:2' -> [1, 2, 2]: two or more whole numbers of units, each at least 1."""
    parts = str(text).split(":")
    if len(parts) < 2 or not all(part.isdigit() and int(part) >= 1 for part in parts):
        raise BadArgument("ratio", f"'{text}' is not of the form 1:2:2 (whole numbers of units, at least 1, joined by ':')")
    return [int(part) for part in parts]


def centroid_fingers(ratio, fingers):
    """Finger letters of a mirror in one row, common centroid: 1:2:2 at 2 fingers a unit -> CCBBAABBCC.

    Each device puts half its fingers on each side of the centre, mirrored, the first
    device (the input) innermost and each device's fingers side by side, so that they
    share their diffusion. A device with an odd count of fingers needs the centre, and
    only one can have it: with two or more the centroids cannot agree, and that fails.
    """
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    counts = [units * fingers for units in ratio]
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    if len(odd) > 1:
        raise BadArgument("ratio", f"{':'.join(map(str, ratio))} at {fingers} fingers a unit gives "
                                   f"{', '.join(map(str, counts))} fingers: {len(odd)} devices with an odd count cannot "
                                   "share one centre; take an even number of --fingers")
    left = "".join(letter * (count // 2) for letter, count in reversed(list(zip(letters, counts))))
    return left + "".join(odd) + left[::-1]


@dataclass
class Region:
    """A source/drain diffusion between gates, on one net."""
    net: str


@dataclass
class Gate:
    """One finger: its device letter (DUMMY for a dummy) and its gate net."""
    device: str
    net: str


@dataclass
class Break:
    """The diffusion ends here and starts again after the spacing rule."""


def plan(letters, terminals, gates, tie, dummies):
    """The row from left to right: Region, Gate and Break items.

    terminals: {letter: (source net, drain net)}; gates: {letter: gate net}.
    Each finger is turned so that it shares the diffusion of its left neighbour where
    it can; of the turnings with the fewest breaks the first in order is taken, so the
    same input always gives the same row. dummies: fingers at each end, gate and outer
    diffusion on tie.
    """
    if not letters:
        raise BadArgument("fingers", "the row has no finger")
    # cost[i][o]: least breaks up to finger i with turning o (0: source left, 1: drain left)
    def sides(letter, turn):
        source, drain = terminals[letter]
        return (source, drain) if turn == 0 else (drain, source)

    cost = [[0, 0]]
    back = [[None, None]]
    for index in range(1, len(letters)):
        row, links = [], []
        for turn in (0, 1):
            left = sides(letters[index], turn)[0]
            options = [(cost[-1][prev] + (sides(letters[index - 1], prev)[1] != left), prev) for prev in (0, 1)]
            best = min(options)
            row.append(best[0])
            links.append(best[1])
        cost.append(row)
        back.append(links)
    turn = min((0, 1), key=lambda t: (cost[-1][t], t))
    turns = [turn]
    for index in range(len(letters) - 1, 0, -1):
        turn = back[index][turn]
        turns.append(turn)
    turns.reverse()

    items = []
    for _ in range(dummies):
        items += [Region(tie), Gate(DUMMY, tie)]
    for index, (letter, turn) in enumerate(zip(letters, turns)):
        left, right = sides(letter, turn)
        if index and items[-1].net != left:
            items += [Break(), Region(left)]
        elif not index:
            items.append(Region(left))
        items += [Gate(letter, gates[letter]), Region(right)]
    for _ in range(dummies):
        items += [Gate(DUMMY, tie), Region(tie)]
    return items


def dummy_drains(items):
    """The inner diffusion net of each dummy, left to right: what the schematic must list."""
    nets = []
    for at, item in enumerate(items):
        if isinstance(item, Gate) and item.device == DUMMY:
            left, right = items[at - 1].net, items[at + 1].net
            nets.append(right if left == item.net else left)
    return nets
