import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOSFET = re.compile(r"^sky130_fd_pr__(special_|esd_)?[np]fet_", re.IGNORECASE)
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_", re.IGNORECASE)
KIT = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)
NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2}
GROUND = {"0", "gnd"}


class NetcountError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    kind: str                   # x, m, c, r, ...
    nodes: tuple
    model: str                  # the subcircuit or model an X or M line names, else ""
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    line: int
    elements: list = field(default_factory=list)


@dataclass(frozen=True)
class Tally:
    mosfets: int = 0
    capacitors: int = 0
    others: int = 0             # kit resistors and diodes, sources, plain R, L, D
    nodes: int = 0              # nets inside, ports and ground left out

    def __add__(self, other):
        return Tally(self.mosfets + other.mosfets, self.capacitors + other.capacitors,
                     self.others + other.others, self.nodes + other.nodes)


@dataclass(frozen=True)
class Part:
    """One element line of the top subcircuit and everything under it."""
    instance: str
    cell: str
    tally: Tally


@dataclass(frozen=True)
class Count:
    top: str
    parts: tuple
    cells: dict                 # subcircuit or kit model -> instances in the flat netlist
    nodes: int                  # nets of the flat netlist, the top's ports included, ground left out

    @property
    def mosfets(self):
        return sum(part.tally.mosfets for part in self.parts)

    @property
    def capacitors(self):
        return sum(part.tally.capacitors for part in self.parts)

    @property
    def others(self):
        return sum(part.tally.others for part in self.parts)


# READING

def _statements(text, source):
    """(line number, words) of each statement: comments dropped, continued lines joined."""
    if "\x00" in text:
        raise NetcountError(f"{source}: holds NUL bytes, not a SPICE netlist")
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise NetcountError(f"{source}:{number}: a continued line with nothing before it")
            found[-1][1].extend(line[1:].split())
            continue
        found.append((number, line.split()))
    return found


def _element(words, number, source):
    name = words[0]
    kind = name[0].lower()
    where = f"{source}:{number}"
    if kind == "x":
        # drop params: and NAME=VALUE; the last word left names the subcircuit
        plain = []
        for word in words[1:]:
            if word.lower() == "params:" or "=" in word:
                break
            plain.append(word)
        if len(plain) < 2:
            raise NetcountError(f"{where}: '{' '.join(words)}' has no nodes or no subcircuit")
        return Element(name, kind, tuple(plain[:-1]), plain[-1], number)
    if kind not in NODES:
        raise NetcountError(f"{where}: '{' '.join(words)}' is no element that the count knows")
    count = NODES[kind]
    if len(words) < count + 2:
        raise NetcountError(f"{where}: '{' '.join(words)}' is missing nodes or its value")
    model = words[5] if kind == "m" else ""
    return Element(name, kind, tuple(words[1:count + 1]), model, number)


