import argparse
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brucell import bench, netcount, osc, trim  # noqa: E402
from brucell.ngspice import Ngspice, NgspiceError  # noqa: E402
from brucell.errors import BadArgument  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
OUT = ROOT / "build/budget"
CORE_NEXT = ROOT / "build/spice/wien_core.spice"

WARMUP = 10                     # clocks after the operating point, not timed
COUNTED = 100                   # clocks timed: 1 ms at 100 kHz
COPIES = 10                     # primitives a deck in the extraction comparison

# STAND-IN OF THE AMPLITUDE LOOP'S LOGIC
START_CODE = 100
GROWTH = 13520                  # cut = round(GROWTH / clocks from Vref/8 to 0.95 Vref)
CODES_USED = (55, 82)           # the cut is clamped to the codes the 40 samples need
TICK = 40                       # clocks a step of the growth timer, half a window
LOGIC_PORTS = ("VDD VSS CLK RSTN HI LO PP LH LL V8 ARM " + " ".join(f"CODE{i}" for i in range(7)) + " "
               + " ".join(f"CODEB{i}" for i in range(7)) + " DROP DROPB TRACKH TRACKHB TRACKL TRACKLB").split()



class BudgetError(RuntimeError):
    pass


# KIT

def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise BudgetError(f"{path}: the kit's standard-cell netlist is missing")
    return path


def kit_cells(path):
    """name -> (ports, text of its .subckt to .ends) of every cell in the kit's netlist."""
    cells, name, body = {}, None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, body = words[1], []
        if name:
            body.append(line)
        if name and words and words[0].lower() == ".ends":
            ports = body[0].split()[2:]
            cells[name] = (ports, "\n".join(body))
            name = None
    if not cells:
        raise BudgetError(f"{path}: no .subckt found")
    return cells


def header(process, res, temp, vdd):
    """The models at one corner, as signoff writes them into each run's header.spice."""
    try:
        return bench.header(process, res, temp, vdd)
    except BadArgument as problem:
        raise BudgetError(str(problem)) from None


# LOGIC

class Logic:
    """A netlist of kit cells built gate by gate; every cell's pins are mapped by name."""

    def __init__(self, cells, clock="clkl"):
        self.cells = cells
        self.clock = clock
        self.lines = []
        self.used = Counter()
        self.groups = Counter()
        self.group = ""
        self.serial = 0

    def cell(self, kind, out=None, **pins):
        name = PREFIX + kind
        if name not in self.cells:
            raise BudgetError(f"the kit has no cell {name}")
        ports = self.cells[name][0]
        outputs = [p for p in ports if p not in pins and p not in SUPPLIES]
        if len(outputs) != 1:
            raise BudgetError(f"{name}: pins {sorted(pins)} leave outputs {outputs}")
        unknown = set(pins) - set(ports)
        if unknown:
            raise BudgetError(f"{name} has no pins {sorted(unknown)}")
        self.serial += 1
        out = out or f"n{self.serial}"
        nodes = [SUPPLIES.get(p) or pins.get(p) or out for p in ports]
        self.used[kind] += 1
        self.groups[self.group] += 1
        self.lines.append(f"X{self.group}{self.serial} {' '.join(nodes)} {name}")
        return out

    def inv(self, a, out=None):
        return self.cell("inv_1", out, A=a)

    def gate(self, kind, *inputs, out=None):
        names = "ABCD"
        return self.cell(f"{kind}{len(inputs)}_1", out, **dict(zip(names, inputs)))

    def xor(self, a, b, out=None):
        return self.cell("xor2_1", out, A=a, B=b)

    def flop(self, d, reset=None, set_=None, out=None):
        if reset:
            return self.cell("dfrtp_1", out, CLK=self.clock, D=d, RESET_B=reset)
        if set_:
            return self.cell("dfstp_1", out, CLK=self.clock, D=d, SET_B=set_)
        return self.cell("dfxtp_1", out, CLK=self.clock, D=d)

    def any_of(self, bars):
        """OR of terms given by their complements (NAND-NAND), in gates of at most four inputs."""
        if len(bars) <= 4:
            return self.gate("nand", *bars)
        partial = [self.gate("nand", *bars[i:i + 4]) for i in range(0, len(bars), 4)]
        return self.gate("or", *partial)


def table_codes():
    """The code loaded on arrival for each step count of the growth timer, read at the middle of the step."""
    low, high = START_CODE - CODES_USED[1], START_CODE - CODES_USED[0]
    codes = []
    for step in range(16):
        clocks = TICK * step + TICK // 2
        codes.append(START_CODE - min(max(round(GROWTH / clocks), low), high))
    return codes


def implicants(ones):
    """Prime implicants of a function of four inputs, each (value, mask of free bits)."""
    level = {(m, 0) for m in ones}
    primes = set()
    while level:
        merged, used = set(), set()
        for a in level:
            for b in level:
                if a[1] == b[1] and bin(a[0] ^ b[0]).count("1") == 1:
                    merged.add((a[0] & b[0], a[1] | (a[0] ^ b[0])))
                    used |= {a, b}
        primes |= level - used
        level = merged
    return primes


def cover(ones):
    """A small sum of products: essential primes first, then the prime that covers most."""
    primes = implicants(ones)
    covers = {p: {m for m in ones if m & ~p[1] == p[0]} for p in primes}
    chosen, left = [], set(ones)
    for m in ones:
        holding = [p for p in primes if m in covers[p]]
        if len(holding) == 1 and holding[0] not in chosen:
            chosen.append(holding[0])
    for p in chosen:
        left -= covers[p]
    while left:
        best = max(primes, key=lambda p: (len(covers[p] & left), bin(p[1]).count("1")))
        chosen.append(best)
        left -= covers[best]
    return chosen


def table(logic, timer, codes):
    """The 16-entry table as two-level logic on the timer's bits: the code to load, bit by bit."""
    bars = {}

    def literal(bit, value):
        if value:
            return timer[bit]
        if bit not in bars:
            bars[bit] = logic.inv(timer[bit])
        return bars[bit]

    outputs = []
    for bit in range(7):
        ones = [step for step, code in enumerate(codes) if code >> bit & 1]
        if not ones:
            outputs.append("VSS")
            continue
        if len(ones) == 16:
            outputs.append("VDD")
            continue
        terms = []
        for value, free in cover(ones):
            terms.append([(b, value >> b & 1) for b in range(4) if not free >> b & 1])
        if len(terms) == 1:
            literals = [literal(b, v) for b, v in terms[0]]
            outputs.append(literals[0] if len(literals) == 1 else logic.gate("and", *literals))
            continue
        term_bars = []
        for term in terms:
            if len(term) == 1:
                b, v = term[0]
                term_bars.append(literal(b, 1 - v))
            else:
                term_bars.append(logic.gate("nand", *[literal(b, v) for b, v in term]))
        outputs.append(logic.any_of(term_bars))
    return outputs


