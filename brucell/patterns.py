from collections import Counter
from dataclasses import dataclass

from .errors import BadArgument

DUMMY = "dummy"   # device of a dummy finger; device letters are single capitals


def tile(pattern, count):
    """The pattern repeated over count places: ABBA over 6 is ABBAAB."""
    if not pattern:
        raise BadArgument("pattern", "is empty")
    return (pattern * (count // len(pattern) + 1))[:count]


def pair_letters(pattern, fingers):
    """Finger letters of a pair, left to right.

    A pattern of 2 x fingers letters is the whole row, one letter a finger (ABBABAAB).
    Any other pattern is tiled over units of two fingers that share a drain, so ABBA over
    4 fingers a device is AA BB BB AA: every drain then lies between two fingers of its own
    device, and DA and DB get the same diffusions.
    """
    if not pattern or set(pattern) - set("AB"):
        raise BadArgument("pattern", f"'{pattern}' may hold only the letters A and B")
    if set(pattern) != set("AB"):
        raise BadArgument("pattern", f"'{pattern}' must hold both A and B")
    if len(pattern) == 2 * fingers:
        letters = pattern
    elif fingers % 2:
        raise BadArgument("pattern", f"'{pattern}' is tiled over units of two fingers, so the fingers of each device "
                                     f"must be even, not {fingers}; or give the whole row, {2 * fingers} letters")
    else:
        letters = "".join(letter * 2 for letter in tile(pattern, fingers))
    if letters.count("A") != fingers:
        raise BadArgument("pattern", f"'{pattern}' over {fingers} fingers a device gives {letters}: "
                                     f"{letters.count('A')} A and {letters.count('B')} B, not {fingers} of each")
    return letters


def centroid_fingers(ratio, fingers):
    """Finger letters of a mirror in one row, common centroid: 1:2:2 at 2 fingers a unit -> CCBBAABBCC.

    Fingers go in couples that share a drain, so every device needs an even count of
    fingers. Each device puts half its couples on each side of the centre, the input
    innermost; a device with an odd count of couples needs the centre, and only one can
    have it.
    """
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    counts = [units * fingers for units in ratio]
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    if odd:
        raise BadArgument("fingers", f"{':'.join(map(str, ratio))} at {fingers} fingers a unit gives "
                                     f"{', '.join(map(str, counts))} fingers; every device needs an even count so that "
                                     "its fingers pair on shared drains: take an even --fingers")
    couples = [count // 2 for count in counts]
    centre = [letter for letter, count in zip(letters, couples) if count % 2]
    if len(centre) > 1:
        raise BadArgument("fingers", f"{':'.join(map(str, ratio))} at {fingers} fingers a unit gives "
                                     f"{', '.join(map(str, couples))} couples of fingers: {len(centre)} devices with an "
                                     "odd count cannot share one centre; take --fingers a multiple of 4")
    left = "".join(letter * (count // 2) for letter, count in reversed(list(zip(letters, couples))))
    row = left + "".join(centre) + left[::-1]
    return "".join(letter * 2 for letter in row)


def mirror_row(pattern, ratio, fingers):
    """Finger letters of a mirror from its row in units: BBBBACBBBB at 2 fingers a unit for 1:8:1.

    Each letter is one unit of fingers fingers, A the input and B, C, ... the outputs in order, so
    a row that cannot stand in common centroid is given as drawn. Each device must get exactly its
    units; the plan then turns the fingers, and a row whose drains come out unequal is refused.
    """
    letters = [chr(ord("A") + index) for index in range(len(ratio))]
    if not pattern or set(pattern) - set(letters):
        raise BadArgument("pattern", f"'{pattern}' may hold only the letters {''.join(letters)}, one a unit "
                                     f"for the {len(ratio)} devices of {':'.join(map(str, ratio))}")
    for letter, units in zip(letters, ratio):
        if pattern.count(letter) != units:
            raise BadArgument("pattern", f"'{pattern}' gives {letter} {pattern.count(letter)} units, "
                                         f"not the {units} of the ratio {':'.join(map(str, ratio))}")
    return "".join(letter * fingers for letter in pattern)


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

    def sides(letter, turn):
        source, drain = terminals[letter]
        return (source, drain) if turn == 0 else (drain, source)

    # least breaks up to each finger, per turning (0: source left)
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


def drain_kinds(items, drain):
    """Each diffusion region on the net drain, as (fingers beside it, dummies beside it, diffusion ends)."""
    kinds = Counter()
    for at, item in enumerate(items):
        if not isinstance(item, Region) or item.net != drain:
            continue
        beside = [items[k] if 0 <= k < len(items) else None for k in (at - 1, at + 1)]
        gates = [g for g in beside if isinstance(g, Gate)]
        dummies = sum(g.device == DUMMY for g in gates)
        kinds[(len(gates) - dummies, dummies, 2 - len(gates))] += 1
    return kinds


def check_drains(items, drains, units, argument):
    """Matched devices must have the same drain diffusions per unit, or the row is refused."""
    kinds = [drain_kinds(items, drain) for drain in drains]
    for drain, kind, count in zip(drains[1:], kinds[1:], units[1:]):
        scaled_first = Counter({key: value * count for key, value in kinds[0].items()})
        scaled = Counter({key: value * units[0] for key, value in kind.items()})
        if scaled != scaled_first:
            raise BadArgument(argument, f"the row gives {drains[0]} and {drain} unequal drain diffusions per unit "
                                        f"({_describe(kinds[0])} against {_describe(kind)}); "
                                        "matched devices need equal drains")


def _describe(kinds):
    words = []
    for (fingers, dummies, ends), count in sorted(kinds.items()):
        words.append(f"{count} x ({fingers} finger{'s' if fingers != 1 else ''}, {dummies} dummy, {ends} end)")
    return " + ".join(words) if words else "none"
