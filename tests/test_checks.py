import math
import subprocess
import sys
from pathlib import Path

import pytest

from brucell import checks, trim
from brucell.errors import BadArgument
from brucell.sizing import mim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FSEL = ROOT / "build" / "spice" / "fsel.spice"
ROW = """
[[spec]]
name = "trim_lsb"
figure = "trimsweep.bits_err_pct"
min = -1
max = 1
"""


def unit_steps(errors=None):
    """Capacitances at the codes of a bank on the kit's law, with each bit's error in % of its step."""
    unit = mim.capacitance(mim.TRIM_SIDE)
    found = {0: 1.1e-12}
    for bit in range(4):
        found[1 << bit] = found[0] + (1 << bit) * unit * (1 + (errors or {}).get(bit, 0.0) / 100)
    return found


# LIMITS

def test_the_limits_are_the_rows_own_and_those_of_what_it_includes(tmp_path, monkeypatch):
    config = tmp_path / "wien.toml"
    config.write_text(ROW)
    assert checks.limits(config, "trim_lsb") == (-1.0, 1.0)
    monkeypatch.chdir(ROOT)
    assert checks.limits(ROOT / "signoff" / "wien.toml", "trim_lsb") == (-1.0, 1.0)
    assert checks.limits(ROOT / "signoff" / "wien.toml", "f0_untrimmed") == (-5.0, 5.0)


@pytest.mark.parametrize("text, says", [("", "0 rows named trim_lsb"), (ROW + ROW, "2 rows named trim_lsb"),
                                        (ROW.replace("max = 1", 'max = "1"'), "no numeric max"),
                                        (ROW.replace("min = -1", "min = "), "wien.toml"),
                                        ('include = "nokit.toml"\n', "nokit.toml")])
def test_a_missing_or_garbled_row_fails(tmp_path, monkeypatch, text, says):
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "wien.toml"
    config.write_text(text)
    with pytest.raises(checks.CheckError, match=says):
        checks.limits(config, "trim_lsb")


def test_a_configuration_that_includes_itself_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "wien.toml").write_text('include = "wien.toml"\n' + ROW)
    with pytest.raises(checks.CheckError, match="includes itself"):
        checks.limits(tmp_path / "wien.toml", "trim_lsb")


# JUDGEMENT

@pytest.mark.parametrize("value, missed", [(5.0, False), (5.001, True), (-5.0, False), (-5.001, True), (-100.0, True)])
def test_an_f0_just_past_either_limit_is_named(value, missed):
    lines = checks.judge_f0(value, -5, 5)
    assert bool(lines) == missed
    if missed:
        assert lines == [f"f0 check: f0 at code 8 is {value:+.3f} % off target, outside -5 to 5"]


@pytest.mark.parametrize("value, missed", [(1.0, False), (1.001, True), (-1.0, False), (-1.001, True), (-100.0, True)])
def test_a_bit_just_past_either_limit_is_named(value, missed):
    lines = checks.judge_bits({0: 0.1, 1: 0.1, 2: value, 3: 0.1}, -1, 1)
    assert bool(lines) == missed
    if missed:
        assert lines == [f"trim check: bit 2 steps {value:+.3f} % off the trim law, outside -1 to 1"]


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0)])
def test_every_bit_that_misses_is_named_in_either_order(first, second):
    errors = {bit: 0.1 for bit in range(4)}
    errors.update({first: 2.0, second: -3.0})
    lines = checks.judge_bits(errors, -1, 1)
    assert [line.split()[3] for line in lines] == sorted([str(first), str(second)])


@pytest.mark.parametrize("spoil, says", [(lambda e: e.pop(1), "no step of bit 1"),
                                         (lambda e: e.update({1: float("nan")}), "bit1_err_pct"),
                                         (lambda e: e.update({1: "0.1"}), "bit1_err_pct")])
def test_a_missing_or_garbled_bit_fails(spoil, says):
    errors = {bit: 0.1 for bit in range(4)}
    spoil(errors)
    with pytest.raises(checks.CheckError, match=says):
        checks.judge_bits(errors, -1, 1)


@pytest.mark.parametrize("value", [float("nan"), None, "5", True])
def test_a_garbled_f0_fails(value):
    with pytest.raises(checks.CheckError, match="f0_err_pct"):
        checks.judge_f0(value, -5, 5)


