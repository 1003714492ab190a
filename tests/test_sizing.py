import math
import os
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from brucell import measure
from brucell.sizing import gain, loop, mim


# MIM LAW AGAINST THE KIT

def kit_parameters(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the MIM law is checked against the kit's own files")
    path = Path(root, "sky130A/libs.tech/combined/continuous", f"parameters_cap_{corner}.spice")
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    text = path.read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            pytest.fail(f"{path} has no line for {name}")
        found[name] = eval(match[1], {"corner_factor": 1.0})
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
def test_mim_law_is_the_kits(corner):
    ca, dw = kit_parameters(corner)
    assert mim.CORNERS[corner]["ca"] == pytest.approx(ca, rel=1e-12)
    assert mim.CORNERS[corner]["dw"] == pytest.approx(dw, rel=1e-12)
    # the model's expression, by hand, for a 10 x 4.39 um plate
    assert mim.capacitance(10, 4.39, corner) == pytest.approx(ca * (10 + dw) * (4.39 + dw), rel=1e-12)


def test_mim_mismatch_constant_is_the_kits():
    root = os.environ.get("PDK_ROOT") or pytest.fail("PDK_ROOT is not set")
    text = Path(root, "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    match = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", text)
    assert match, "models_global.spice has no sw_mm_cmim"
    assert mim.MISMATCH == float(match[1])
    # 0.47 % um over the 10.15 um side of a 10 um unit: 0.0463 % by hand
    assert mim.sigma(10) == pytest.approx(0.0047 / 10.15, rel=1e-9)
    assert mim.sigma(10, count=4) == pytest.approx(mim.sigma(10) / 2)


def test_trim_unit_is_sized_by_capacitance():
    assert mim.TRIM_SIDE == 4.39
    assert mim.capacitance(mim.TRIM_SIDE) / mim.UNIT == pytest.approx(0.2, abs=2e-4)
    # a grid step either way is further from U/5
    for side in (4.385, 4.395):
        assert abs(mim.capacitance(side) - mim.UNIT / 5) > abs(mim.capacitance(4.39) - mim.UNIT / 5)
    # sized by area, 4.47 um, the unit is 3.6 % large (DR-5)
    assert mim.capacitance(4.47) / mim.UNIT == pytest.approx(0.2072, abs=1e-4)


@pytest.mark.parametrize("call", [
    lambda: mim.capacitance(0), lambda: mim.capacitance(-1), lambda: mim.capacitance(True),
    lambda: mim.capacitance("10"), lambda: mim.capacitance(float("nan")), lambda: mim.capacitance(10, corner="nokit"),
    lambda: mim.sigma(10, count=0), lambda: mim.sigma(10, count=1.5), lambda: mim.sigma(10, model="nokit"),
    lambda: mim.side_for(0), lambda: mim.side_for(1e-18),
])
def test_mim_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


# GAIN STAGE

def test_gain_stage_is_three_at_dc_for_every_n():
    for n in (2.0, 2.9, 3.0, 3.1, 4.0):
        assert gain.response(1e-9, gain.stages(n)) == pytest.approx(3.0, abs=1e-6)


def test_gain_stage_by_hand():
    # ideal OTAs: stage A is -((3 + N) - N/z) / (2 - 1/z), stage B is -1
    theta = 0.1
    z = np.exp(1j * theta)
    for n in (2.0, 3.0, 4.0):
        hand = ((3 + n) - n / z) / (2 - 1 / z)
        assert gain.response(theta, gain.stages(n)) == pytest.approx(hand, rel=1e-9)
    assert abs(gain.response(theta, gain.stages(3.0)) - 3) < 1e-12


def test_gain_stage_phase_sense():
    # a smaller N lags, a larger one leads, by the same amount to first order
    rows = {n: phase for n, _, phase in gain.table((2.9, 3.0, 3.1))}
    assert rows[2.9] < 0 < rows[3.1]
    assert rows[2.9] == pytest.approx(-rows[3.1], rel=0.01)
    assert rows[3.0] == pytest.approx(0, abs=1e-9)


def test_gain_stage_finite_gain_by_hand():
    # at DC only the switched pair moves charge: noise gains 1 + 3 and 1 + 1, no parasitic term
    g = abs(gain.response(1e-9, gain.stages(3.0), gain_db=60.0))
    hand = 3 / (1 + 4 / 1000) / (1 + 2 / 1000)
    assert g == pytest.approx(hand, rel=1e-6)


def test_gain_stage_settles_at_a_fast_unity_gain():
    fast = gain.response(0.1, gain.stages(3.0), unity_hz=3e6)
    assert abs(fast - 3) < 1e-9
    slow = gain.response(0.1, gain.stages(3.0), unity_hz=0.1e6)
    assert abs(slow - 3) > 1e-4


# LOOP MODEL

def balanced(**changes):
    return replace(loop.Design(), depth=0.0, window=10 ** 9, **changes)


def envelope(record, clocks=630):
    vout = record.vout[:, 0]
    first = measure.sine_fit(vout[:clocks], loop.T)
    last = measure.sine_fit(vout[-clocks:], loop.T)
    return first.amplitude_v, last.amplitude_v


def test_loop_is_lossless_at_a_gain_of_three():
    design = balanced()
    record = loop.run(design, loop.capacitors(design), 3000, orbit=0.2, code=design.mid)
    first, last = envelope(record)
    assert last / first == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("error, sense", [(+0.001, 1), (-0.001, -1)])
def test_loop_gain_just_off_grows_or_decays(error, sense):
    design = balanced()
    caps = loop.capacitors(design)
    caps.values["loop_in"] = caps["loop_in"] * (1 + error)
    record = loop.run(design, caps, 3000, orbit=0.2, code=design.mid)
    first, last = envelope(record)
    # growth 1.5 w0 x 0.1 % a second for 30 ms is 4.6 %, by hand
    assert sense * (last / first - 1) == pytest.approx(math.expm1(1.5 * 0.1 * 0.001 * 2370) * 1, rel=0.3)


def test_loop_frequency_is_the_ldi_pair():
    design = balanced()
    caps = loop.capacitors(design)
    record = loop.run(design, caps, 2000, orbit=0.2, code=design.mid)
    fit = measure.sine_fit(record.vout[-1500:, 0], loop.T, periods=20)
    second = caps["second_main"][0] + caps["second_fixed_trim"][0] + caps["trim3"][0] + caps["damping"][0]
    x = math.sqrt(caps["first_in"][0] / caps["first_int"][0] * caps["second_in"][0] / second)
    assert fit.f0_hz == pytest.approx(2 * math.asin(x / 2) / (2 * math.pi * loop.T), rel=1e-7)


def test_dropped_unit_moves_f0_as_by_hand():
    design = balanced(first_int=9)
    record = loop.run(design, loop.capacitors(design), 2000, orbit=0.2, code=design.mid)
    fit = measure.sine_fit(record.vout[-1500:, 0], loop.T, periods=20)
    nominal = 2 * math.asin(0.05 * 1.0000345) / (2 * math.pi * loop.T)
    assert fit.f0_hz / nominal - 1 == pytest.approx(math.sqrt(10 / 9) - 1, abs=2e-4)


def test_dead_loop_gives_failing_figures():
    design = balanced()
    record = loop.run(design, loop.capacitors(design), 800, kick=0.0)
    fit = measure.sine_fit(record.vout[:, 0], loop.T)
    assert fit.dead and fit.f0_hz == 0
    assert measure.f0_error_pct(fit.f0_hz, loop.F_TARGET) == -100


def test_amplitude_loop_holds_400_mvpp():
    design = replace(loop.Design(), gain_db=66.0)
    record = loop.run(design, loop.capacitors(design), 6000, orbit=0.2)
    fit = measure.sine_fit(record.vout[-1700:, 0], loop.T, periods=24)
    assert 380e-3 < fit.vpp_v < 430e-3
    assert fit.thd_dbc < -45


@pytest.mark.parametrize("tracker", ["high", "low"])
def test_uncancelled_tracker_offset_reads_the_peak_low(tracker):
    # DR-11: a tracker whose offset lets it follow the wave reads the peak low, so the loop holds
    # more than 460 mVpp; the other sign misses the last steps to the peak, which costs less
    design = replace(loop.Design(), gain_db=66.0)
    caps = loop.capacitors(design)

    def held(offset):
        record = loop.run(design, caps, 6000, orbit=0.2, offsets=replace(loop.Offsets(), **{tracker: offset}))
        return measure.sine_fit(record.vout[-1700:, 0], loop.T, periods=24).vpp_v

    clean = held(0.0)
    follows = held(+0.018)
    assert follows > 0.46
    assert clean - 0.002 < held(-0.018) < follows
    # 4 mV is four times the residual sigma asked of the cancelled comparators
    assert held(+0.004) == pytest.approx(clean, rel=0.05)


@pytest.mark.parametrize("tail", [-0.014, +0.014])
def test_start_up_from_rest_does_not_wind_up(tail):
    design = replace(loop.Design(), gain_db=66.0)
    caps = loop.capacitors(design)
    caps.values["loop_in"] = caps["loop_in"] * (1 + tail)
    record = loop.run(design, caps, 4000, kick=1e-3 / 3)
    vout = record.vout[:, 0]
    reads = [np.ptp(vout[k:k + 80]) for k in range(0, 4000, 80)]
    assert max(reads) < 0.46
    assert 0.34 < reads[-1] < 0.46


def test_pair_offset_sigma_by_hand():
    # the specification's pair: 1.30 mV by hand and 1.296 mV simulated on the extracted cell (doc/prims.md)
    assert loop.pair_offset_sigma("nfet_01v8", 4, 1, 4) == pytest.approx(1.30e-3, rel=0.01)
    # pfet, no geometry factor: sqrt 2 x 5.856 mV um / 4 um
    assert loop.pair_offset_sigma("pfet_01v8", 4, 1, 4) == pytest.approx(2.070e-3, rel=1e-3)
    for bad in [("nokit_fet", 1, 1), ("nfet_01v8", 0, 1), ("nfet_01v8", 1, -1), ("nfet_01v8", 1, 1, 0), ("nfet_01v8", True, 1)]:
        with pytest.raises(ValueError):
            loop.pair_offset_sigma(*bad)


def test_capacitors_draw_the_kits_sigma():
    design = loop.Design()
    caps = loop.capacitors(design, samples=4000, seed=1)
    first = caps["first_int"] / (10 * mim.UNIT) - 1
    assert first.std() == pytest.approx(mim.sigma(10) / math.sqrt(10), rel=0.05)
    again = loop.capacitors(design, samples=4000, seed=1)
    assert np.array_equal(caps["first_int"], again["first_int"])
    ref = loop.capacitors(design, samples=4000, seed=1, model="ref")
    assert (ref["first_int"] / (10 * mim.UNIT) - 1).std() == pytest.approx(6 * first.std(), rel=0.1)


@pytest.mark.parametrize("call", [
    lambda: loop.capacitors(loop.Design(), corner="nokit"),
    lambda: loop.capacitors(loop.Design(), samples=0),
    lambda: loop.capacitors(loop.Design(), samples=True),
    lambda: loop.run(loop.Design(), loop.capacitors(loop.Design()), 10, trim_code=16),
    lambda: loop.run(loop.Design(), loop.capacitors(loop.Design()), 10, trim_code=2.5),
])
def test_loop_refuses_bad_input(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("index, times", [(0, 3.0), (2, -4.0)])
def test_ota_offset_reaches_vout_as_by_hand(index, times):
    # the first integrator holds the selector at its own offset, and the gain stage takes it three
    # times; stage A's offset has a DC noise gain of 1 + 3, inverted by stage B
    design = replace(loop.Design(), gain_db=66.0)
    ota = [0.0] * 4
    ota[index] = 4e-3
    record = loop.run(design, loop.capacitors(design), 6000, orbit=0.2, offsets=loop.Offsets(ota=tuple(ota)))
    fit = measure.sine_fit(record.vout[-1700:, 0], loop.T, periods=24)
    assert fit.offset_v == pytest.approx(times * 4e-3, abs=0.3e-3)


def test_window_reads_the_highest_less_the_lowest():
    design = replace(loop.Design(), gain_db=66.0)
    record = loop.run(design, loop.capacitors(design), 800, orbit=0.2, record_windows=True)
    assert len(record.windows) == 10
    for clock, read, _ in record.windows:
        held = record.vout[clock - design.window + 1:clock + 1, 0]
        assert read[0] == pytest.approx(held.max() - held.min(), abs=1e-12)


def test_operating_point_is_a_fixed_point():
    # from rest with offsets on every OTA and no kick, nothing moves
    design = replace(loop.Design(), gain_db=66.0, window=10 ** 9)
    offsets = loop.Offsets(ota=(3e-3, -2e-3, 4e-3, -1e-3))
    record = loop.run(design, loop.capacitors(design), 400, kick=0.0, offsets=offsets)
    assert np.ptp(record.vout[:, 0]) < 1e-9
    assert np.ptp(record.first[:, 0]) < 1e-9
    # VOUT by hand: 3 x 3 mV from the first integrator, -4 x 4 mV from stage A, 2 x -1 mV from stage B
    assert record.vout[0, 0] == pytest.approx(9e-3 - 16e-3 - 2e-3, abs=0.1e-3)


def test_offsets_turned_over_negate_every_draw():
    from brucell.sizing import study
    drawn = study.offsets_for(8, 3, corner="ss_hot")
    over = study.offsets_for(8, 3, corner="ss_hot", sense=-1)
    for a, b in zip(drawn.ota, over.ota):
        assert np.array_equal(a, -b)
    for field in ("high", "low", "compare", "limit_high", "limit_low"):
        assert np.array_equal(getattr(drawn, field), -getattr(over, field))
        assert np.any(getattr(drawn, field) != 0)
    # each comparator its own draw, the trackers included
    fields = [drawn.high, drawn.low, drawn.compare, drawn.limit_high, drawn.limit_low]
    assert len({tuple(np.round(f, 12)) for f in fields}) == 5
    with pytest.raises(ValueError, match="sense"):
        study.offsets_for(8, 3, sense=0)


def test_offsets_take_the_simulated_sigma_of_the_corner():
    from brucell.sizing import study
    unit = loop.draw_offsets(4000, 3, 1.0, 1.0, 1.0, 1.0)
    for corner, sigma in study.OTA_OFFSET_SIGMA.items():
        drawn = study.offsets_for(4000, 3, corner=corner)
        assert np.allclose(drawn.ota[0], sigma * unit.ota[0])
        assert np.allclose(drawn.high, study.CANCELLED_SIGMA * unit.high)
    # None keeps the specification's pair as a pfet, 2.07 mV
    assert np.allclose(study.offsets_for(4000, 3).ota[0], 2.070e-3 * unit.ota[0], rtol=1e-3)
    assert study.ota_design("ff_cold").gain_db == study.OTA_GAIN_DB["ff_cold"]
    with pytest.raises(KeyError):
        study.ota_design("nokit")