def standin(cells):
    """The stand-in as a subcircuit of kit cells: (lines, Logic)."""
    logic = Logic(cells)

    # CLOCK AND RESET
    logic.group = "CK"
    logic.cell("clkbuf_4", "clkl", A="CLK")
    logic.group = "RS"
    first = logic.flop("VDD", reset="RSTN")
    reset = logic.flop(first, reset="RSTN", out="rst")

    # COMPARATOR SAMPLES
    logic.group = "CMP"
    sampled = {name: logic.flop(name.upper(), out=f"{name}q") for name in ("hi", "lo", "pp", "lh", "ll", "v8", "arm")}

    # WINDOW COUNTER, 80 clocks: 0 to 79
    logic.group = "WIN"
    window = [f"w{i}" for i in range(7)]
    carry = [None, window[0]]
    for i in range(2, 7):
        carry.append(logic.gate("and", carry[i - 1], window[i - 1]))
    count = [logic.inv(window[0])] + [logic.xor(window[i], carry[i]) for i in range(1, 7)]
    end = logic.gate("and", carry[4], window[6], out="tc")          # 79: the first count with bit 6 and bits 0-3 set
    end_bar = logic.inv(end)
    for i in range(7):
        logic.flop(logic.gate("and", count[i], end_bar), reset=reset, out=window[i])
    # timer steps at 39 and 79, both with bits 0-2 set
    middle = logic.gate("and", window[5], logic.gate("nor", window[4], window[3]))
    tick = logic.gate("and", carry[3], logic.cell("a21o_1", A1=window[6], A2=window[3], B1=middle), out="tick")

    # LIMITER AND TRACKERS
    logic.group = "LIM"
    drop = logic.gate("or", sampled["lh"], sampled["ll"], out="DROP")
    logic.inv(drop, out="DROPB")
    for side, name in (("hi", "TRACKH"), ("lo", "TRACKL")):
        logic.inv(logic.gate("or", sampled[side], end, out=name), out=name + "B")

    # ARRIVAL: WAIT 00, ARMED 01 (a window read low), TIMING 11 (VOUT past Vref/8), ARRIVED 10
    logic.group = "ARR"
    s1, s0 = "s1", "s0"
    logic.flop(logic.cell("a21o_1", A1=s0, A2=sampled["v8"], B1=s1), reset=reset, out=s1)
    stay = logic.gate("and", s0, logic.gate("nand", s1, drop))
    arm = logic.gate("and", logic.gate("nor", s1, s0), end, sampled["arm"])
    logic.flop(logic.gate("or", stay, arm), reset=reset, out=s0)
    arrived = logic.gate("and", s1, logic.inv(s0), out="arrived")
    load = logic.gate("and", s1, s0, drop, out="load")

    # GROWTH TIMER, 4 bits, saturating
    logic.group = "TIM"
    timer = [f"g{i}" for i in range(4)]
    enable = logic.gate("and", s1, s0, tick, logic.gate("nand", *timer))
    toggle = [enable]
    for i in range(1, 4):
        toggle.append(logic.gate("and", toggle[i - 1], timer[i - 1]))
    for i in range(4):
        logic.flop(logic.xor(timer[i], toggle[i]), reset=reset, out=timer[i])

    # TABLE
    logic.group = "TAB"
    loaded = table(logic, timer, table_codes())

    # CODE: up or down one at a window's end after arrival, held at 0 and 127
    logic.group = "CODE"
    code = [f"CODE{i}" for i in range(7)]
    turned = [logic.xor(code[i], sampled["pp"]) for i in range(7)]      # all ones at the end it runs towards
    free = logic.gate("nand", logic.gate("and", *turned[:4]), logic.gate("and", *turned[4:]))
    step = logic.gate("and", end, arrived, free)
    toggle = [step]
    for i in range(1, 7):
        toggle.append(logic.gate("and", toggle[i - 1], turned[i - 1]))
    for i in range(7):
        following = logic.cell("mux2_1", A0=logic.xor(code[i], toggle[i]), A1=loaded[i], S=load)
        if START_CODE >> i & 1:
            logic.flop(following, set_=reset, out=code[i])
        else:
            logic.flop(following, reset=reset, out=code[i])
        logic.inv(code[i], out=f"CODEB{i}")

    lines = [f".subckt wien_logic {' '.join(LOGIC_PORTS)}"] + logic.lines + [".ends wien_logic"]
    return lines, logic


def cell_text(cells, names):
    return [cells[PREFIX + name][1] for name in sorted(names)]


def defined(path):
    """Names of the subcircuits a netlist defines, lower case."""
    return set(netcount.parse(path.read_text(), str(path)))


def write_logic(cells, core_path):
    """build/budget/logic.spice, and the kit cells it uses: every one, and those the core lacks."""
    lines, logic = standin(cells)
    OUT.mkdir(parents=True, exist_ok=True)
    note = f"* Written by tools/budget.py from {kit_path()}; never committed"
    (OUT / "logic.spice").write_text("\n".join(["* Written by tools/budget.py: the stand-in of the amplitude "
                                                "loop's logic", *lines]) + "\n")
    (OUT / "cells_logic.spice").write_text("\n".join([note, *cell_text(cells, logic.used)]) + "\n")
    core = defined(core_path) if core_path.is_file() else set()
    missing = [name for name in logic.used if (PREFIX + name).lower() not in core]
    (OUT / "cells_both.spice").write_text("\n".join([note, *cell_text(cells, missing)]) + "\n")
    return logic


def logic_report(logic, cells):
    text = (OUT / "cells_logic.spice").read_text() + (OUT / "logic.spice").read_text()
    counted = netcount.count(text, "wien_logic", "logic.spice")
    flops = sum(n for kind, n in logic.used.items() if kind.startswith("df"))
    print("| cell | instances | transistors each | transistors |")
    print("|---|---|---|---|")
    for kind, number in sorted(logic.used.items()):
        each = netcount.count(cells[PREFIX + kind][1], PREFIX + kind).mosfets
        print(f"| {kind} | {number} | {each} | {number * each} |")
    print()
    print("| group | cells |")
    print("|---|---|")
    for group, number in logic.groups.items():
        print(f"| {group} | {number} |")
    print()
    print(f"table_codes = {' '.join(str(c) for c in table_codes())}")
    print(f"flops = {flops}")
    print(f"gates = {sum(logic.used.values()) - flops}")
    print(f"mosfets = {counted.mosfets}")


# STAND-INS OF THE AMPLITUDE LOOP AT BOTH REALIZATIONS
# The code from a 7-bit counter of kit cells, or from a charge pump steering a MOS varactor, each with the same
# analog parts at their planned size (Architecture, section 1). Sources stand in for VOUT and the core's VCM.

STANDINS = ("counter", "pump")
UNIT = 10                       # U, um a side
SMALL = 4.39                    # Ut, um a side: the comparators' input and rail units
DIFFUSION = 0.29                # um of source and drain beyond the gate, for ad, as, pd and ps
# input units and rail units; a threshold sits VCM x rail / input beyond VCM, Vref = VDD/9 for the peak
COMPARATORS = {"sign": (4, 0), "peak": (9, 2), "limit": (19, 4), "clamp": (17, 4), "track": (2, 0)}
TRACK_UNITS = 8
HOLD_UNITS = 20
AMP_BIAS = 0.5e-6               # into the stand-in's bias diode: one unit for each preamplifier's tail
SENSE_MEAN = 0.2                # VOUT's stand-in: a sine at f0 whose amplitude swings over SENSE_CYCLE
SENSE_SWING = 0.04
SENSE_CYCLE = 3e-3
CHECK_CLOCKS = 300
AMP_PORTS = ("VDD", "VSS", "CLK", "RSTN", "VIN", "VCM", "BIAS")
AMP_OUTPUTS = {"counter": tuple(f"CODE{i}" for i in range(7)) + tuple(f"CODEB{i}" for i in range(7))
               + ("DROP", "DROPB", "CLAMP", "CLAMPB"),
               "pump": ("HOLD", "X", "DROP", "DROPB", "CLAMP", "CLAMPB")}
