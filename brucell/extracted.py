import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A MOS as Magic writes it: terminals in the order drain, gate, source, body, and its parameters."""
    name: str
    model: str
    nodes: tuple
    parameters: dict


@dataclass(frozen=True)
class Element:
    """A two-terminal resistor or capacitor: its nodes and value in ohm or F."""
    name: str
    a: str
    b: str
    value: float


@dataclass(frozen=True)
class Junction:
    """Drain and source diffusion summed over the device terminals of one net: um2 and um, as in the file."""
    area: float
    perimeter: float
    terminals: int


@dataclass
class Netlist:
    """One subcircuit of an extracted netlist: ports in order, MOS devices, resistors and capacitors."""
    path: Path
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def net(self, node):
        """The net a node belongs to: NET for NET itself and for its pieces NET__*.

        A port whose own name holds '__' is matched first, longest first, so its pieces are not
        cut at the wrong place.
        """
        for port in sorted(self.ports, key=len, reverse=True):
            if node == port or node.startswith(port + "__"):
                return port
        return node.split("__", 1)[0]


# READING

def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise ExtractedError(f"{where}: '{text}' is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def _lines(path):
    """(line number, text) of each statement, continued lines joined and comments dropped."""
    joined = []
    for count, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise ExtractedError(f"{path}:{count}: a continued line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
            continue
        joined.append((count, text))
    return joined


def read(path, cell=None):
    """The subcircuit of an extracted netlist (the file's only one, unless cell names it).

    Every line must be understood: an element the reader does not know fails, so that no
    capacitance or diffusion goes missing without notice.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no such extracted netlist")
    found, current = [], None
    for count, text in _lines(path):
        where = f"{path}:{count}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise ExtractedError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise ExtractedError(f"{where}: .subckt without a name")
            current = Netlist(path, words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if current is None:
                raise ExtractedError(f"{where}: .ends outside a subcircuit")
            found.append(current)
            current = None
        elif head == ".end" and current is None:
            continue
        elif current is None:
            raise ExtractedError(f"{where}: '{text}' outside a subcircuit")
        elif head[0] in "xm":
            current.devices.append(_device(words, where))
        elif head[0] in "rc":
            if len(words) != 4:
                raise ExtractedError(f"{where}: '{text}' is not NAME NODE NODE VALUE")
            element = Element(words[0], words[1], words[2], number(words[3], where))
            (current.resistors if head[0] == "r" else current.capacitors).append(element)
        else:
            raise ExtractedError(f"{where}: '{text}' is not an element that this reader knows")
    if current is not None:
        raise ExtractedError(f"{path}: .subckt {current.name} has no .ends")
    if cell is not None:
        chosen = [netlist for netlist in found if netlist.name == cell]
        if not chosen:
            raise ExtractedError(f"{path}: no subcircuit {cell}")
        return chosen[0]
    if len(found) != 1:
        raise ExtractedError(f"{path}: {len(found)} subcircuits; name the one to read")
    return found[0]


def _device(words, where):
    """A MOS line: X or M, drain, gate, source, body, model, then name=value pairs."""
    positional = [w for w in words if "=" not in w]
    pairs = [w for w in words if "=" in w]
    if len(positional) != 6 or words[:6] != positional:
        raise ExtractedError(f"{where}: '{' '.join(words)}' is not a MOS: NAME D G S B MODEL name=value ...")
    parameters = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise ExtractedError(f"{where}: '{pair}' is not name=value")
        parameters[key.lower()] = number(value, where)
    return Device(words[0], positional[5], tuple(positional[1:5]), parameters)


# FIGURES

def junctions(netlist):
    """{net: Junction}: ad and pd on each drain, as and ps on each source, summed per net.

    A dummy counts like any device, for the nets that its terminals sit on. A device whose
    drain or source lacks its pair of parameters fails.
    """
    sums = {}
    for device in netlist.devices:
        for node, area, perimeter in ((device.nodes[0], "ad", "pd"), (device.nodes[2], "as", "ps")):
            if area not in device.parameters or perimeter not in device.parameters:
                raise ExtractedError(f"{netlist.path}: {device.name} has no {area} and {perimeter}")
            net = netlist.net(node)
            total = sums.get(net, (0.0, 0.0, 0))
            sums[net] = (total[0] + device.parameters[area], total[1] + device.parameters[perimeter], total[2] + 1)
    return {net: Junction(*values) for net, values in sorted(sums.items())}


def coupling(netlist, first, second):
    """The capacitance in F between two nets: every capacitor from a piece of one to a piece of the other."""
    if first == second:
        raise ExtractedError(f"{netlist.path}: a coupling needs two nets, not {first} twice")
    _known(netlist, first, second)
    return sum(c.value for c in netlist.capacitors if {netlist.net(c.a), netlist.net(c.b)} == {first, second})


def couplings(netlist):
    """{(net, net): F} for every pair of distinct nets joined by a capacitor, the names of each pair in order."""
    totals = {}
    for c in netlist.capacitors:
        pair = tuple(sorted((netlist.net(c.a), netlist.net(c.b))))
        if pair[0] != pair[1]:
            totals[pair] = totals.get(pair, 0.0) + c.value
    return dict(sorted(totals.items()))


def to_ground(netlist, net, grounds=("0", "untied_substrate")):
    """The capacitance in F from a net to the ground nets (by default 0 and Magic's untied substrate).

    Name the body net too where it is the substrate (the body of an nfet cell): Magic then puts
    the substrate's capacitance on it.
    """
    grounds = set(grounds)
    if net in grounds:
        raise ExtractedError(f"{netlist.path}: {net} is one of the ground nets")
    _known(netlist, net)
    total = 0.0
    for c in netlist.capacitors:
        nets = (netlist.net(c.a), netlist.net(c.b))
        if net in nets and (set(nets) - {net}) & grounds:
            total += c.value
    return total


def _known(netlist, *nets):
    present = set(netlist.ports)
    for element in netlist.capacitors + netlist.resistors:
        present |= {netlist.net(element.a), netlist.net(element.b)}
    for device in netlist.devices:
        present |= {netlist.net(node) for node in device.nodes}
    for net in nets:
        if net not in present:
            raise ExtractedError(f"{netlist.path}: no net {net}")
