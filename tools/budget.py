import argparse
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brucell import freq, netcount, trim  # noqa: E402
from brucell.ngspice import Ngspice, NgspiceError  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = "sky130A/libs.tech/combined"
PREFIX = "sky130_fd_sc_hd__"
SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
OUT = ROOT / "build/budget"
CORE = ROOT / "build/spice/wien.spice"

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

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES = {"typical": "nom", "high": "high", "low": "low"}     # rescap file -> parameter file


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
    root = Path(os.environ["PDK_ROOT"]) / COMBINED
    if process not in PROCESSES or res not in RES:
        raise BudgetError(f"corner {process}, res {res}: the process is one of {', '.join(PROCESSES)} "
                          f"and res one of {', '.join(RES)}")
    lines = [f"* {process} {temp:g} C, res and cap {res}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{RES[res]}.spice",
             f".include {root}/continuous/parameters_cap_{RES[res]}.spice"]
    lines += [f".include {root}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{res}__cap_{res}.spice",
              f".include {root}/rescap/res_{res}__cap_{res}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise BudgetError(f"{line.split()[1]}: missing from the kit")
    return lines


# LOGIC

class Logic:
    """A netlist of kit cells built gate by gate; every cell's pins are mapped by name."""

    def __init__(self, cells):
        self.cells = cells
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
            return self.cell("dfrtp_1", out, CLK="clkl", D=d, RESET_B=reset)
        if set_:
            return self.cell("dfstp_1", out, CLK="clkl", D=d, SET_B=set_)
        return self.cell("dfxtp_1", out, CLK="clkl", D=d)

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
            f"stop when time > {stop_first:.9g}", f"tran 1u {freq.LONGEST:g} 0 1u",
            "let last = time[length(time)-1]", 'echo "stopped_s = $&last"', "rusage all",
            "delete all", f"stop when time > {stop_last:.9g}", "resume",
            "let last = time[length(time)-1]", 'echo "stopped_s = $&last"', "rusage all",
            "quit", ".endc"]


def core_deck(head, vdd, core, with_logic):
    lines = freq.deck(head, core, vdd, trim.MID)
    if with_logic:
        lines += [f".include {OUT / 'cells_both.spice'}", f".include {OUT / 'logic.spice'}",
                  *stimulus(vdd), logic_instance()]
    return lines


def logic_deck(head, vdd):
    bench = freq.deck(head, "unused.spice", vdd, trim.MID)
    kept = [line for line in bench if line.split()[0].lower() in (".option", "vdd", "vss", "vclk")]
    if len(kept) != 4:
        raise BudgetError("freq.deck() no longer gives one .option, vdd, vss and vclk line")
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
    lines = [f"budget: {COPIES} copies of {cell} from {netlist}", f".include {head}", f".include {netlist}",
             ".option rshunt=1e15", f"vdd vdd 0 {vdd:g}"]
    step = f"100p 100p {trim.PERIOD / 2 - 100e-12:.6g} {trim.PERIOD:g}"
    for k in range(COPIES):
        if cell.startswith("pair"):
            lines += [f"x{k} da{k} db{k} ga{k} gb{k} s{k} 0 {cell}",
                      f"rda{k} vdd da{k} 100k", f"rdb{k} vdd db{k} 100k", f"itail{k} s{k} 0 5u",
                      f"vga{k} ga{k} 0 pulse(0.895 0.905 0 {step})", f"vgb{k} gb{k} 0 0.9"]
        elif cell.startswith("mirror"):
            lines += [f"x{k} in{k} out1{k} out2{k} vdd vdd {cell}",
                      f"iin{k} in{k} 0 pulse(9u 11u 0 {step})",
                      f"vo1{k} out1{k} 0 0.9", f"vo2{k} out2{k} 0 0.9"]
        else:
            raise BudgetError(f"no bench for primitive {cell}")
    lines.append(".save v(da0) v(in0)" if cell.startswith("pair") else ".save v(in0)")
    return lines


# RUNNING