AMP_PREFIX = "budget_"


class Devices:
    """Own transistors and MIM units of one subcircuit."""

    def __init__(self):
        self.lines = []

    def fet(self, name, kind, drain, gate, source, w=0.42, l=0.15, body=None):
        body = body or ("VSS" if kind == "nfet" else "VDD")
        area, edge = w * DIFFUSION, 2 * (w + DIFFUSION)
        self.lines.append(f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 W={w:g} L={l:g} "
                          f"ad={area:.4g} as={area:.4g} pd={edge:.4g} ps={edge:.4g}")

    def nfet(self, name, drain, gate, source, w=0.42, l=0.15):
        self.fet(name, "nfet", drain, gate, source, w, l)

    def pfet(self, name, drain, gate, source, w=0.42, l=0.15):
        self.fet(name, "pfet", drain, gate, source, w, l)

    def gate(self, name, a, b, on, off):
        """A transmission gate, closed while on is high."""
        self.nfet(name + "N", a, on, b)
        self.pfet(name + "P", a, off, b)

    def mim(self, name, top, bottom, units=1, side=UNIT):
        for k in range(units):
            self.lines.append(f"X{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}")


class Part:
    """One subcircuit of a stand-in: its ports, its lines and the kit cells it uses."""

    def __init__(self, name, ports, lines, used=()):
        self.name = AMP_PREFIX + name
        self.ports = tuple(ports)
        self.lines = lines
        self.used = Counter(used)

    def text(self):
        return [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}"]

    def instance(self, label, **nets):
        unknown = set(nets) - set(self.ports)
        if unknown:
            raise BudgetError(f"{self.name} has no ports {sorted(unknown)}")
        return f"X{label} {' '.join(nets.get(port, port) for port in self.ports)} {self.name}"


def comparator(cells, kind):
    """Preamplifier, latch and SR latch. The latch decides as CLK rises; the switches move on D, later, so that the
    decision is made before the input plate and the offset switches disturb it."""
    inputs, rail = COMPARATORS[kind]
    devices = Devices()

    # INPUT AND RAIL UNITS
    devices.gate("IR", "P", "REF", "D", "DB")
    devices.gate("IV", "P", "VIN", "DB", "D")
    devices.mim("CI", "GP", "P", inputs, SMALL)
    if rail:
        # VCM in phase 1, then VSS in a positive half (RN) or VDD in a negative one (RPB)
        devices.gate("RM", "R", "VCM", "D", "DB")
        devices.nfet("RL", "R", "RN", "VSS")
        devices.pfet("RH", "R", "RPB", "VDD")
        devices.mim("CR", "GP", "R", rail, SMALL)
    devices.mim("CN", "GN", "VCM", inputs + rail, SMALL)

    # PREAMPLIFIER, its offset held on the units by closing each side on itself in phase 1
    devices.nfet("M1", "DP", "GP", "S", 2, 0.5)
    devices.nfet("M2", "DN", "GN", "S", 2, 0.5)
    devices.nfet("M5", "S", "BIAS", "VSS", 1, 2)
    devices.pfet("M3", "DP", "DP", "VDD", 1, 1)
    devices.pfet("M4", "DN", "DN", "VDD", 1, 1)
    devices.nfet("A1", "GP", "D", "DP")
    devices.nfet("A2", "GN", "D", "DN")

    # LATCH, deciding as CLK rises and precharged while it is low. ngspice 45 now and then takes the block's CLK
    # rise in one step of up to 100 ns, and with its default trtol it takes steps of several ns wherever no source
    # has an edge; a latch whose inputs move within such a step can settle at random. The latches therefore decide
    # within about 2 ns of the block's CLK fall, where the steps are short, and hold until the next fall, K1 and K2
    # keeping the low side down while the preamplifier's outputs jump as the switches move. A few per cent of the
    # decisions still disagree with the source (counter --check), with trtol=1 as well.
    devices.nfet("L1", "XP", "DP", "T", 2)
    devices.nfet("L2", "XN", "DN", "T", 2)
    devices.nfet("L5", "T", "CLK", "VSS", 2)
    devices.nfet("L3", "ON", "OP", "XP", 1)
    devices.nfet("L4", "OP", "ON", "XN", 1)
    devices.pfet("L6", "ON", "OP", "VDD", 1)
    devices.pfet("L7", "OP", "ON", "VDD", 1)
    devices.nfet("K1", "ON", "OP", "T", 0.42, 4)
    devices.nfet("K2", "OP", "ON", "T", 0.42, 4)
    for node in ("ON", "OP", "XP", "XN"):
        devices.pfet("R" + node, node, "CLK", "VDD", 1)

    # SR LATCH: Q high once VIN stood above the threshold as CLK rose
    logic = Logic(cells)
    logic.gate("nand", "OP", "QB", out="Q")
    logic.gate("nand", "ON", "Q", out="QB")
    ports = ["VIN", "REF", "VCM", "CLK", "D", "DB", "BIAS", "Q", "QB", "VDD", "VSS"] + (["RN", "RPB"] if rail else [])
    return Part(f"cmp_{kind}", ports, devices.lines + logic.lines, logic.used)


def tracker():
    devices = Devices()
    devices.gate("S", "VIN", "T", "G", "GB")
    devices.nfet("R", "T", "RST", "VCM")
    devices.mim("C", "T", "VSS", TRACK_UNITS)
    return Part("tracker", ["VIN", "T", "G", "GB", "RST", "VCM", "VDD", "VSS"], devices.lines)


def bias():
    devices = Devices()
    devices.nfet("D", "BIAS", "BIAS", "VSS", 1, 2)
    return Part("bias", ["BIAS", "VDD", "VSS"], devices.lines)


def pump():
    """Up and down currents of some tens of nA into the hold node, in phase 1 of the clock a decision gives."""
    devices = Devices()

    # CURRENTS
    devices.nfet("BN", "PB", "BIAS", "VSS", 0.42, 20)
    devices.pfet("BP", "PB", "PB", "VDD", 0.42, 20)
    devices.pfet("UI", "U", "PB", "VDD", 0.42, 20)
    devices.pfet("US", "HOLD", "UPB", "U")
    devices.nfet("DS", "HOLD", "DN", "D")
    devices.nfet("DI", "D", "BIAS", "VSS", 0.42, 20)

    # HOLD, at VDD on reset: the top code
    devices.pfet("RS", "HOLD", "RSTN", "VDD")
    devices.mim("CH", "HOLD", "VSS", HOLD_UNITS)

    # VARACTOR in the divider, its gate on the hold node and its diffusions and well on the divider's node
    devices.fet("VAR", "pfet", "X", "HOLD", "X", 5, 5, body="X")
    devices.mim("CS", "X", "VIN")
    devices.mim("CF", "X", "VSS")
    devices.gate("XR", "X", "VCM", "TRST", "RSTN")
    return Part("pump", ["HOLD", "X", "VIN", "VCM", "BIAS", "UPB", "DN", "RSTN", "TRST", "VDD", "VSS"], devices.lines)


