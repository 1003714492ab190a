import math
import os
import re
import stat
import uuid
from decimal import Decimal, localcontext
from pathlib import Path

from .errors import BadArgument

DECIMAL = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?", re.ASCII)
WHOLE = re.compile(r"[+-]?[0-9]+", re.ASCII)
UNITS = re.compile(r"[0-9]+", re.ASCII)
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*", re.ASCII)
NAME_MOST = 64          # characters of a cell, SPICE and file name
RATIO_PART_MOST = 64    # units of one device of a mirror
NAME_RULE = f"a name is a letter, then letters, digits and underscores (ASCII only), at most {NAME_MOST} characters"


def shown(value):
    """A refused value as the message quotes it, cut short so that a long one cannot flood the terminal."""
    try:
        text = repr(value)
    except ValueError:
        # Python will not print an int of more than 4300 digits
        return f"an int of {value.bit_length()} bits"
    return text if len(text) <= 40 else text[:37] + "..."


def figure(number):
    return f"{number:.12g}"


# NUMBERS

def number(keyword, value, least, most, grid_um=None):
    """A length in um from least to most, both allowed, and on the grid_um grid when one is given."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise BadArgument(keyword, f"{shown(value)} is not a number of um")
    if isinstance(value, str):
        if not DECIMAL.fullmatch(value):
            raise BadArgument(keyword, f"{shown(value)} is not a number of um in ASCII decimal notation (such as 0.42 or 4.2e-1)")
    try:
        size = float(value)
    except OverflowError:
        size = math.inf if value > 0 else -math.inf

    # A decimal string or an int too large for a float is out of range, not garbled
    if math.isnan(size) or (math.isinf(size) and isinstance(value, float)):
        raise BadArgument(keyword, f"{shown(value)} is not a finite number of um")
    said = figure(size) if math.isfinite(size) else shown(value)
    if size < least:
        raise BadArgument(keyword, f"{said} um is under the kit's minimum of {figure(least)} um")
    if size > most:
        raise BadArgument(keyword, f"{said} um is over the most allowed, {figure(most)} um")

    if grid_um is not None:
        on_grid(keyword, Decimal(value if isinstance(value, str) else repr(value)), grid_um)
    return size


def on_grid(keyword, size, grid_um):
    """Refuse a size in um that is not a whole number of grid steps; both go to exact nm first."""
    with localcontext() as context:
        # Enough digits that no product below is rounded
        context.prec = len(str(size)) + 40
        step = Decimal(repr(float(grid_um))) * 1000
        if step <= 0 or step != step.to_integral_value():
            raise ValueError(f"a grid of {grid_um} um is not a positive whole number of nm")
        nm = size * 1000
        if nm == nm.to_integral_value() and int(nm) % int(step) == 0:
            return
        below = math.floor(nm / step) * int(step)
    raise BadArgument(keyword, f"{shown(str(size))[1:-1]} um is off the {figure(float(grid_um))} um grid; the nearest "
                               f"sizes on it are {figure(below / 1000)} um and {figure((below + int(step)) / 1000)} um")


def count(keyword, value, least, most):
    """A whole number from least to most, both allowed."""
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise BadArgument(keyword, f"{shown(value)} is not a whole number")
    if isinstance(value, float):
        raise BadArgument(keyword, f"{shown(value)} is a float; a count is a whole number (an int or ASCII digits)")
    if isinstance(value, str) and not WHOLE.fullmatch(value):
        raise BadArgument(keyword, f"{shown(value)} is not a whole number in ASCII digits")

    # Python refuses to read an int of more than 4300 digits, and any such count is far out of range
    try:
        whole = int(value)
    except ValueError:
        raise BadArgument(keyword, f"{shown(value)} has too many digits; a count runs from {least} to {most}") from None
    if whole < least:
        raise BadArgument(keyword, f"{shown(whole)} is under the least allowed, {least}")
    if whole > most:
        raise BadArgument(keyword, f"{shown(whole)} is over the most allowed, {most}")
    return whole


# WORDS

def name(keyword, value):
    """A cell name, which is also its SPICE subcircuit and the stem of its files."""
    if not isinstance(value, str):
        raise BadArgument(keyword, f"{shown(value)} is not text; {NAME_RULE}")
    if not NAME.fullmatch(value):
        raise BadArgument(keyword, f"{shown(value)} is not a name; {NAME_RULE}")
    if len(value) > NAME_MOST:
        raise BadArgument(keyword, f"{shown(value)} has {len(value)} characters; {NAME_RULE}")
    return value


def text(keyword, value, choices=None):
    if not isinstance(value, str):
        raise BadArgument(keyword, f"{shown(value)} is not text")
    if choices is not None and value not in choices:
        raise BadArgument(keyword, f"{shown(value)} is not one of {', '.join(choices)}")
    return value


def ratio(keyword, value):
    """'1:2:2' -> [1, 2, 2], the units of the input and of each output of a mirror."""
    form = f"two or more whole numbers from 1 to {RATIO_PART_MOST} in ASCII digits, joined by ':' (such as 1:2:2)"
    if not isinstance(value, str):
        raise BadArgument(keyword, f"{shown(value)} is not text; a ratio is {form}")
    parts = value.split(":")
    if len(parts) < 2 or not all(UNITS.fullmatch(part) for part in parts):
        raise BadArgument(keyword, f"{shown(value)} is not a ratio; a ratio is {form}")
    # Leading zeros are dropped first because Python refuses to read an int of more than 4300 digits
    units = [part.lstrip("0") or "0" for part in parts]
    if not all(len(unit) <= 3 and 1 <= int(unit) <= RATIO_PART_MOST for unit in units):
        raise BadArgument(keyword, f"{shown(value)} has a part out of range; a ratio is {form}")
    return [int(unit) for unit in units]


# FILES

def write_all(files):
    """Write each (path, content) pair, all of them or none.

    Every content goes to a temporary file beside its target first. Only when all are written
    are they renamed into place, each existing target renamed aside first, so that a failure
    at any step can put back the old files and remove the folders made here.
    """
    files = list(files)
    targets = [Path(path) for path, _ in files]
    contents = [content.encode("utf-8") if isinstance(content, str) else content for _, content in files]
    if not all(isinstance(content, bytes) for content in contents):
        raise TypeError("write_all takes str or bytes contents")
    if len({os.path.abspath(target) for target in targets}) < len(targets):
        raise ValueError("write_all was given one path twice")

    made, temporaries, spares, backups, placed = [], {}, [], {}, []
    step = None
    try:
        # Targets and their folders
        for target in targets:
            step = f"{target} cannot be checked"
            kind = entry_kind(target)
            if kind not in (None, "file"):
                raise BadArgument("out", f"{target} cannot be written: it is a {kind}, not a file")
            folder = target.parent
            while folder_kind(folder) is None and folder.parent != folder:
                folder = folder.parent
            found = folder_kind(folder)
            if found != "folder":
                raise BadArgument("out", f"the folder {target.parent} cannot be made: {folder} is "
                                         f"{'a ' + found if found else 'missing'}, not a folder")

        # Folders
        for target in targets:
            missing = []
            folder = target.parent
            while folder_kind(folder) is None:
                missing.append(folder)
                folder = folder.parent
            for folder in reversed(missing):
                step = f"the folder {folder} cannot be made"
                os.mkdir(folder)
                made.append(folder)

        # Temporaries
        for target, content in zip(targets, contents):
            step = f"{target.parent} cannot be written"
            temporaries[target] = create_beside(target, "new")
            with open(temporaries[target], "wb") as stream:
                stream.write(content)
                stream.flush()
                os.fsync(stream.fileno())

        # Into place
        for target in targets:
            step = f"{target} cannot be put in place"
            if entry_kind(target) == "file":
                spares.append(create_beside(target, "old"))
                os.replace(target, spares[-1])
                backups[target] = spares.pop()
            os.replace(temporaries[target], target)
            del temporaries[target]
            placed.append(target)
    except BaseException as failure:
        troubles = roll_back(made, [*temporaries.values(), *spares], backups, placed)
        if not isinstance(failure, OSError):
            raise
        reason = failure.strerror or str(failure)
        outcome = "; nothing was changed" if not troubles else "; " + "; ".join(troubles)
        raise BadArgument("out", f"{step} ({reason}){outcome}") from None

    # Old copies
    for target, backup in backups.items():
        try:
            os.unlink(backup)
        except OSError as failure:
            raise BadArgument("out", f"every file was written, but the old copy {backup} of {target} "
                                     f"cannot be removed ({failure.strerror})") from None


def entry_kind(path):
    """None when nothing is at path, else 'file', 'folder' or what else is there. A link is not followed."""
    try:
        mode = os.lstat(path).st_mode
    except (FileNotFoundError, NotADirectoryError):
        return None
    if stat.S_ISREG(mode):
        return "file"
    if stat.S_ISDIR(mode):
        return "folder"
    if stat.S_ISLNK(mode):
        return "symbolic link"
    return "special file"


def folder_kind(path):
    """As entry_kind, but a link is followed, because a build folder is often a link to another disk."""
    try:
        mode = os.stat(path).st_mode
    except (FileNotFoundError, NotADirectoryError):
        return None
    return "folder" if stat.S_ISDIR(mode) else "file" if stat.S_ISREG(mode) else "special file"


def create_beside(target, suffix):
    """An empty file of a fresh name in the folder of target. O_EXCL keeps it off any file already there."""
    path = target.with_name(f".{target.name}.{uuid.uuid4().hex[:12]}.{suffix}")
    os.close(os.open(path, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666))
    return path


def roll_back(made, leftovers, backups, placed):
    """Undo write_all as far as it went. Returns what could not be undone, in words."""
    troubles = []

    def attempt(action, path, words):
        try:
            action(path)
        except FileNotFoundError:
            pass
        except OSError as failure:
            troubles.append(f"{words} ({failure.strerror})")

    # New files out, old ones back
    for target in reversed(placed):
        if target not in backups:
            attempt(os.unlink, target, f"the new {target} cannot be removed")
    for target, backup in backups.items():
        attempt(lambda path, target=target: os.replace(path, target), backup,
                f"the old {target} cannot be put back from {backup}")
    for leftover in leftovers:
        attempt(os.unlink, leftover, f"the temporary {leftover} cannot be removed")

    # Folders made here, deepest first
    for folder in reversed(made):
        attempt(os.rmdir, folder, f"the new folder {folder} cannot be removed")
    return troubles
