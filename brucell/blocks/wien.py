import os
import re
from pathlib import Path

from .. import amplifiers, cells, inputs, netlist, prims, tech
from ..errors import BadArgument
from ..sizing import mim

RATIO_LEAST, RATIO_MOST = 6, 40          # at least one main unit on the second integrator
N_MOST = 10
TRIM_MOST = 4
DELAY_UNITS = 7                          # MIM units on the clock line's loaded inverter: the non-overlap
VCM_UNITS = 8
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1",
             "sky130_fd_sc_hd__clkdlybuf4s50_1")
SWITCH = {"n": ("nfet_01v8", 0.42, 0.15), "p": ("pfet_01v8", 0.42, 0.15)}
VCM_TOP = ("nfet_01v8", 1.0, 2.0)       # its source at VCM raises its Vth, so it is the shorter
VCM_BOTTOM = ("nfet_01v8", 1.0, 8.0)
BIAS = {"dev": "nfet_01v8", "ratio": "4:1:1:1:1", "w": 2, "l": 4, "fingers": 2, "pattern": "BAACDAAE", "dummies": 1}
PORTS = ["VDD", "VSS", "CLK", "IBIAS"]


class Block:
    """A block's schematic held in memory: one netlist a cell, each whole with the subcircuits it uses.

    spice is the top cell's; cells maps every cell's name to its netlist, inner cells first. write() puts
    each on disk as OUT/../spice/CELL.spice. No layout yet.
    """

    def __init__(self, name, cells_spice, ports, report=()):
        self.name, self.cells, self.ports, self.report = name, dict(cells_spice), list(ports), list(report)
        self.spice = self.cells[name]

    def write(self, out=cells.DEFAULT_OUT):
        written = [(cells.outputs(out, cell).spice, text) for cell, text in self.cells.items()]
        inputs.write_all(written)
        return [path for path, _ in written]


def wien(ratio=10, n=3, trim=4, name="wien"):
    """The oscillator's schematic as three cells: the frequency selector, the core and the top.

    ratio: integrating to sampling capacitance of the first integrator, so w0T = 1/ratio; n: stage A's
    capacitive input in units; trim: bits of the trim bank. The cells are fsel, NAME_core and NAME (with
    name "wien": fsel, wien_core, wien). The layout comes later.
    """
    ratio = inputs.count("ratio", ratio, RATIO_LEAST, RATIO_MOST)
    n = inputs.count("n", n, 1, N_MOST)
    trim = inputs.count("trim", trim, 1, TRIM_MOST)
    name = inputs.name("name", name)
    names = cell_names(name)

    ota = f"{name}_ota"
    bias = prims.mirror(name=f"{name}_bias", **BIAS)
    stages = [{"label": "a", "hold": 1, "direct": n, "sc_in": 3, "sc_fb": 1, "compensated": False},
              {"label": "b", "hold": 1, "direct": 1, "sc_in": 1, "sc_fb": 1, "compensated": True}]
    values = {
        "name": name, "fsel": names["fsel"], "core": names["core"], "ratio": ratio, "n": n, "trim": trim,
        "delay_units": DELAY_UNITS, "vcm_units": VCM_UNITS,
        "fixed_trim": 10 - 2 ** (trim - 1), "stages": stages, "ota": ota, "bias": bias.name,
        "unit": f"{mim.UNIT_SIDE:g}", "trim_unit": f"{mim.TRIM_SIDE:g}",
        "cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "unit": f"{mim.UNIT_SIDE:g}", "trim": f"{mim.TRIM_SIDE:g}"},
        "tg": {kind: lone(*device) for kind, device in SWITCH.items()}, "vcm": {"top": lone(*VCM_TOP), "bottom": lone(*VCM_BOTTOM)},
        "kit_cells": kit_cells(KIT_CELLS), "ota_text": amplifiers.ota_text(name=ota).rstrip("\n"),
        "bias_text": bias.spice.rstrip("\n"),
    }
    text = _compact(netlist.render("wien", **values))
    cells_spice = {cell: closure(text, cell) for cell in (names["fsel"], names["core"], name)}
    ports = PORTS + [f"TRIM{k}" for k in range(trim)] + ["VOUT"]
    return Block(name, cells_spice, ports)


def cell_names(name):
    """The selector, the core and the top of a block named name: fsel, wien_core and wien for wien."""
    return {"fsel": "fsel" if name == "wien" else f"{name}_fsel", "core": f"{name}_core", "top": name}


def closure(text, top):
    """The netlist of one cell: the header comments, then every subcircuit that top uses, in the order written."""
    blocks, order, header, current = {}, [], [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
            order.append(current)
        if current is None:
            header.append(line)
        else:
            blocks[current].append(line)
        if words[:1] and words[0].lower() == ".ends":
            current = None
    if top not in blocks:
        raise BadArgument("block", f"the netlist has no .subckt {top}")
    used, waiting = set(), [top]
    while waiting:
        cell = waiting.pop()
        if cell in used:
            continue
        used.add(cell)
        for line in blocks[cell][1:]:
            words = line.split()
            if words and words[0][0].upper() == "X":
                kind = [word for word in words if "=" not in word][-1]
                if kind in blocks:
                    waiting.append(kind)
    kept = [line for line in header if line.strip()]
    for cell in order:
        if cell in used:
            kept += [""] + blocks[cell]
    return "\n".join(kept) + "\n"


def lone(dev, w, l):
    """One finger as a row would draw it alone: the model, sizes, sa, sb and its end diffusions."""
    kind = tech.device(dev)
    end = prims.devices.geometry(tech.nm(l))[0] * tech.DBU
    return {"model": kind["model"], "w": f"{w:g}", "l": f"{l:g}", "sa": f"{end:g}", "sb": f"{end:g}",
            "area": f"{w * end:.6g}", "perimeter": f"{2 * (w + end):.6g}"}


def kit_cells(names):
    """The subcircuits of the named standard cells, read from the kit's SPICE file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BadArgument("block", "PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BadArgument("block", f"the kit's standard cells are missing: {path}")
    text = path.read_text()
    found = []
    for cell in names:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise BadArgument("block", f"{path} has no subcircuit {cell}")
        found.append(match[0])
    return found


def _compact(text):
    """The rendered netlist with the blank lines inside subcircuits, which the template's macros leave, taken out."""
    kept, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not (inside and not line.strip()):
            kept.append(line)
        if word == ".ends":
            inside = False
    return "\n".join(kept) + "\n"