def clock(cells):
    """CLKB clocks the flip-flops as CLK falls, and STB drops for about 1 ns after that edge to precharge the
    latches, which then decide and hold until CLK next falls. D, phase 1 of the switches, follows CLKB by about
    20 ns from an inverter of L 8 on 1 U."""
    logic = Logic(cells)
    devices = Devices()
    logic.cell("clkinv_4", "CLKB", A="CLK")
    late = logic.inv(logic.cell("clkdlybuf4s50_1", A=logic.cell("clkdlybuf4s50_1", A="CLKB")))
    logic.cell("nand2_2", "STB", A="CLKB", B=late)
    devices.nfet("SN", "DR", "CLKB", "VSS", 0.42, 8)
    devices.pfet("SP", "DR", "CLKB", "VDD", 0.42, 8)
    devices.mim("CD", "DR", "VSS")
    logic.cell("clkinv_2", "D", A="DR")
    logic.cell("clkinv_4", "DB", A="D")
    return Part("clock", ["CLK", "CLKB", "STB", "D", "DB", "VDD", "VSS"], devices.lines + logic.lines, logic.used)


def half_logic(cells):
    """Half detection and flags, clocked as CLK falls, when the latches decide; the flip-flops take the decisions of
    the clock before. SGN chooses the rails of the next decision, and SGNP, the sign a clock back, pairs with it."""
    logic = Logic(cells, clock="CLKB")

    # SIGN, CROSSING AND FLAGS
    previous = logic.flop("SGN", reset="RST", out="SGNP")
    cross = logic.xor("SGN", previous, out="CROSS")
    kept = logic.inv(cross)
    for name in ("PK", "LM", "CL"):
        logic.cell("xnor2_1", f"{name}N", A=name, B=previous)
    logic.flop(logic.cell("o21a_1", A1="PF", A2="PKN", B1=kept), reset="RST", out="PF")

    # RAILS of the threshold comparators in phase 2
    logic.gate("and", "DB", "SGN", out="RN")
    logic.gate("or", "D", "SGN", out="RPB")

    # TRACKERS follow VIN in phase 1 past their own comparator, and from VIN again at the crossing into their half
    for side, beyond, half in (("H", "TRH", "SGN"), ("L", "TRLB", "SGNB")):
        logic.gate("nand", logic.gate("or", beyond, cross), half, "D", out=f"G{side}B")
        logic.inv(f"G{side}B", out=f"G{side}")
    logic.inv("RSTN", out="TRST")
    logic.inv("LMN", out="DROPB")
    logic.inv("CLN", out="CLAMPB")
    ports = ["RST", "RSTN", "SGN", "SGNB", "PK", "LM", "CL", "TRH", "TRLB", "CLKB", "D", "DB", "SGNP", "CROSS", "PF",
             "PKN", "LMN", "CLN", "RN", "RPB", "GH", "GHB", "GL", "GLB", "TRST", "DROPB", "CLAMPB", "VDD", "VSS"]
    return Part("half", ports, logic.lines, logic.used)


def counter_logic(cells):
    """7-bit saturating up/down counter. It holds the code's complement, so reset loads the top code, 127."""
    logic = Logic(cells, clock="CLKB")
    first = logic.flop("VDD", reset="RSTN")
    logic.flop(first, reset="RSTN", out="RST")
    step = logic.gate("or", "CROSS", "CLN")
    down = logic.gate("or", "PF", "CLN")
    stored = [f"CODEB{i}" for i in range(7)]
    # a bit turns when every lower bit stands at the end it runs towards; all seven at it saturate
    match = [logic.cell("xnor2_1", A=stored[i], B=down) for i in range(7)]
    free = logic.gate("or", logic.gate("nand", *match[:4]), logic.gate("nand", *match[4:]))
    toggle = [logic.gate("and", step, free)]
    for i in range(1, 7):
        toggle.append(logic.gate("and", toggle[-1], match[i - 1]))
    for i in range(7):
        logic.flop(logic.xor(stored[i], toggle[i]), reset="RST", out=stored[i])
        logic.inv(stored[i], out=f"CODE{i}")
    ports = ["CLKB", "RSTN", "CROSS", "PF", "CLN", "RST", *[f"CODE{i}" for i in range(7)], *stored, "VDD", "VSS"]
    return Part("counter", ports, logic.lines, logic.used)


def steer_logic(cells):
    """The pump's switches, closed in phase 1: down at a crossing after a peak and on each clamp clock, up at any
    other crossing."""
    logic = Logic(cells)
    logic.gate("and", logic.cell("a21o_1", A1="CROSS", A2="PF", B1="CLN"), "D", out="DN")
    logic.gate("nand", "CROSS", logic.inv("PF"), "D", out="UPB")
    return Part("steer", ["D", "CROSS", "PF", "CLN", "DN", "UPB", "VDD", "VSS"], logic.lines, logic.used)


def amp_standin(cells, kind):
    """The stand-in as subcircuits: (parts, top part)."""
    parts = {name: comparator(cells, name) for name in COMPARATORS}
    parts.update(tracker=tracker(), bias=bias(), clock=clock(cells), half=half_logic(cells))
    if kind == "counter":
        parts["counter"] = counter_logic(cells)
    else:
        parts.update(pump=pump(), steer=steer_logic(cells))
    lines = [parts["bias"].instance("BIAS"), parts["clock"].instance("CLOCK")]
    shared = {"VIN": "VIN", "VCM": "VCM", "CLK": "STB", "D": "D", "DB": "DB", "BIAS": "BIAS"}
    lines.append(parts["sign"].instance("SIGN", REF="VCM", Q="SGN", QB="SGNB", **shared))
    for name, decision in (("peak", "PK"), ("limit", "LM"), ("clamp", "CL")):
        lines.append(parts[name].instance(name.upper(), REF="VCM", Q=decision, QB=decision + "B", **shared))
    for side in ("H", "L"):
        lines.append(parts["track"].instance(f"CMP{side}", REF=side, Q=f"TR{side}", QB=f"TR{side}B", **shared))
        lines.append(parts["tracker"].instance(f"TRACK{side}", VIN="VIN", T=side, G=f"G{side}", GB=f"G{side}B",
                                               RST="TRST", VCM="VCM"))
    reset = "RST" if kind == "counter" else "RSTN"
    lines.append(parts["half"].instance("HALF", RST=reset, LMN="DROP", CLN="CLAMP"))
    if kind == "counter":
        lines.append(parts["counter"].instance("COUNT", CLN="CLAMP"))
    else:
        lines.append(parts["steer"].instance("STEER", CLN="CLAMP"))
        lines.append(parts["pump"].instance("PUMP"))
    top = Part(f"amp_{kind}", AMP_PORTS + AMP_OUTPUTS[kind], lines)
    return parts, top


