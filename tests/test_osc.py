import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brucell import bench as bench_module
from brucell import osc, trim
from brucell.errors import BadArgument

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "tests" / "bench_runner.py"
MODEL = ROOT / "veriloga" / "wien.va"


def bench(netlist, osdi="", name="osc", cell="wien", notes=None):
    """A bench on a stand-in, in a process of its own: {name: value} of what it printed; its notes go to notes."""
    run = subprocess.run([sys.executable, str(RUNNER), str(CASES / "header_plain.spice"), str(netlist), str(osdi), name,
                          cell], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("note: "):
            if notes is not None:
                notes.append(line[6:])
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def staircase(f0, clocks, amplitude=0.2, step=None):
    """A held sine on a fine time grid: it moves at each clock edge and holds through the clock, or steps by `step`
    in phase 2."""
    time = np.arange(0, clocks * osc.T, osc.T / 100)
    index = np.floor(time / osc.T)
    volts = 0.9 + amplitude * np.sin(2 * np.pi * f0 * index * osc.T)
    if step is not None:
        volts = volts + step * ((time % osc.T) >= osc.T / 2)
    return time, volts


# READING

def test_the_reads_fall_at_the_end_of_each_phase():
    time, volts = staircase(1600, 100, step=1e-3)
    held = osc.reads(time, volts, 10 * osc.T, 90 * osc.T)
    assert held["phase1"].size == held["phase2"].size == 80
    assert osc.hold_step(held) == pytest.approx(1e-3, rel=1e-6)
    assert osc.hold_step(osc.reads(*staircase(1600, 100), 0, 90 * osc.T)) == pytest.approx(0, abs=1e-12)


def test_a_record_that_stops_short_of_the_window_is_refused():
    time, volts = staircase(1600, 50)
    with pytest.raises(BadArgument, match="does not hold the clocks"):
        osc.reads(time, volts, 10 * osc.T, 60 * osc.T)


@pytest.mark.parametrize("spoil", ["nan", "backward", "short"])
def test_a_garbled_record_is_refused(spoil):
    time, volts = staircase(1600, 50)
    if spoil == "nan":
        volts[500] = np.nan
    elif spoil == "backward":
        time[500] = time[498]
    else:
        volts = volts[:-1]
    with pytest.raises(BadArgument):
        osc.reads(time, volts, 0, 40 * osc.T)


def clock_phases(gap12, gap21, step=1e-10):
    """Phases on a fine grid: phase 1 late off at 5 us and its complement 1 ns later; phase 2 early on gap12 ns after
    that; phase 2 late off at 9.990 us and phase 1 early on gap21 ns after it (ns after the complement's rise)."""
    time = np.arange(0, 40e-6, step)
    phase = time % osc.T

    def square(on, off):
        inside = (phase >= on) & (phase < off) if on >= 0 else (phase >= on + osc.T) | (phase < off)
        return np.where(inside, 1.8, 0.0)

    p1_on = 9.991e-6 + gap21 * 1e-9 - osc.T       # before the clock edge, so it wraps
    phases = {"p1": square(p1_on + 1e-9, 5.000e-6), "p1e": square(p1_on, 4.999e-6),
              "p2": square(5.001e-6 + gap12 * 1e-9 + 1e-9, 9.990e-6),
              "p2e": square(5.001e-6 + gap12 * 1e-9, 9.989e-6)}
    phases["p1b"] = 1.8 - square(p1_on + 1e-9, 5.001e-6)
    phases["p1eb"] = 1.8 - phases["p1e"]
    phases["p2b"] = 1.8 - square(5.001e-6 + gap12 * 1e-9 + 1e-9, 9.991e-6)
    phases["p2eb"] = 1.8 - phases["p2e"]
    return time, phases


@pytest.mark.parametrize("gap12, gap21", [(3.0, 7.0), (7.0, 3.0)])
def test_the_nonoverlap_is_the_lesser_gap_in_either_order(gap12, gap21):
    time, phases = clock_phases(gap12, gap21)
    assert osc.nonoverlap(time, phases, 1.8, 2e-6, 35e-6) == pytest.approx(3.0, abs=0.05)


def test_a_record_with_no_edge_is_refused():
    time, phases = clock_phases(3.0, 3.0)
    with pytest.raises(BadArgument, match="no clock edge"):
        osc.nonoverlap(time, phases, 1.8, 5.5e-6, 6e-6)


def test_a_cap_corner_that_does_not_exist_is_refused():
    with pytest.raises(BadArgument, match="nokit"):
        osc.Bench(None, 1.8, cap="nokit")


def test_the_bench_refuses_to_run_without_signoffs_variables():
    with pytest.raises(BadArgument, match="SIGNOFF_HEADER"):
        osc.main({}, sys.stdout)


# THE BENCH ON STAND-INS

def test_a_dead_loop_prints_minus_100_and_still_ends():
    notes = []
    figures = bench(CASES / "wien_dead.spice", notes=notes)
    assert figures["f0_hz"] == 0 and figures["f0_err_pct"] == -100
    assert figures["trim_f0_hz"] == 0 and figures["trim_err_pct"] == -100 and figures["code"] == trim.MID
    assert any("VOUT does not oscillate" in note for note in notes)


def test_a_vout_that_is_no_sine_prints_minus_100_and_still_ends():
    notes = []
    figures = bench(CASES / "wien_nosine.spice", notes=notes)
    assert figures["f0_hz"] == 0 and figures["f0_err_pct"] == -100
    assert figures["trim_f0_hz"] == 0 and figures["trim_err_pct"] == -100 and figures["code"] == trim.MID
    assert any("VOUT is no sine that the fit can follow" in note for note in notes)
    assert any("samples a period" in note for note in notes)


def test_the_core_is_found_inside_the_top_and_not_in_a_core(tmp_path):
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt top A\nXCORE A top_core\n.ends top\n.subckt top_core A\nR1 A 0 1\n.ends top_core\n"
                       ".subckt both A\nX1 A top_core\nX2 A top_core\n.ends both\n")
    assert bench_module.inner(netlist, "top") == "xdut.xcore."
    assert bench_module.inner(netlist, "top_core") == "xdut."
    with pytest.raises(BadArgument, match="2 cores"):
        bench_module.inner(netlist, "both")
    with pytest.raises(BadArgument, match="no .subckt nokit"):
        bench_module.inner(netlist, "nokit")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    tool = shutil.which("openvaf")
    if tool is None:
        pytest.fail("openvaf is not installed; the behavioural model cannot be compiled")
    folder = tmp_path_factory.mktemp("osdi")
    made = subprocess.run([tool, "--target_cpu", "generic", str(MODEL), "-o", str(folder / "wien.osdi")],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    return folder / "wien.osdi"


@pytest.mark.parametrize("offset", [0.02, -0.03])
def test_the_bench_reads_the_behavioural_models_f0_and_trims_it(osdi, tmp_path, offset):
    netlist = tmp_path / "wien_model.spice"
    netlist.write_text((CASES / "wien_model.spice").read_text() + f".model wien_model wien f0_offset={offset}\n")
    figures = bench(netlist, osdi)
    # the model's f0 is the law's times (1 + offset): the bench must read it to a part in 1e5
    assert figures["f0_err_pct"] == pytest.approx(100 * (trim.law(trim.MID) * (1 + offset) / trim.F_TARGET - 1),
                                                  abs=1e-3)
    best = min(trim.CODES, key=lambda c: abs(trim.law(c) * (1 + offset) - trim.F_TARGET))
    assert figures["code"] == best
    assert abs(figures["trim_err_pct"]) < 1


# THE SIMULATOR

def simulator_says(script):
    """Run a few lines against brucell.ngspice in a process of its own; returns (exit status, output)."""
    run = subprocess.run([sys.executable, "-c", "import sys\nsys.path.insert(0, %r)\n" % str(ROOT) + script],
                         capture_output=True, text=True, timeout=120, env=os.environ | {"NGSPICE_LIBRARY": ""})
    return run.returncode, run.stdout + run.stderr


def test_a_garbled_deck_fails_with_ngspices_own_error():
    code, said = simulator_says(
        "from brucell.ngspice import Ngspice\n"
        "ng = Ngspice()\n"
        "ng.load(['garbled', 'v1 a 0 dc 1', 'x1 a b nokit_cell'])\n")
    assert code != 0 and "NgspiceError" in said and "nokit_cell" in said.lower()


def test_a_missing_vector_and_a_short_transient_fail():
    code, said = simulator_says(
        "from brucell.ngspice import Ngspice, NgspiceError\n"
        "ng = Ngspice()\n"
        "ng.load(['small', 'v1 a 0 dc 1', 'r1 a b 1k', 'c1 b 0 1u'])\n"
        "ng.run_until(1e-3, 'tran 10u 2m')\n"
        "try:\n    ng.vector('nokit')\nexcept NgspiceError as e:\n    print('missing:', e)\n"
        "try:\n    ng.run_until(5e-3)\nexcept NgspiceError as e:\n    print('short:', e)\n"
        "try:\n    ng.command('nokit_command')\nexcept NgspiceError as e:\n    print('command:', e)\n")
    assert code == 0, said
    assert "missing: ngspice has no vector nokit" in said
    assert "short: the transient ended at 0.002 s" in said
    assert "command: ngspice 'nokit_command' failed" in said


def test_a_library_that_is_not_there_is_named(tmp_path):
    run = subprocess.run([sys.executable, "-c", "import sys\nsys.path.insert(0, %r)\n" % str(ROOT) +
                          "from brucell.ngspice import Ngspice\nNgspice()\n"],
                         capture_output=True, text=True, env=os.environ | {"NGSPICE_LIBRARY": str(tmp_path / "nokit.so")})
    assert run.returncode != 0 and "nokit.so, which is not a file" in run.stderr