def figures(output):
    def values(label):
        return [float(v) for v in re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)", output, re.MULTILINE)]

    transient = values("Transient analysis time")
    points = values("Transient timepoints")
    stopped = values("stopped_s")
    expansion = values("Subckt and Param expansion time")
    loading = values("Netlist loading time")
    if len(transient) != 2 or len(points) != 2 or len(stopped) != 2:
        raise BudgetError("ngspice's output lacks the two rusage reports; see the log")
    return transient, points, stopped, (expansion or [float("nan")])[0], (loading or [float("nan")])[0]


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
    """libngspice in this process, driven as brucell/freq.py drives it: stop, rusage, resume."""
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    simulator = Ngspice()
    simulator.command("set num_threads=1")
    stops = []
    try:
        simulator.load(lines)
        for stop, start in ((first, f"tran 1u {freq.LONGEST:g} 0 1u"), (last, None)):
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
    transient, points, stopped, expansion, loading = figures(output)
    if stopped[0] < first or stopped[1] < last:
        raise BudgetError(f"the run stopped at {stopped} s, short of {first:g} and {last:g} s")
    simulated_ms = 1000 * (stopped[1] - stopped[0])
    result = {"deck": name, "engine": engine, "cpu_s_per_ms": (transient[1] - transient[0]) / simulated_ms,
              "transient_s": transient[1] - transient[0], "simulated_ms": simulated_ms,
              "timepoints": int(points[1] - points[0]), "warmup_transient_s": transient[0],
              "expansion_s": expansion, "loading_s": loading,
              "process_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
              "cpus": sorted(os.sched_getaffinity(0))}
    (OUT / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    for key, value in result.items():
        if key != "cpus":
            out.write(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="The stand-in of the amplitude loop's logic, and the CPU time "
                                                 "of one ngspice over 100 counted clocks, for doc/budget.md.")
    parser.add_argument("what", choices=["logic", "core", "both", "prim"],
                        help="logic: write the stand-in and measure it alone; core: the core alone; "
                             "both: core and stand-in in one deck; prim: a primitive, schematic or extracted")
    parser.add_argument("--write-only", action="store_true", help="write the stand-in and its cells, run nothing")
    parser.add_argument("--check", action="store_true", help="logic: run the stand-in alone over 170 clocks and "
                                                             "print when it reaches each state")
    parser.add_argument("--cell", default="pair_ota", help="prim: pair_ota or mirror")
    parser.add_argument("--netlist", help="prim: the netlist (default build/spice/CELL.spice)")
    parser.add_argument("--name", help="name of the deck in build/budget (default from the arguments)")
    parser.add_argument("--corner", default="tt", help="process: tt, ss, ff, sf or fs")
    parser.add_argument("--res", default="typical", help="resistor and capacitor corner: typical, high or low")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--core", default=str(CORE), help="the core's netlist (default build/spice/wien.spice)")
    parser.add_argument("--engine", choices=["library", "binary"], default="library",
                        help="libngspice as the freq bench runs it (default), or the ngspice command")
    arguments = parser.parse_args(argv)
    core = Path(arguments.core).resolve()
    netlist = Path(arguments.netlist).resolve() if arguments.netlist else ROOT / f"build/spice/{arguments.cell}.spice"
    try:
        cells = kit_cells(kit_path())
        OUT.mkdir(parents=True, exist_ok=True)
        # ngspice writes its model checks (bsim4v5.out) into the working folder
        os.chdir(OUT)
        head = OUT / f"header_{arguments.corner}_{arguments.res}_{arguments.temp:g}.spice"
        head.write_text("\n".join(header(arguments.corner, arguments.res, arguments.temp, arguments.vdd)) + "\n")
        if arguments.what != "prim":
            if not core.is_file():
                raise BudgetError(f"{core} is missing: run make first")
            counted = netcount.count_file(core, "wien")
            digest = hashlib.sha256(core.read_bytes()).hexdigest()[:12]
            print(f"core = {core}, sha256 {digest}, {counted.mosfets} MOSFETs")
        if arguments.what in ("logic", "both"):
            logic = write_logic(cells, core)
            if arguments.what == "logic":
                logic_report(logic, cells)
        if arguments.write_only:
            return 0
        if arguments.check:
            check_logic(head, arguments.vdd, sys.stdout)
            return 0
        if arguments.what == "logic":
            lines = logic_deck(head, arguments.vdd)
        elif arguments.what in ("core", "both"):
            lines = core_deck(head, arguments.vdd, core, arguments.what == "both")
        else:
            lines = prim_deck(head, arguments.vdd, arguments.cell, netlist)
        name = arguments.name or (arguments.what if arguments.what != "prim" else f"prim_{arguments.cell}")
        run(name, lines, sys.stdout, arguments.engine)
    except (BudgetError, netcount.NetcountError) as problem:
        sys.stderr.write(f"budget: {problem}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