def write_standin(cells, kind, core_path):
    """build/budget/KIND.spice, the kit cells it uses, and those the core lacks for the joined deck."""
    parts, top = amp_standin(cells, kind)
    used = sum((part.used for part in parts.values()), Counter())
    OUT.mkdir(parents=True, exist_ok=True)
    text = [f"* Written by tools/budget.py: the stand-in of the amplitude loop with the {kind}"]
    for part in list(parts.values()) + [top]:
        text += part.text()
    (OUT / f"{kind}.spice").write_text("\n".join(text) + "\n")
    note = f"* Written by tools/budget.py from {kit_path()}; never committed"
    (OUT / f"cells_{kind}.spice").write_text("\n".join([note, *cell_text(cells, used)]) + "\n")
    core = defined(core_path) if core_path and core_path.is_file() else set()
    clashes = sorted(part.name for part in list(parts.values()) + [top] if part.name.lower() in core)
    if clashes:
        raise BudgetError(f"{core_path} defines {', '.join(clashes)}, which the stand-in defines too")
    missing = [name for name in used if (PREFIX + name).lower() not in core]
    (OUT / f"cells_{kind}_joined.spice").write_text("\n".join([note, *cell_text(cells, missing)]) + "\n")
    return parts, top


CONTENT = {
    "BIAS": "diode of the preamplifiers' tails",
    "SIGN": "sign comparator: preamplifier 5, latch 13, SR latch 8, input switches 4, offset switches 2",
    "PEAK": "peak comparator at VCM +- Vref (9 Ut in, 2 Ut rail): as the sign comparator, rail switches 4",
    "LIMIT": "limiter comparator at +- 0.947 Vref (19 Ut in, 4 Ut rail)",
    "CLAMP": "clamp comparator at +- 1.059 Vref (17 Ut in, 4 Ut rail)",
    "CMPH": "tracker H's comparator (2 Ut in)",
    "CMPL": "tracker L's comparator (2 Ut in)",
    "TRACKH": "switch, reset switch to VCM, 8 U",
    "TRACKL": "switch, reset switch to VCM, 8 U",
    "CLOCK": "CLK's complement, the latches' 1 ns precharge, phase 1 delayed by an inverter of L 8 on 1 U",
    "HALF": "sign a clock back, crossing, peak flag, beyond flags, rails, tracker gates",
    "COUNT": "reset synchronizer, 7-bit saturating up/down counter, the code's complements",
    "STEER": "the pump's up and down switch drives",
    "PUMP": "bias 2, up and down sources 2, switches 2, reset 1, varactor W 5 L 5, divider reset 2, "
            f"{HOLD_UNITS} U hold, 2 U divider",
}


def standin_report(kind, parts, top, vdd):
    text = (OUT / f"cells_{kind}.spice").read_text() + (OUT / f"{kind}.spice").read_text()
    counted = netcount.count(text, top.name, f"{kind}.spice")
    analog = logic = 0
    print("| part | content | transistors | MIM units |")
    print("|---|---|---|---|")
    for part in counted.parts:
        label = part.instance[1:]
        print(f"| {label} | {CONTENT.get(label, '')} | {part.tally.mosfets} | {part.tally.capacitors} |")
        if label in ("HALF", "COUNT", "STEER"):
            logic += part.tally.mosfets
        else:
            analog += part.tally.mosfets
    print(f"| total | | {counted.mosfets} | {counted.capacitors} |")
    print()
    print("| logic part | cells |")
    print("|---|---|")
    for name in ("half", "counter", "steer"):
        if name in parts:
            used = parts[name].used
            each = ", ".join(f"{number} {cell}" for cell, number in sorted(used.items()))
            print(f"| {name} | {each} |")
    print()
    thresholds = {name: vdd / 2 * rail / inputs for name, (inputs, rail) in COMPARATORS.items() if rail}
    print("thresholds_mv = " + " ".join(f"{name} {1000 * value:.1f}" for name, value in thresholds.items()))
    print(f"analog_mosfets = {analog}")
    print(f"logic_mosfets = {logic}")
    print(f"mosfets = {counted.mosfets}")
    print(f"mim_units = {counted.capacitors}")
    return counted


def amp_sources(vdd):
    vcm = vdd / 2
    sense = (f"{vcm:g} + ({SENSE_MEAN:g} - {SENSE_SWING:g} * cos({2 * math.pi / SENSE_CYCLE:.9g} * time))"
             f" * sin({2 * math.pi * trim.F_TARGET:.9g} * time)")
    return [f"vrstn rstn 0 pwl(0 0 15u 0 15.1u {vdd:g})", f"vamp_vcm amp_vcm 0 {vcm:g}",
            f"iamp vdd amp_bias {AMP_BIAS:g}", f"bamp amp_in 0 v = {sense}"]


def amp_instance(kind):
    nets = {"VDD": "vdd", "VSS": "vss", "CLK": "clk", "RSTN": "rstn", "VIN": "amp_in", "VCM": "amp_vcm",
            "BIAS": "amp_bias"}
    ports = AMP_PORTS + AMP_OUTPUTS[kind]
    return f"xamp {' '.join(nets.get(port, 'amp_' + port.lower()) for port in ports)} {AMP_PREFIX}amp_{kind}"


def amp_deck(head, vdd, kind):
    """The stand-in alone: deck()'s supplies, clock and option, and the stand-in's own sources."""
    kept = surroundings(vdd)
    return [f"budget: the stand-in of the amplitude loop with the {kind} alone", f".include {head}",
            f".include {OUT / f'cells_{kind}.spice'}", f".include {OUT / f'{kind}.spice'}", *kept,
            *amp_sources(vdd), amp_instance(kind), ".save v(clk) v(amp_in) v(amp_drop)"]


def sense(vdd, at):
    """VOUT's stand-in, as the deck's source gives it."""
    amplitude = SENSE_MEAN - SENSE_SWING * np.cos(2 * math.pi * at / SENSE_CYCLE)
    return vdd / 2 + amplitude * np.sin(2 * math.pi * trim.F_TARGET * at)


