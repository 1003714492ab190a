import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import pytest

from brucell import bench, cli, trim
from brucell.sizing import mim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "veriloga" / "wien.va"
DECK = ROOT / "tests" / "cases" / "wien_f0.sp.j2"
PERIODS = 5
STOP = "5m"             # room for 6 periods after the release down to 1.2 kHz
RELEASE = 20e-6         # the bias current comes up
TOLERANCE = 5e-4        # relative f0, a tenth of half an LSB
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


# MODEL AND DECK

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the Verilog-A model of wien cannot be checked")
    return path


def compile_model(folder):
    """wien.osdi in folder, compiled for any x86-64 since openvaf's default is the host's own CPU."""
    osdi = Path(folder) / "wien.osdi"
    run = subprocess.run([tool("openvaf"), "--target_cpu", "generic", str(MODEL), "-o", str(osdi)],
                         capture_output=True, text=True)
    if run.returncode != 0 or not osdi.is_file():
        pytest.fail(f"openvaf did not compile {MODEL.name} (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return osdi


def simulate(osdi, folder, code, f0_offset=0.0, release=RELEASE, fall=None, trim_scale=1.0, bias=1e-6):
    """Figures printed by one ngspice run of the model at a trim code, name -> number.

    bias flows into IBIAS from release and stops again at fall. trim_scale sets the model's trim unit to that fraction of the kit's.
    """
    ngspice = tool("ngspice")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.from_string(DECK.read_text()).render(
        osdi=osdi, bits=[(code >> bit) & 1 for bit in range(4)], f0_offset=f0_offset,
        trim_unit=None if trim_scale == 1.0 else trim_scale * mim.capacitance(mim.TRIM_SIDE),
        release=release, fall=fall, bias=bias, stop=STOP, periods=PERIODS)
    name = (f"wien_f0_code{code}_offset{f0_offset:+.4f}_trim{trim_scale:.4f}_bias{bias * 1e6:.3f}u"
            f"{'' if fall is None else '_reset'}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)

    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exit {run.returncode} on {deck.name}:\n{output[-2000:]}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    figures["output"] = output
    return figures


def f0_of(osdi, folder, code, f0_offset=0.0, trim_scale=1.0):
    figures = simulate(osdi, folder, code, f0_offset, trim_scale=trim_scale)
    if "f0_hz" not in figures:
        raise RuntimeError(f"no f0_hz from ngspice at code {code}, so no {PERIODS} periods before {STOP}:\n"
                           f"{figures['output'][-2000:]}")
    return figures["f0_hz"]


def view_pins(text):
    match = re.search(r"^\s*module\s+wien\s*\(([^)]*)\)\s*;", text, re.MULTILINE)
    if match is None:
        raise ValueError("the view has no module wien(...);")
    return [pin.strip() for pin in match[1].split(",")]


def cell_pins(text):
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "wien"]:
            return words[2:]
    raise ValueError("the netlist has no .subckt wien")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("osdi"))


# TESTS