def parse(text, source="netlist"):
    """Every subcircuit of a netlist text, by lower-case name. Lines outside subcircuits are not read."""
    statements = _statements(text, source)
    if not statements:
        raise NetcountError(f"{source}: empty, no SPICE statement in it")
    found, current = {}, None
    for number, words in statements:
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetcountError(f"{source}:{number}: .subckt inside .subckt {current.name} "
                                    f"(line {current.line}), which has no .ends before it")
            if len(words) < 2:
                raise NetcountError(f"{source}:{number}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Subcircuit(words[1], tuple(ports), number)
        elif head == ".ends":
            if current is None:
                raise NetcountError(f"{source}:{number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise NetcountError(f"{source}:{number}: .ends {words[1]} closes .subckt {current.name} "
                                    f"(line {current.line})")
            key = current.name.lower()
            if key in found:
                raise NetcountError(f"{source}:{current.line}: .subckt {current.name} defined twice "
                                    f"(first at line {found[key].line})")
            found[key] = current
            current = None
        elif head == ".end":
            break
        elif current is None:
            continue
        elif head.startswith("."):
            continue
        else:
            current.elements.append(_element(words, number, source))
    if current is not None:
        raise NetcountError(f"{source}:{current.line}: .subckt {current.name} has no .ends")
    if not found:
        raise NetcountError(f"{source}: no .subckt in it")
    return found


# COUNTING

def _own(element, source):
    """The tally of one element that is no subcircuit instance."""
    if element.kind == "x":
        if MOSFET.match(element.model):
            return Tally(mosfets=1)
        if CAPACITOR.match(element.model):
            return Tally(capacitors=1)
        if KIT.match(element.model):
            return Tally(others=1)
        raise NetcountError(f"{source}:{element.line}: {element.name} names subcircuit {element.model}, "
                            "which the netlist does not define and the kit does not hold")
    if element.kind == "m":
        return Tally(mosfets=1)
    if element.kind == "c":
        return Tally(capacitors=1)
    return Tally(others=1)


class _Flattener:
    def __init__(self, subcircuits, source):
        self.subcircuits = subcircuits
        self.source = source
        self.done = {}                  # name -> (tally, cells)

    def tally(self, name, path=()):
        key = name.lower()
        if key in self.done:
            return self.done[key]
        if key in path:
            raise NetcountError(f"{self.source}: subcircuit {name} instantiates itself through "
                                + " > ".join(path + (key,)))
        subcircuit = self.subcircuits[key]
        total, cells = Tally(), {}
        for element in subcircuit.elements:
            inner, inner_cells = self.element(subcircuit, element, path + (key,))
            total += inner
            for cell, count in inner_cells.items():
                cells[cell] = cells.get(cell, 0) + count
        nets = _nets(subcircuit) - {port.lower() for port in subcircuit.ports}
        total += Tally(nodes=len(nets))
        self.done[key] = (total, cells)
        return self.done[key]

    def element(self, parent, element, path):
        """The tally of one element line of parent and the cells under it, the element's own cell included."""
        key = element.model.lower()
        if element.kind == "x" and key in self.subcircuits:
            subcircuit = self.subcircuits[key]
            if len(element.nodes) != len(subcircuit.ports):
                raise NetcountError(f"{self.source}:{element.line}: {element.name} in {parent.name} gives "
                                    f"{len(element.nodes)} nodes to {subcircuit.name}, which has "
                                    f"{len(subcircuit.ports)} ports")
            inner, inner_cells = self.tally(subcircuit.name, path)
            cells = dict(inner_cells)
            cells[subcircuit.name] = cells.get(subcircuit.name, 0) + 1
            return inner, cells
        own = _own(element, self.source)
        return own, ({element.model: 1} if element.model else {})


def _nets(subcircuit):
    nets = {node.lower() for element in subcircuit.elements for node in element.nodes}
    return nets - GROUND


def count(text, top, source="netlist"):
    """Transistors, capacitors and nodes under each element line of subcircuit top, the hierarchy flattened.

    A MOSFET is an M line, or an X line whose model is a kit transistor (sky130_fd_pr__nfet_01v8,
    pfet_01v8_hvt and the like); dummies count as any other finger. Capacitors are C lines and kit
    capacitors (cap_mim_m3_1). An X line naming neither a subcircuit of the text nor a kit device fails.
    """
    subcircuits = parse(text, source)
    key = top.lower()
    if key not in subcircuits:
        names = ", ".join(sorted(s.name for s in subcircuits.values()))
        raise NetcountError(f"{source}: no .subckt {top} (it defines {names})")
    flattener = _Flattener(subcircuits, source)
    subcircuit = subcircuits[key]
    parts, cells = [], {}
    for element in subcircuit.elements:
        tally, inner_cells = flattener.element(subcircuit, element, (key,))
        parts.append(Part(element.name, element.model or element.kind.upper(), tally))
        for cell, number in inner_cells.items():
            cells[cell] = cells.get(cell, 0) + number
    nodes = len(_nets(subcircuit) | {port.lower() for port in subcircuit.ports} - GROUND)
    nodes += sum(part.tally.nodes for part in parts)
    return Count(subcircuit.name, tuple(parts), cells, nodes)


def count_file(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetcountError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise NetcountError(f"{path}: not text ({problem.reason} at byte {problem.start})") from None
    return count(text, top, str(path))


# PRINTING

def table(result):
    """The count as a Markdown table, one row a part and a total."""
    rows = ["| part | cell | MOSFETs | capacitors | other | nodes inside |", "|---|---|---|---|---|---|"]
    for part in result.parts:
        tally = part.tally
        rows.append(f"| {part.instance} | {part.cell} | {tally.mosfets} | {tally.capacitors} | {tally.others} "
                    f"| {tally.nodes} |")
    rows.append(f"| total | {result.top} | {result.mosfets} | {result.capacitors} | {result.others} "
                f"| {result.nodes} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brucell.netcount",
                                     description="Count the transistors of a SPICE netlist by part.")
    parser.add_argument("netlist", help="SPICE file")
    parser.add_argument("top", help="the subcircuit whose element lines are the parts")
    parser.add_argument("--cells", action="store_true", help="also list every subcircuit and kit model, "
                                                              "with its instances in the flat netlist")
    arguments = parser.parse_args(argv)
    try:
        result = count_file(arguments.netlist, arguments.top)
    except NetcountError as problem:
        sys.stderr.write(f"netcount: {problem}\n")
        return 1
    print(table(result))
    if arguments.cells:
        print()
        print("| cell | instances |")
        print("|---|---|")
        for cell, number in sorted(result.cells.items()):
            print(f"| {cell} | {number} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
