import math

import pytest

from brucell import trim, trimsweep
from brucell.errors import BadArgument
from test_osc import CASES, bench, osdi  # noqa: F401


def law_f0(offset=0.0, dead=()):
    return {code: 0.0 if code in dead else trim.law(code) * (1 + offset) for code in trimsweep.CODES}


# STEPS

def test_the_law_steps_match_the_hand_figure():
    # C2 is 8 U + 2 Ut + code Ut with Ut a fifth of U, and f0 goes as 1 / sqrt(C2)
    steps = [trimsweep.law_step_pct(bit) for bit in range(4)]
    for bit, step in enumerate(steps):
        assert step == pytest.approx(100 * (math.sqrt(8.4 / (8.4 + 0.2 * 2 ** bit)) - 1), abs=0.01)
    assert steps[0] > steps[1] > steps[2] > steps[3]


def test_a_sweep_on_the_law_reads_every_bit_exactly():
    found = law_f0(offset=0.03)
    for bit in range(4):
        assert trimsweep.step_pct(found, bit) == pytest.approx(trimsweep.law_step_pct(bit), abs=1e-12)
        assert trimsweep.bit_error_pct(found, bit) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_a_step_off_by_one_percent_reads_one_percent_either_way(scale):
    found = law_f0()
    base = found[0]
    found[1] = base * (1 + scale * (found[1] / base - 1))
    assert trimsweep.bit_error_pct(found, 0) == pytest.approx(100 * (scale - 1), abs=1e-6)


def test_an_open_switch_reads_no_step():
    found = law_f0()
    found[1] = found[0]
    assert trimsweep.bit_error_pct(found, 0) == pytest.approx(-100)


@pytest.mark.parametrize("dead", [(0,), (4,)])
def test_a_dead_code_reads_minus_100(dead):
    found = law_f0(dead=dead)
    bit = 2
    assert trimsweep.step_pct(found, bit) == -100 and trimsweep.bit_error_pct(found, bit) == -100


@pytest.mark.parametrize("spoil", [lambda f: f.pop(2), lambda f: f.update({2: float("nan")}),
                                   lambda f: f.update({2: -1.0}), lambda f: f.update({2: "1590"})])
def test_a_missing_or_garbled_f0_is_refused(spoil):
    found = law_f0()
    spoil(found)
    with pytest.raises(BadArgument, match="f0_hz"):
        trimsweep.step_pct(found, 1)


@pytest.mark.parametrize("bit", [-1, 4, 1.0, True])
def test_a_bit_that_does_not_exist_is_refused(bit):
    with pytest.raises(BadArgument, match="bit"):
        trimsweep.law_step_pct(bit)


# THE BENCH ON THE BEHAVIOURAL MODEL

def test_the_bench_reads_the_models_steps_as_the_law(osdi, tmp_path):  # noqa: F811
    netlist = tmp_path / "wien_model.spice"
    netlist.write_text((CASES / "wien_model.spice").read_text() + ".model wien_model wien f0_offset=0.01\n")
    figures = bench(netlist, osdi, "trimsweep")
    for code in trimsweep.CODES:
        assert figures[f"f0_code{code}_hz"] == pytest.approx(trim.law(code) * 1.01, rel=1e-5)
    for bit in range(4):
        assert abs(figures[f"bit{bit}_err_pct"]) < 0.2
    assert figures["range_high_pct"] == pytest.approx(100 * (trim.law(0) * 1.01 / trim.F_TARGET - 1), abs=1e-3)


def test_the_bench_reads_a_bit_that_does_nothing(osdi, tmp_path):  # noqa: F811
    text = (CASES / "wien_model.spice").read_text()
    assert "nmodel vdd vss clk ibias trim0" in text
    text = text.replace("nmodel vdd vss clk ibias trim0", "nmodel vdd vss clk ibias vss")
    netlist = tmp_path / "wien_model.spice"
    netlist.write_text(text + ".model wien_model wien f0_offset=0\n")
    figures = bench(netlist, osdi, "trimsweep")
    assert figures["bit0_err_pct"] == pytest.approx(-100, abs=0.5)
    assert abs(figures["bit1_err_pct"]) < 0.2


def test_a_dead_loop_reads_minus_100_at_every_bit():
    figures = bench(CASES / "wien_dead.spice", name="trimsweep")
    assert all(figures[f"bit{bit}_err_pct"] == -100 for bit in range(4))
    assert figures["range_high_pct"] == -100 and figures["range_low_pct"] == -100


@pytest.mark.parametrize("low, high", [(0.98, 1.005), (1.005, 0.98)])
def test_the_worst_bit_is_the_one_farthest_from_the_law_in_either_order(low, high):
    found = law_f0()
    base = found[0]
    found[1] = base * (1 + low * (found[1] / base - 1))
    found[4] = base * (1 + high * (found[4] / base - 1))
    worst = trimsweep.worst_bit_error_pct(found)
    assert worst == pytest.approx(-2.0, abs=1e-6)


def test_the_worst_bit_keeps_its_sign():
    found = law_f0()
    base = found[0]
    found[8] = base * (1 + 1.03 * (found[8] / base - 1))
    assert trimsweep.worst_bit_error_pct(found) == pytest.approx(3.0, abs=1e-6)