def test_the_view_has_the_cells_pins_in_its_order(tmp_path):
    assert cli.main(["block", "wien", "--ratio", "10", "--n", "3", "--trim", "4", "-o", str(tmp_path / "gds")]) == 0
    cell = cell_pins((tmp_path / "spice" / "wien.spice").read_text())
    assert cell == ["VDD", "VSS", "CLK", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VOUT"]
    assert view_pins(MODEL.read_text()) == cell


def test_pins_that_cannot_be_read_fail():
    with pytest.raises(ValueError, match="no module wien"):
        view_pins("module wien_core(VDD, VSS);\nendmodule\n")
    with pytest.raises(ValueError, match="no .subckt wien"):
        cell_pins(".subckt wien_core VDD VSS\n.ends wien_core\n")
    assert view_pins("module wien(A,\n    B);") == ["A", "B"]


def test_the_defaults_are_the_kit_law():
    text = MODEL.read_text()
    defaults = {name: float(value) for name, value in re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", text)}
    assert defaults["unit"] == pytest.approx(mim.capacitance(10), rel=1e-9)
    assert defaults["trim_unit"] == pytest.approx(mim.capacitance(mim.TRIM_SIDE), rel=1e-9)
    assert defaults["c1"] == pytest.approx(10 * mim.capacitance(10), rel=1e-9)
    assert defaults["period"] == trim.PERIOD
    assert defaults["vpp"] == 0.4


def test_the_tolerance_catches_half_an_lsb():
    steps = [trim.law(code) / trim.law(code + 1) - 1 for code in range(15)]
    assert TOLERANCE < min(steps) / 2 / 5


@pytest.mark.parametrize("code, f0_offset", [(0, 0.0), (1, 0.0), (2, 0.0), (4, 0.0), (8, 0.0), (15, 0.0),
                                             (0, 0.03), (8, 0.03), (11, 0.03), (15, 0.03)])
def test_f0_follows_the_law(osdi, tmp_path, code, f0_offset):
    # codes 1, 2, 4 and 8 each set one pin, so a swapped or misweighted bit shows
    f0 = f0_of(osdi, tmp_path, code, f0_offset)
    assert f0 == pytest.approx(trim.law(code, offset=f0_offset), rel=TOLERANCE)


@pytest.mark.parametrize("code, hand_hz", [(8, 1657.528), (12, 1604.837), (13, 1592.431)])
def test_a_smaller_trim_unit_gives_the_law_of_that_unit(osdi, tmp_path, code, hand_hz):
    # The trim search on the model measures these codes at 0.8 Ut and +2 % (tests/test_trim.py).
    # Ut' = 0.8 x 41.2232 = 32.9786 fF. At code 13, C2 = 8 U + 15 Ut' = 2143.038 fF,
    # x^2 = U / (10 C2) = 0.00961462 and f0 = 1.02 asin(x / 2) / (pi T) = 1592.431 Hz.
    f0 = f0_of(osdi, tmp_path, code, 0.02, trim_scale=0.8)
    assert f0 == pytest.approx(hand_hz, rel=TOLERANCE)
    assert abs(f0 / trim.law(code, offset=0.02) - 1) > 10 * TOLERANCE


def test_the_swing_is_vpp_around_vcm(osdi, tmp_path):
    figures = simulate(osdi, tmp_path, 8)
    assert figures["vout_max_v"] == pytest.approx(0.9 + 0.2, abs=0.5e-3)
    assert figures["vout_min_v"] == pytest.approx(0.9 - 0.2, abs=0.5e-3)


def test_ibias_sits_at_the_cells_bias_voltage(osdi, tmp_path):
    figures = simulate(osdi, tmp_path, 8)
    assert figures["ibias_v"] == pytest.approx(0.554, abs=1e-4)


def test_the_views_bias_voltage_is_the_cells(tmp_path):
    # operating point of subckt wien with 1 uA into IBIAS, clock stopped, code 8, tt, 27 C
    assert cli.main(["block", "wien", "--ratio", "10", "--n", "3", "--trim", "4", "-o", str(tmp_path / "gds")]) == 0
    header = tmp_path / "header.spice"
    header.write_text("\n".join(bench.header("tt", "typical", 27, 1.8)) + "\n")
    deck = tmp_path / "ibias_op.sp"
    deck.write_text("\n".join([
        "ibias_op", f".include {header}", f".include {tmp_path / 'spice' / 'wien.spice'}", ".option rshunt=1e15",
        "vdd vdd 0 1.8", "vss vss 0 0", "vclk clk 0 0", "ibias vdd ibias 1u",
        "vtrim0 trim0 0 0", "vtrim1 trim1 0 0", "vtrim2 trim2 0 0", "vtrim3 trim3 0 1.8",
        "xdut vdd vss clk ibias trim0 trim1 trim2 trim3 vout wien",
        ".control", "set num_threads=1", "op", "echo \"ibias_v = $&v(ibias)\"", ".endc", ".end", ""]))
    run = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^ibias_v = (\S+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout[-2000:] + run.stderr[-2000:]
    vbias = float(re.search(r"parameter real vbias = ([-+0-9.eE]+)", MODEL.read_text())[1])
    assert float(found[1]) == pytest.approx(vbias, abs=1e-3)


def test_no_bias_current_holds_vout_at_vcm(osdi, tmp_path):
    figures = simulate(osdi, tmp_path, 8, release=1.0)
    assert figures["vout_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(0.9, abs=1e-6)
    assert "f0_hz" not in figures


@pytest.mark.parametrize("bias, runs", [(0.45e-6, False), (0.55e-6, True)])
def test_the_block_runs_on_more_than_half_its_bias_current(osdi, tmp_path, bias, runs):
    figures = simulate(osdi, tmp_path, 8, bias=bias)
    assert ("f0_hz" in figures) == runs
    assert figures["vout_max_v"] - figures["vout_min_v"] == pytest.approx(0.4 if runs else 0.0, abs=0.01)


def test_the_bias_stopping_returns_vout_to_vcm(osdi, tmp_path):
    # The phase decays with a time constant of 1 us, so the output must be gated as well.
    figures = simulate(osdi, tmp_path, 8, fall=2e-3)
    assert figures["held_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["held_min_v"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(1.1, abs=0.5e-3)


def test_too_few_periods_give_no_f0(osdi, tmp_path):
    # about 800 Hz reaches only 3 periods after 100 us before the stop
    with pytest.raises(RuntimeError, match="no f0_hz"):
        f0_of(osdi, tmp_path, 8, f0_offset=-0.5)


@pytest.mark.parametrize("name", ["openvaf", "ngspice"])
def test_a_missing_tool_fails(monkeypatch, tmp_path, name):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=f"{name} is not on PATH"):
        if name == "openvaf":
            compile_model(tmp_path)
        else:
            simulate(tmp_path / "wien.osdi", tmp_path, 8)