def check_standin(kind, head, vdd, out, margin=3e-3):
    """The stand-in alone over CHECK_CLOCKS clocks in libngspice: its decisions against the source, half by half."""
    flags = ["xamp.sgn", "xamp.sgnp", "xamp.cross", "xamp.pf", "xamp.pkn", "amp_drop", "amp_clamp"]
    nets = flags + ["xamp.h", "xamp.l", "amp_in"]
    nets += [f"amp_code{i}" for i in range(7)] if kind == "counter" else ["amp_hold", "amp_x"]
    lines = amp_deck(head, vdd, kind)[:-1] + [".save " + " ".join(f"v({net})" for net in nets)]
    (OUT / f"{kind}_check.sp").write_text("\n".join(lines + [".end"]) + "\n")
    end = CHECK_CLOCKS * trim.PERIOD
    simulator = Ngspice()
    simulator.command("set num_threads=1")
    try:
        simulator.load(lines)
        time = simulator.run_until(end, f"tran 1u {end + trim.PERIOD / 2:.9g} 0 1u")
        values = {net: simulator.vector(net) for net in nets}
    except NgspiceError as problem:
        raise BudgetError(f"libngspice failed on the {kind} check: {problem}") from None
    finally:
        (OUT / f"{kind}_check.log").write_text("\n".join(simulator.log) + "\n")

    # READS: a decision is made as CLK falls, and the flip-flops take it as CLK falls again
    clocks = np.arange(CHECK_CLOCKS - 2)
    decided = clocks * trim.PERIOD + 9e-6
    settled = clocks * trim.PERIOD + (19e-6 if kind == "counter" else 14e-6)
    high = {net: np.interp(decided, time, values[net]) > vdd / 2 for net in flags}
    if kind == "counter":
        bits = [np.interp(settled, time, values[f"amp_code{i}"]) > vdd / 2 for i in range(7)]
        state = sum(bit.astype(int) << i for i, bit in enumerate(bits))
    else:
        state = np.interp(settled, time, values["amp_hold"])

    # DECISIONS AGAINST THE SOURCE at each CLK fall, away from the thresholds by margin
    beyond = sense(vdd, clocks * trim.PERIOD + trim.PERIOD / 2) - vdd / 2
    started = clocks >= 6
    misses = {}
    clear = started & (np.abs(beyond) > margin)
    misses["sign"] = (int(np.sum(clear & (high["xamp.sgn"] != (beyond > 0)))), int(np.sum(clear)))
    side = high["xamp.sgnp"]
    for name, net in (("peak", "xamp.pkn"), ("limit", "amp_drop"), ("clamp", "amp_clamp")):
        inputs, rail = COMPARATORS[name]
        threshold = vdd / 2 * rail / inputs
        expected = np.where(side, beyond > threshold, beyond < -threshold)
        clear = started & (np.abs(np.abs(beyond) - threshold) > margin)
        misses[name] = (int(np.sum(clear & (high[net] != expected))), int(np.sum(clear)))

    # HALVES, each ended by a crossing
    crossings = [k for k in clocks if started[k] and high["xamp.cross"][k]]
    print_state = (lambda k: f"{state[k]}") if kind == "counter" else (lambda k: f"{1000 * state[k]:.0f} mV")
    out.write("| half | from, us | to, us | source's peak, mV | tracker, mV | peak clocks | limiter clocks "
              f"| clamp clocks | decision | {'code' if kind == 'counter' else 'hold'} after |\n")
    out.write("|---|---|---|---|---|---|---|---|---|---|\n")
    fine = np.linspace(0, end, 200001)
    held = {"H": np.interp(decided, time, values["xamp.h"]), "L": np.interp(decided, time, values["xamp.l"])}
    before = int(np.argmax(started))
    for k in crossings:
        positive = bool(high["xamp.sgnp"][k])
        first, last = (before + 0.5) * trim.PERIOD, (k + 0.5) * trim.PERIOD
        offsets = sense(vdd, fine[(fine >= first) & (fine <= last)]) - vdd / 2
        peak = offsets.max() if positive else offsets.min()
        tracked = (held["H"] if positive else held["L"])[k] - vdd / 2
        inside = slice(before + 1, k + 1)
        counts = [int(np.sum(high[net][inside])) for net in ("xamp.pkn", "amp_drop", "amp_clamp")]
        decision = "down" if high["xamp.pf"][k] else "up"
        out.write(f"| {'+' if positive else '-'} | {1e6 * first:.0f} | {1e6 * last:.0f} | {1000 * peak:.1f} "
                  f"| {1000 * tracked:.1f} | {counts[0]} | {counts[1]} | {counts[2]} | {decision} | {print_state(k)} |\n")
        before = k
    out.write("\n")
    for name, (missed, judged) in misses.items():
        out.write(f"{name}_misses = {missed} of {judged}\n")
    follows = started[1:] & started[:-1]
    late = int(np.sum(follows & (high["xamp.sgnp"][1:] != high["xamp.sgn"][:-1])))
    out.write(f"flip_flop_misses = {late} of {int(np.sum(follows))}    # the sign a clock back against the sign\n")
    out.write(f"crossings = {len(crossings)}\n")
    for net, name in (("amp_drop", "limiter"), ("amp_clamp", "clamp")):
        out.write(f"{name}_clocks = {int(np.sum(high[net][started]))}\n")
    kept = state[started]
    if kind == "counter":
        moves = np.diff(kept)
        out.write(f"code_start = {kept[0]}\ncode_min = {kept.min()}\ncode_max = {kept.max()}\ncode_end = {kept[-1]}\n"
                  f"steps_up = {int(np.sum(moves > 0))}\nsteps_down = {int(np.sum(moves < 0))}\n")
    else:
        swing = np.ptp(np.interp(fine[fine > end - 1e-3], time, values["amp_x"]))
        out.write(f"hold_start_v = {kept[0]:.4f}\nhold_min_v = {kept.min():.4f}\nhold_max_v = {kept.max():.4f}\n"
                  f"hold_end_v = {kept[-1]:.4f}\ndivider_swing_mv = {1000 * swing:.1f}\n")
    return misses


# DECKS

def stimulus(vdd):
    """Comparator outputs as latched ones would give them, each changing 6 us into a clock."""
    high = f"{vdd:g}"
    period = 630e-6                 # about one period of f0
    return [f"vrstn rstn 0 pwl(0 0 15u 0 15.1u {high})",
            f"vhi hi 0 pulse(0 {high} 6u 100p 100p 310u {period:g})",
            f"vlo lo 0 pulse(0 {high} 321u 100p 100p 310u {period:g})",
            f"vlh lh 0 pulse(0 {high} 156u 100p 100p 20u {period:g})",
            f"vll ll 0 pulse(0 {high} 471u 100p 100p 20u {period:g})",
            f"vpp pp 0 pulse(0 {high} 806u 100p 100p 800u 1.6m)",
            f"vv8 v8 0 pwl(0 0 96u 0 96.1u {high})",
            f"varm arm 0 pwl(0 {high} 896u {high} 896.1u 0)"]


def logic_instance():
    nets = ["vdd", "vss", "clk", "rstn", "hi", "lo", "pp", "lh", "ll", "v8", "arm"]
    nets += [f"code{i}" for i in range(7)] + [f"codeb{i}" for i in range(7)]
    nets += ["drop", "dropb", "trackh", "trackhb", "trackl", "tracklb"]
    return f"xlogic {' '.join(nets)} wien_logic"


def control(stop_first, stop_last):
    return [".control", "set num_threads=1",
            f"stop when time > {stop_first:.9g}", f"tran 1u {osc.LONGEST:g} 0 1u",
            "let last = time[length(time)-1]", 'echo "stopped_s = $&last"', "rusage all",
            "delete all", f"stop when time > {stop_last:.9g}", "resume",
            "let last = time[length(time)-1]", 'echo "stopped_s = $&last"', "rusage all",
            "quit", ".endc"]


def core_deck(head, vdd, core, cell, joined=None):
    """The osc bench's deck around the core, with a stand-in on the same VDD, VSS and CLK if joined names one."""
    lines = osc.deck(head, core, vdd, trim.MID, cell=cell)
    if joined == "logic":
        lines += [f".include {OUT / 'cells_both.spice'}", f".include {OUT / 'logic.spice'}",
                  *stimulus(vdd), logic_instance()]
    elif joined:
        lines += [f".include {OUT / f'cells_{joined}_joined.spice'}", f".include {OUT / f'{joined}.spice'}",
                  *amp_sources(vdd), amp_instance(joined)]
    return lines


