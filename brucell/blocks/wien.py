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
BIAS = {"dev": "nfet_01v8", "ratio": "4:1:1:1:1", "w": 1, "l": 4, "fingers": 4, "dummies": 2}
PORTS = ["VDD", "VSS", "CLK", "IBIAS"]


class Block:
    """A block's schematic held in memory; write() puts OUT/../spice/NAME.spice on disk. No layout yet."""

    def __init__(self, name, spice, ports, report=()):
        self.name, self.spice, self.ports, self.report = name, spice, list(ports), list(report)

    def write(self, out=cells.DEFAULT_OUT):
        files = cells.outputs(out, self.name)
        inputs.write_all([(files.spice, self.spice)])
        return files.spice


def wien(ratio=10, n=3, trim=4, name="wien"):
    """The oscillator core's schematic: selector, gain stages A and B, switches, clock, trim bank, bias and VCM.

    ratio: integrating to sampling capacitance of the first integrator, so w0T = 1/ratio; n: stage A's
    capacitive input in units; trim: bits of the trim bank. The layout comes later.
    """
    ratio = inputs.count("ratio", ratio, RATIO_LEAST, RATIO_MOST)
    n = inputs.count("n", n, 1, N_MOST)
    trim = inputs.count("trim", trim, 1, TRIM_MOST)
    name = inputs.name("name", name)

    ota = f"{name}_ota"
    bias = prims.mirror(name=f"{name}_bias", **BIAS)
    stages = [{"label": "a", "hold": 1, "direct": n, "sc_in": 3, "sc_fb": 1, "compensated": False},
              {"label": "b", "hold": 1, "direct": 1, "sc_in": 1, "sc_fb": 1, "compensated": True}]
    values = {
        "name": name, "ratio": ratio, "n": n, "trim": trim, "delay_units": DELAY_UNITS, "vcm_units": VCM_UNITS,
        "fixed_trim": 10 - 2 ** (trim - 1), "stages": stages, "ota": ota, "bias": bias.name,
        "unit": f"{mim.UNIT_SIDE:g}", "trim_unit": f"{mim.TRIM_SIDE:g}",
        "cap": {"model": "sky130_fd_pr__cap_mim_m3_1", "unit": f"{mim.UNIT_SIDE:g}", "trim": f"{mim.TRIM_SIDE:g}"},
        "tg": {kind: lone(*device) for kind, device in SWITCH.items()}, "vcm": {"top": lone(*VCM_TOP), "bottom": lone(*VCM_BOTTOM)},
        "kit_cells": kit_cells(KIT_CELLS), "ota_text": amplifiers.ota_text(name=ota).rstrip("\n"),
        "bias_text": bias.spice.rstrip("\n"),
    }
    text = _compact(netlist.render("wien", **values))
    ports = PORTS + [f"TRIM{k}" for k in range(trim)] + ["VOUT"]
    return Block(name, text, ports)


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
