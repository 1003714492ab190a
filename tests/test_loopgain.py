import math
from pathlib import Path

import numpy as np
import pytest

from brucell import loopgain, trim
from brucell.errors import BadArgument
from test_osc import CASES, bench

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "build" / "spice" / "wien_core.spice"


# BROKEN LOOP

def test_the_break_moves_stage_as_input_and_keeps_a_copy_on_o2():
    if not CORE.is_file():
        pytest.fail(f"{CORE} is missing: run make first")
    text = loopgain.open_loop(CORE.read_text())
    lines = text.splitlines()
    assert lines[0].split()[1] == "wien_core_open" and lines[0].split()[-3:] == ["LGIN", "VCM", "IBL"]
    broken = [line.split() for line in lines if line.split()[0] == "XSTAGEA"][0]
    load = [line.split() for line in lines if line.split()[0] == "XSTAGEAL"][0]
    assert broken[1] == "LGIN" and load[1] == "O2"
    assert load[2] == "OAL" and "IBL" in load and "IB3" in broken
    assert [line for line in lines if line.startswith("XFSEL")][0].split()[2] == "O2"


@pytest.mark.parametrize("spoil, says", [
    (lambda t: t.replace("XSTAGEA ", "XSTAGEX "), "0 instances named XSTAGEA"),
    (lambda t: t.replace("XSTAGEB OA", "XSTAGEA OA"), "2 instances named XSTAGEA"),
    (lambda t: t.replace(".subckt wien VDD", ".subckt nokit VDD"), "no .subckt wien"),
    (lambda t: t.replace("XSTAGEA O2 OA VCM IB3", "XSTAGEA O2 OA VCM"), "5 nets for the 6 pins"),
    (lambda t: t.replace(".ends wien_stage_a", ""), "has no .ends"),
])
def test_a_netlist_the_break_cannot_read_is_refused(spoil, says):
    text = spoil((CASES / "wien_delay.spice").read_text())
    with pytest.raises(BadArgument, match=says):
        loopgain.open_loop(text, "wien")


# DRIVE AND READING

def test_the_schedule_settles_longer_before_the_first_point():
    rows = loopgain.schedule(1592.0)
    assert [row[0] for row in rows] == list(loopgain.RATIOS)
    assert rows[0][1] > rows[1][1] and all(fit >= 60 for _, _, fit in rows)


@pytest.mark.parametrize("ratio", [0, -1.0, float("nan"), "1"])
def test_a_ratio_that_is_not_a_frequency_is_refused(ratio):
    with pytest.raises(BadArgument, match="ratios"):
        loopgain.schedule(1592.0, (1.0, ratio))


def test_the_drive_steps_in_phase_1_and_keeps_its_phase_across_a_change():
    rows = [(1.0, 3, 2), (1.5, 1, 2)]
    points, values = loopgain.drive(1000.0, rows, amplitude=1.0)
    step = 2 * math.pi * 1000.0 * trim.PERIOD
    assert values[4] == pytest.approx(math.cos(4 * step))
    assert values[5] == pytest.approx(math.cos(5 * step))
    assert values[6] == pytest.approx(math.cos(5 * step + 1.5 * step))
    assert points[1] == (trim.PERIOD + loopgain.STEP_AT, values[0])


def test_the_phasor_of_a_known_sequence():
    k = np.arange(40)
    values = 0.5 + 0.2 * np.cos(0.3 * k + 0.4)
    found = loopgain.phasor(values, 0.3)
    assert abs(found) == pytest.approx(0.2) and math.degrees(np.angle(found)) == pytest.approx(math.degrees(0.4))


@pytest.mark.parametrize("values", [np.ones(5), np.array([0.1] * 20 + [np.nan])])
def test_too_few_or_garbled_reads_are_refused(values):
    with pytest.raises(BadArgument, match="values"):
        loopgain.phasor(values, 0.1)


@pytest.mark.parametrize("lag", [0.3, -0.3])
def test_a_lag_and_a_lead_read_with_their_sign(lag):
    k = np.arange(63)
    magnitude, phase = loopgain.gain(0.95 * np.cos(0.1 * k - lag), np.cos(0.1 * k), 0.1)
    assert magnitude == pytest.approx(0.95) and phase == pytest.approx(-math.degrees(lag))


def test_no_response_reads_no_phase_and_no_drive_fails():
    k = np.arange(63)
    assert loopgain.gain(1e-4 * np.cos(0.1 * k), np.cos(0.1 * k), 0.1) == (pytest.approx(1e-4), 180.0)
    with pytest.raises(BadArgument, match="drive"):
        loopgain.gain(np.cos(0.1 * k), np.zeros(63), 0.1)


# THE BENCH ON A STAND-IN

def test_the_bench_reads_a_one_clock_delay_as_the_hand_figure():
    figures = bench(CASES / "wien_delay.spice", name="loopgain", cell="wien")
    f0 = trim.law(trim.MID)
    for ratio in loopgain.RATIOS:
        label = f"r{round(ratio * 100):03d}"
        assert figures[f"mag_{label}"] == pytest.approx(0.9, abs=1e-4)
        assert figures[f"phase_{label}_deg"] == pytest.approx(-360 * ratio * f0 * trim.PERIOD, abs=1e-3)
    assert figures["phase_w0_deg"] == pytest.approx(-5.732, abs=1e-3)


def test_the_bench_refuses_to_run_without_signoffs_variables():
    with pytest.raises(BadArgument, match="SIGNOFF_HEADER"):
        loopgain.main({}, None)