def surroundings(vdd):
    """The block's supplies, clock and options as the benches give them, without IBIAS and the trim code."""
    kept = [line for line in bench.sources(vdd) if line.split()[0].lower() in (".option", "vdd", "vss", "vclk")]
    if len(kept) != 4:
        raise BudgetError("bench.sources() no longer gives one .option, vdd, vss and vclk line")
    return kept


def logic_deck(head, vdd):
    kept = surroundings(vdd)
    return ["budget: the stand-in of the amplitude loop's logic alone", f".include {head}",
            f".include {OUT / 'cells_logic.spice'}", f".include {OUT / 'logic.spice'}", *kept,
            *stimulus(vdd), logic_instance(), ".save v(clk) v(code0) v(xlogic.w0)"]


STATES = {"rst": "reset released", "tc": "first window end", "s0": "armed", "s1": "timing", "load": "arrived",
          "g0": "first timer step"}


def check_logic(head, vdd, out):
    """The stand-in alone over 170 clocks with the ngspice command: when each state is first reached."""
    lines = logic_deck(head, vdd)[:-1]
    lines.append(".save v(clk) v(xlogic.w0) " + " ".join(f"v(xlogic.{net})" for net in STATES) + " "
                 + " ".join(f"v(code{i})" for i in range(7)))
    lines += [".control", "set num_threads=1", "tran 1u 1.7m 0 1u",
              "meas tran window_rises trig at=0 targ v(xlogic.w0) val=0.9 rise=80"]
    lines += [f"meas tran {net}_s when v(xlogic.{net})={vdd / 2:g} rise=1" for net in STATES]
    lines += [f"let code{i}_end = v(code{i})[length(time)-1]" for i in range(7)]
    lines += [f'echo "code{i}_v = $&code{i}_end"' for i in range(7)]
    lines += ["quit", ".endc", ".end"]
    deck = OUT / "logic_check.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=OUT)
    (OUT / "logic_check.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BudgetError(f"ngspice failed on {deck} (status {done.returncode})")
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    for net, meaning in STATES.items():
        out.write(f"{net}_s = {found.get(net + '_s', 'never')}    # {meaning}\n")
    out.write(f"window_rises_s = {found.get('window_rises', 'never')}    # 80th rise of bit 0\n")
    code = sum(int(float(found[f"code{i}_v"]) > vdd / 2) << i for i in range(7))
    out.write(f"code_end = {code}\n")


def prim_deck(head, vdd, cell, netlist):
    """COPIES of a primitive in a small circuit clocked at 100 kHz, as in the block."""
    if not netlist.is_file():
        raise BudgetError(f"{netlist}: missing; run make, or signoff extract signoff/prims.toml {cell}")
    subcircuit = netcount.parse(netlist.read_text(), str(netlist)).get(cell.lower())
    if subcircuit is None:
        raise BudgetError(f"{netlist} defines no subcircuit {cell}")
    ports = subcircuit.ports
    ringed = ports[-1].upper() == "VSS"             # a guard ring's tap, on ground
    lines = [f"budget: {COPIES} copies of {cell} from {netlist}", f".include {head}", f".include {netlist}",
             ".option rshunt=1e15", f"vdd vdd 0 {vdd:g}"]
    step = f"100p 100p {trim.PERIOD / 2 - 100e-12:.6g} {trim.PERIOD:g}"
    if cell.startswith("caparray"):
        lines += [f"vcm vcm 0 {vdd / 2:g}", f"vck ck 0 pulse(0 {vdd:g} 0 {step})"]
    for k in range(COPIES):
        ring = " 0" if ringed else ""
        if cell.startswith("pair"):
            lines += [f"x{k} da{k} db{k} ga{k} gb{k} s{k} 0{ring} {cell}",
                      f"rda{k} vdd da{k} 100k", f"rdb{k} vdd db{k} 100k", f"itail{k} s{k} 0 5u",
                      f"vga{k} ga{k} 0 pulse(0.895 0.905 0 {step})", f"vgb{k} gb{k} 0 0.9"]
        elif cell.startswith("mirror"):
            lines += [f"x{k} in{k} out1{k} out2{k} vdd vdd{ring} {cell}",
                      f"iin{k} in{k} 0 pulse(9u 11u 0 {step})",
                      f"vo1{k} out1{k} 0 0.9", f"vo2{k} out2{k} 0 0.9"]
        elif cell.startswith("caparray"):
            # each group's bottom plate stepped by the clock through 1 kohm, its top plate held at VCM by 100 kohm
            plates = [port for port in ports if port.upper() != "VSS"]
            lines.append(f"x{k} {' '.join(f'{port.lower()}{k}' for port in ports[:-1])} 0 {cell}")
            for port in plates:
                net = f"{port.lower()}{k}"
                if port.lower().endswith("_bot"):
                    lines.append(f"r{net} ck {net} 1k")
                else:
                    lines.append(f"r{net} vcm {net} 100k")
        elif cell == "ota":
            # a unity-gain buffer stepped by 100 mV every half clock, loaded by 1 U
            lines += [f"x{k} in{k} out{k} out{k} vdd 0 ib{k} ota", f"ib{k} ib{k} 0 0.25u",
                      f"vin{k} in{k} 0 pulse(0.85 0.95 0 {step})",
                      f"xc{k} out{k} 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10"]
        else:
            raise BudgetError(f"no bench for primitive {cell}")
    saved = {"pair": ".save v(da0)", "mirror": ".save v(in0)", "caparray": ".save v(int_top0)", "ota": ".save v(out0)"}
    lines.append(next(line for prefix, line in saved.items() if cell.startswith(prefix)))
    return lines


# RUNNING

def figures(output):
    """The readings of ngspice's two rusage reports, each a list of the values printed under its label."""
    def values(label):
        return [float(v) for v in re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)", output, re.MULTILINE)]

    found = {key: values(label) for key, label in (
        ("transient", "Transient analysis time"), ("analysis", "Total analysis time (seconds)"),
        ("points", "Transient timepoints"), ("iterations", "Transient iterations"),
        ("all_iterations", "Total iterations"), ("stopped", "stopped_s"), ("equations", "Circuit Equations"),
        ("fill_in", "Circuit fill-in non-zeroes"), ("expansion", "Subckt and Param expansion time"),
        ("loading", "Netlist loading time"))}
    for key in ("transient", "analysis", "points", "iterations", "all_iterations", "stopped"):
        if len(found[key]) != 2:
            raise BudgetError("ngspice's output lacks the two rusage reports; see the log")
    for key in ("equations", "fill_in", "expansion", "loading"):
        found[key] = (found[key] or [float("nan")])[0]
    return found


def run_binary(deck, lines, first, last):
    """The ngspice command in batch mode, stopped at first and at last by its .control section."""
    deck.write_text("\n".join(lines + control(first, last) + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=OUT)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BudgetError(f"ngspice failed on {deck} (status {done.returncode}): {'; '.join(errors[:3])}")
    return output


def run_library(deck, lines, first, last):
    """libngspice in this process, driven as brucell/osc.py drives it: stop, rusage, resume."""
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    simulator = Ngspice()
    simulator.command("set num_threads=1")
    stops = []
    try:
        simulator.load(lines)
        for stop, start in ((first, f"tran 1u {osc.LONGEST:g} 0 1u"), (last, None)):
            time = simulator.run_until(stop, start)
            stops.append(f"stopped_s = {time[-1]:.9g}")
            simulator.command("rusage all")
    except NgspiceError as problem:
        (OUT / f"{deck.stem}.log").write_text("\n".join(simulator.log) + "\n")
        raise BudgetError(f"libngspice failed on {deck}: {problem}") from None
    return "\n".join(simulator.log + stops)


def run(name, lines, out, engine="library"):
    deck = OUT / f"{name}.sp"
    first, last = WARMUP * trim.PERIOD, (WARMUP + COUNTED) * trim.PERIOD
    before = resource.getrusage(resource.RUSAGE_SELF if engine == "library" else resource.RUSAGE_CHILDREN)
    output = (run_library if engine == "library" else run_binary)(deck, lines, first, last)
    after = resource.getrusage(resource.RUSAGE_SELF if engine == "library" else resource.RUSAGE_CHILDREN)
    log = OUT / f"{name}.log"
    log.write_text(output)
    found = figures(output)
    stopped, transient = found["stopped"], found["transient"]
    if stopped[0] < first or stopped[1] < last:
        raise BudgetError(f"the run stopped at {stopped} s, short of {first:g} and {last:g} s")
    simulated_ms = 1000 * (stopped[1] - stopped[0])
    process = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    points = found["points"][1] - found["points"][0]
    iterations = found["iterations"][1] - found["iterations"][0]
    result = {"deck": name, "engine": engine, "cpu_s_per_ms": (transient[1] - transient[0]) / simulated_ms,
              "transient_s": transient[1] - transient[0], "simulated_ms": simulated_ms,
              "timepoints": int(points), "timepoints_per_ms": points / simulated_ms,
              "iterations": int(iterations), "iterations_per_ms": iterations / simulated_ms,
              "equations": found["equations"], "fill_in": found["fill_in"],
              "warmup_transient_s": transient[0], "expansion_s": found["expansion"], "loading_s": found["loading"],
              # the operating point: what the first report's analysis holds beyond its transient
              "op_s": found["analysis"][0] - transient[0],
              "op_iterations": int(found["all_iterations"][0] - found["iterations"][0]),
              "process_cpu_s": process, "outside_transient_s": process - transient[1],
              "cpus": sorted(os.sched_getaffinity(0))}
    (OUT / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    for key, value in result.items():
        if key != "cpus":
            out.write(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n")
    return result


def default_core(netlist, cell):
    """The core's netlist and subcircuit: wien_core where build/spice/wien_core.spice exists, else wien."""
    if netlist is None:
        cell = cell or ("wien_core" if CORE_NEXT.is_file() else "wien")
        return ROOT / f"build/spice/{cell}.spice", cell
    netlist = Path(netlist).resolve()
    if cell is None:
        cell = "wien_core" if netlist.is_file() and "wien_core" in defined(netlist) else "wien"
    return netlist, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stand-ins of the amplitude loop, and the CPU time of one ngspice "
                                                 "over 100 counted clocks, for doc/budget.md.")
    parser.add_argument("what", choices=["logic", "counter", "pump", "core", "both", "prim"],
                        help="logic: the first logic's stand-in alone; counter, pump: the amplitude loop's "
                             "stand-in with a counter or a charge pump, alone; core: the core alone; both: core "
                             "and the logic's stand-in in one deck; prim: a primitive, schematic or extracted")
    parser.add_argument("--joined", action="store_true", help="logic, counter, pump: the stand-in and the core "
                                                              "in one deck (logic --joined is both)")
    parser.add_argument("--write-only", action="store_true", help="write the stand-in and its cells, run nothing")
    parser.add_argument("--check", action="store_true",
                        help="logic: run the stand-in alone over 170 clocks and print when it reaches each state; "
                             f"counter, pump: run it alone over {CHECK_CLOCKS} clocks and print each half's decision")
    parser.add_argument("--cell", help="prim: the primitive (default pair_ota); otherwise the core's subcircuit "
                                       "(default wien_core where build/spice/wien_core.spice exists, else wien)")
    parser.add_argument("--netlist", help="prim: the netlist (default build/spice/CELL.spice)")
    parser.add_argument("--name", help="name of the deck in build/budget (default from the arguments)")
    parser.add_argument("--corner", default="tt", help="process: tt, ss, ff, sf or fs")
    parser.add_argument("--res", default="typical", help="resistor and capacitor corner: typical, high or low")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--core", help="the core's netlist (default build/spice/CELL.spice)")
    parser.add_argument("--engine", choices=["library", "binary"], default="library",
                        help="libngspice as the benches run it (default), or the ngspice command")
    arguments = parser.parse_args(argv)
    what = "logic" if arguments.what == "both" else arguments.what
    joined = arguments.joined or arguments.what == "both"
    with_core = what == "core" or (joined and what != "prim")
    try:
        if arguments.check and (joined or what not in ("logic", "counter", "pump")):
            raise BudgetError("--check runs a stand-in alone: logic, counter or pump, without --joined")
        if what == "prim":
            cell = arguments.cell or "pair_ota"
            netlist = Path(arguments.netlist).resolve() if arguments.netlist else ROOT / f"build/spice/{cell}.spice"
        else:
            core, core_cell = default_core(arguments.core, arguments.cell)
        cells = kit_cells(kit_path())
        OUT.mkdir(parents=True, exist_ok=True)
        # ngspice writes its model checks (bsim4v5.out) into the working folder
        os.chdir(OUT)
        head = OUT / f"header_{arguments.corner}_{arguments.res}_{arguments.temp:g}.spice"
        head.write_text("\n".join(header(arguments.corner, arguments.res, arguments.temp, arguments.vdd)) + "\n")
        if what == "prim":
            digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12] if netlist.is_file() else "missing"
            print(f"netlist = {netlist}, sha256 {digest}")
        elif with_core:
            if not core.is_file():
                raise BudgetError(f"{core} is missing: run make first")
            counted = netcount.count_file(core, core_cell)
            digest = hashlib.sha256(core.read_bytes()).hexdigest()[:12]
            print(f"core = {core}, subcircuit {core_cell}, sha256 {digest}, {counted.mosfets} MOSFETs")
        if what == "logic":
            logic = write_logic(cells, core)
            if not joined:
                logic_report(logic, cells)
        elif what in STANDINS:
            parts, top = write_standin(cells, what, core)
            if not joined:
                standin_report(what, parts, top, arguments.vdd)
        if arguments.write_only:
            return 0
        if arguments.check:
            if what == "logic":
                check_logic(head, arguments.vdd, sys.stdout)
            else:
                check_standin(what, head, arguments.vdd, sys.stdout)
            return 0
        if what == "prim":
            lines = prim_deck(head, arguments.vdd, cell, netlist)
            name = arguments.name or f"prim_{cell}"
        elif with_core:
            lines = core_deck(head, arguments.vdd, core, core_cell, what if joined else None)
            name = arguments.name or {"core": "core", "logic": "both"}.get(what, f"{what}_joined")
        elif what == "logic":
            lines = logic_deck(head, arguments.vdd)
            name = arguments.name or "logic"
        else:
            lines = amp_deck(head, arguments.vdd, what)
            name = arguments.name or what
        run(name, lines, sys.stdout, arguments.engine)
    except (BudgetError, netcount.NetcountError) as problem:
        sys.stderr.write(f"budget: {problem}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