def test_each_bit_is_its_step_against_the_kit_law():
    errors = checks.bit_errors(unit_steps({0: 0.5, 2: -1.5}))
    assert errors[0] == pytest.approx(0.5, abs=1e-9) and errors[2] == pytest.approx(-1.5, abs=1e-9)
    assert errors[1] == pytest.approx(0, abs=1e-9) and errors[3] == pytest.approx(0, abs=1e-9)
    # by hand: Ut = 2 fF/um2 x (4.39 + 0.15)^2 um2 = 41.2232 fF
    assert mim.capacitance(mim.TRIM_SIDE) == pytest.approx(41.2232e-15, rel=1e-6)


def test_an_open_switch_reads_minus_100():
    found = unit_steps()
    found[1] = found[0]
    assert checks.bit_errors(found)[0] == pytest.approx(-100)


@pytest.mark.parametrize("code", [0, 1, 8])
def test_a_missing_or_garbled_capacitance_fails(code):
    found = unit_steps()
    found.pop(code)
    with pytest.raises(checks.CheckError, match=f"code {code}"):
        checks.bit_errors(found)
    found[code] = float("inf")
    with pytest.raises(checks.CheckError, match=f"c_code{code}"):
        checks.bit_errors(found)


# THE CHECKS ON NETLISTS

def test_a_selector_without_the_ports_the_deck_needs_fails(tmp_path):
    netlist = tmp_path / "fsel.spice"
    netlist.write_text(".subckt fsel O1 O2 VCM VDD VSS\n.ends fsel\n")
    with pytest.raises(checks.CheckError, match="no port"):
        checks.trim_deck("header.spice", netlist)
    with pytest.raises(checks.CheckError, match="no .subckt nokit"):
        checks.trim_deck("header.spice", netlist, "nokit")


@pytest.mark.parametrize("which", ["f0", "trim"])
def test_a_missing_netlist_fails_with_status_2(tmp_path, capsys, monkeypatch, which):
    monkeypatch.chdir(ROOT)
    assert checks.main([which, "--netlist", str(tmp_path / "nokit.spice"), "--out", str(tmp_path)]) == 2
    assert "nokit.spice is missing" in capsys.readouterr().err


def in_process(script):
    run = subprocess.run([sys.executable, "-c", f"import sys\nsys.path.insert(0, {str(ROOT)!r})\n" + script],
                         capture_output=True, text=True, timeout=300, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    return run.stdout


@pytest.mark.parametrize("case, says", [("wien_dead.spice", "the oscillator is dead"),
                                        ("wien_nosine.spice", "VOUT gives no f0")])
def test_a_dead_or_garbled_vout_gives_no_f0_and_says_why(case, says):
    said = in_process("from brucell import checks\n"
                      f"f0, note = checks.f0_of({str(CASES / case)!r}, {str(CASES / 'header_plain.spice')!r}, 'wien')\n"
                      "print(f0)\nprint(note)\n")
    f0, note = said.splitlines()[:2]
    assert float(f0) == 0 and says in note


def test_the_selectors_capacitance_at_code_0_is_five_units_and_two_trim_units(tmp_path):
    if not FSEL.is_file():
        pytest.fail(f"{FSEL} is missing: run make first")
    said = in_process("from brucell import bench, checks\n"
                      f"header = {str(tmp_path / 'header.spice')!r}\n"
                      "open(header, 'w').write('\\n'.join(bench.header('tt', 'typical', 27, 1.8)) + '\\n')\n"
                      f"found = checks.capacitances({str(FSEL)!r}, header)\n"
                      "print(found[0], found[8])\n")
    at_0, at_8 = map(float, said.split())
    unit, trim_unit = mim.capacitance(mim.UNIT_SIDE), mim.capacitance(mim.TRIM_SIDE)
    # by hand: 5 x 206.045 + 2 x 41.2232 = 1112.67 fF at code 0, 8 trim units more at code 8
    assert at_0 == pytest.approx(5 * unit + 2 * trim_unit, rel=2e-4)
    assert at_8 - at_0 == pytest.approx(8 * trim_unit, rel=2e-4)
    assert math.isclose(5 * unit + 2 * trim_unit, 1112.67e-15, rel_tol=1e-5)
