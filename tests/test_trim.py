import math

import pytest

from brucell import trim
from brucell.errors import BadArgument

from test_veriloga import compile_model, f0_of

HALF_LSB_PCT = 0.5
LIMIT_PCT = 1.0         # the sign-off limit on trim_err_pct


def block(offset):
    return lambda code: trim.law(code, offset=offset)


def best_of_all(offset):
    return min(trim.CODES, key=lambda code: abs(trim.law(code, offset=offset) - trim.F_TARGET))


def law_at(code):
    """The law at a fractional code, written out again from the capacitances."""
    unit = 2e-15 * 10.15 ** 2
    trim_unit = 2e-15 * 4.54 ** 2
    x = math.sqrt(unit / (10 * unit) * unit / (8 * unit + (2 + code) * trim_unit))
    return math.asin(x / 2) / (math.pi * trim.PERIOD)


# LAW

def test_the_law_by_hand():
    # U = 2 fF/um2 x 10.15^2 = 206.045 fF, Ut = 2 fF/um2 x 4.54^2 = 41.2232 fF
    # C2(8) = 8 U + 10 Ut = 2060.592 fF, x^2 = U / (10 C2) = 0.00999931
    # f0 = asin(x/2) / (pi T) = asin(0.04999828) / (pi 10 us) = 1592.158 Hz
    assert trim.law(8) == pytest.approx(1592.158, abs=0.01)
    assert trim.law(0) == pytest.approx(1737.371, abs=0.01)     # C2 = 8 U + 2 Ut
    assert trim.law(15) == pytest.approx(1491.091, abs=0.01)    # C2 = 8 U + 17 Ut
    assert trim.law(8, offset=0.03) == pytest.approx(1.03 * 1592.158, abs=0.01)
    assert trim.law(8.0) == trim.law(8)


def test_a_higher_code_is_about_one_percent_lower():
    steps = [100 * (trim.law(code) / trim.law(code + 1) - 1) for code in range(15)]
    assert all(0.88 < step < 1.19 for step in steps)
    assert 100 * (trim.law(0) / trim.F_TARGET - 1) == pytest.approx(9.16, abs=0.01)
    assert 100 * (trim.law(15) / trim.F_TARGET - 1) == pytest.approx(-6.31, abs=0.01)


def test_the_corners_move_f0_through_the_trim_unit_only():
    # ca cancels in x, and dw moves Ut against U by a fraction of a percent
    for corner in ("high", "low"):
        assert trim.law(8, corner) == pytest.approx(trim.law(8), rel=5e-3)
        assert trim.law(8, corner) != trim.law(8)


# PREDICTION

@pytest.mark.parametrize("offset", [-0.05, 0.0, 0.03, 0.05])
def test_predict_inverts_the_law_at_every_code(offset):
    for code in trim.CODES:
        target = trim.law(code, offset=offset)
        for measured in (0, 8, 15):
            assert trim.predict(trim.law(measured, offset=offset), measured, target) == code


def test_predict_by_hand_at_plus_three_percent():
    # f0(8) = 1.03 x 1592.158 = 1639.923 Hz, so the law must give 1591.549 / 1.03 = 1545.194 Hz
    # x = 2 sin(pi T 1545.194) = 0.0970493, C2 = U / (10 x^2) = 10.6173 U, code = (C2 - 8 U - 2 Ut) / Ut = 11.08
    assert trim.predict(1639.923, 8) == 11


def test_predict_rounds_to_the_nearer_code():
    f8 = trim.law(8)
    assert trim.predict(f8, 8, law_at(11.45)) == 11
    assert trim.predict(f8, 8, law_at(11.55)) == 12
    assert trim.predict(f8, 8, law_at(-0.45)) == 0
    assert trim.predict(f8, 8, law_at(15.45)) == 15


def test_predict_clamps_to_the_range():
    f8 = trim.law(8)
    assert trim.predict(f8, 8, law_at(-0.55)) == 0
    assert trim.predict(f8, 8, law_at(15.55)) == 15
    assert trim.predict(f8, 8, 1e6) == 0            # beyond what any C2 gives
    assert trim.predict(f8, 8, 1.0) == 15


# SEARCH

MID_FAST = 3.04         # error of f0(8) in percent, about 1.03 x 1592.158 Hz, which predicts code 11

# half the law's step from code 11, in percent:
# up, (1 - law(12) / law(11)) / 2 = (1 - 1531.992 / 1546.392) / 2 = 0.4656
# down, (law(10) / law(11) - 1) / 2 = (1561.206 / 1546.392 - 1) / 2 = 0.4790
UP_11 = 0.4656
DOWN_11 = 0.4790


def table(readings, target=trim.F_TARGET):
    """measure() of a block given as {code: error in percent of target}; any other code fails the test."""
    def measure(code):
        if code not in readings:
            pytest.fail(f"the search measured code {code}, which is not in {sorted(readings)}")
        return target * (1 + readings[code] / 100)
    return measure


def codes(result):
    return [code for code, _ in result.measured]


def test_the_half_steps_by_hand():
    assert 50 * (1 - trim.law(12) / trim.law(11)) == pytest.approx(UP_11, abs=1e-4)
    assert 50 * (trim.law(10) / trim.law(11) - 1) == pytest.approx(DOWN_11, abs=1e-4)
    assert trim.predict(trim.F_TARGET * (1 + MID_FAST / 100), 8) == 11


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
@pytest.mark.parametrize("offset", [-0.05, -0.03, 0.0, 0.027, 0.05])
def test_the_search_lands_within_half_an_lsb(offset, corner):
    result = trim.search(lambda code: trim.law(code, corner, offset), corner=corner)
    best = min(trim.CODES, key=lambda code: abs(trim.law(code, corner, offset) - trim.F_TARGET))
    assert abs(result.trim_err_pct) < HALF_LSB_PCT
    assert result.code == best
    assert result.f0_hz == trim.law(result.code, corner, offset)
    assert result.trim_err_pct == pytest.approx(100 * (result.f0_hz / trim.F_TARGET - 1))
    assert result.measured[0] == (8, trim.law(8, corner, offset))
    assert len(result.measured) <= trim.MEASUREMENTS
    assert result.fault == ""


@pytest.mark.parametrize("offset, visited, code", [
    (0.0, [8], 8),              # predicts 8, which reads +0.038 %
    (0.03, [8, 11], 11),        # predicts 11, which reads +0.078 %
    (-0.0785, [8, 0, 1], 1),    # see below
])
def test_the_count_of_codes_measured(offset, visited, code):
    # At -7.85 % the prediction is code 0.4989, rounded to 0, which reads +0.5930 %, just past half
    # the law's step to code 1 (0.5856 %). Code 1 reads -0.5851 %, so it is kept. The prediction
    # rounds in C2, not in f0, so a block on the law can still need the third code.
    result = trim.search(block(offset))
    assert codes(result) == visited
    assert result.code == code
    assert result.code == best_of_all(offset)


@pytest.mark.parametrize("error_pct, visited, code", [
    (UP_11 - 1e-4, [8, 11], 11),
    (UP_11 + 1e-4, [8, 11, 12], 12),
    (-DOWN_11 + 1e-4, [8, 11], 11),
    (-DOWN_11 - 1e-4, [8, 11, 10], 10),
])
def test_the_neighbour_is_measured_only_past_half_a_step(error_pct, visited, code):
    readings = {8: MID_FAST, 11: error_pct, 12: -0.4, 10: 0.4}
    result = trim.search(table(readings))
    assert codes(result) == visited
    assert result.code == code
    assert result.trim_err_pct == pytest.approx(readings[code])


@pytest.mark.parametrize("corner, visited", [("nom", [8, 11, 12]), ("high", [8, 11]), ("low", [8, 11, 12])])
def test_the_half_step_is_taken_at_the_corner(corner, visited):
    # half the step from 11 to 12 is 0.4656 % at nom, 0.4735 % at high and 0.4575 % at low
    result = trim.search(table({8: MID_FAST, 11: 0.47, 12: -0.4}), corner=corner)
    assert codes(result) == visited


@pytest.mark.parametrize("readings, code", [
    ({8: MID_FAST, 11: 0.6, 12: -0.4}, 12),      # nearer measured last
    ({8: MID_FAST, 11: 0.5, 12: -0.6}, 11),      # nearer measured first
    ({8: MID_FAST, 11: -0.6, 10: 0.4}, 10),
    ({8: MID_FAST, 11: -0.5, 10: 0.6}, 11),
])
def test_the_nearest_of_the_codes_measured_is_kept(readings, code):
    result = trim.search(table(readings))
    assert codes(result) == list(readings)
    assert result.code == code


@pytest.mark.parametrize("offset, code, error_pct", [
    (0.0786, 15, 1.0519),       # 1.0786 x 0.936880 - 1, just past the limit
    (0.0776, 15, 0.9582),       # just inside
    (-0.0936, 0, -1.0553),      # 0.9064 x 1.091622 - 1, just past the limit
    (-0.0926, 0, -0.9462),      # just inside
])
def test_past_the_range_the_end_code_and_its_error_are_reported(offset, code, error_pct):
    result = trim.search(block(offset))
    assert codes(result) == [8, code]
    assert result.code == code
    assert result.trim_err_pct == pytest.approx(error_pct, abs=1e-3)
    assert (abs(result.trim_err_pct) > LIMIT_PCT) == (abs(error_pct) > LIMIT_PCT)


def test_the_search_stops_after_four_codes():
    # Blocks whose trim steps are a half and a third of the law's, so the prediction falls short.
    # The first walk ends on the range, the second on the count with codes 14 and 15 nearer.
    def slow(code):
        return 1.05 * law_at(8 + (code - 8) / 2)

    result = trim.search(slow)
    assert codes(result) == [8, 13, 14, 15]
    assert result.code == 15
    assert result.trim_err_pct > HALF_LSB_PCT

    def slower(code):
        return 1.03 * law_at(8 + (code - 8) / 3)

    result = trim.search(slower)
    assert codes(result) == [8, 11, 12, 13]
    assert result.code == 13
    assert abs(slower(14) - trim.F_TARGET) < abs(slower(13) - trim.F_TARGET)


def test_the_walk_stops_when_the_newest_code_is_not_the_nearest():
    # a step that goes the wrong way: 12 reads further off than 11, so 13 is never asked for
    result = trim.search(table({8: MID_FAST, 11: 0.6, 12: 0.8}))
    assert codes(result) == [8, 11, 12]
    assert result.code == 11


# DEAD BLOCK

def test_a_dead_block_fails():
    result = trim.search(lambda code: 0.0)
    assert (result.code, result.f0_hz, result.trim_err_pct) == (8, 0.0, -100.0)
    assert result.measured == ((8, 0.0),)
    assert "code 8" in result.fault


def test_a_measure_that_raises_is_a_dead_block():
    def broken(code):
        raise RuntimeError("no crossings")

    result = trim.search(broken)
    assert (result.code, result.trim_err_pct) == (8, -100.0)
    assert "no crossings" in result.fault


@pytest.mark.parametrize("readings, dead_code, visited", [
    ({8: MID_FAST, 11: -100.0}, 11, [8, 11]),
    ({8: MID_FAST, 11: 0.6, 12: -100.0}, 12, [8, 11, 12]),
    ({8: MID_FAST, 11: -0.6, 10: -100.0}, 10, [8, 11, 10]),
])
def test_a_block_that_dies_at_one_code_fails(readings, dead_code, visited):
    result = trim.search(table(readings))
    assert (result.code, result.f0_hz, result.trim_err_pct) == (dead_code, 0.0, -100.0)
    assert codes(result) == visited
    assert result.fault == f"no oscillation at code {dead_code}"


def test_a_dead_code_that_is_not_measured_is_not_seen():
    # the search is no sweep: code 12 is dead, but 11 lands within half a step
    result = trim.search(table({8: MID_FAST, 11: 0.3, 12: -100.0}))
    assert codes(result) == [8, 11]
    assert (result.code, result.fault) == (11, "")


# TIES

@pytest.mark.parametrize("readings, code", [
    ({8: 1010.0, 9: 990.0}, 8),                 # the lower code measured first
    ({8: 990.0, 7: 1010.0}, 7),                 # the lower code measured last
    ({8: 1030.0, 11: 1005.0, 12: 995.0}, 11),   # a tie with the neighbour
    ({8: 1030.0, 11: 995.0, 10: 1005.0}, 10),
])
def test_a_tie_goes_to_the_lower_code(readings, code):
    result = trim.search(readings.__getitem__, target_hz=1000.0)
    assert codes(result) == list(readings)
    assert result.code == code
    assert abs(result.trim_err_pct) == pytest.approx(abs(readings[code] / 10 - 100))


# BAD INPUT

@pytest.mark.parametrize("code", [16, -1, 2.5, True, "8", None, math.nan])
def test_a_bad_code_is_refused(code):
    with pytest.raises(BadArgument, match="code"):
        trim.law(code)
    with pytest.raises(BadArgument, match="code"):
        trim.predict(1600.0, code)


@pytest.mark.parametrize("arguments, named", [
    (dict(corner="typ"), "corner"),
    (dict(offset=-1.0), "offset"),
    (dict(offset=math.nan), "offset"),
])
def test_a_bad_corner_or_offset_is_refused(arguments, named):
    with pytest.raises(BadArgument, match=named):
        trim.law(8, **arguments)


@pytest.mark.parametrize("f0, target", [(0.0, trim.F_TARGET), (-1600.0, trim.F_TARGET), (math.nan, trim.F_TARGET),
                                        (1600.0, 0.0), (1600.0, math.inf)])
def test_predict_refuses_a_bad_frequency(f0, target):
    with pytest.raises(BadArgument):
        trim.predict(f0, 8, target)


@pytest.mark.parametrize("reading", [math.nan, -1591.5, math.inf, None, "1591.5", True])
def test_a_bad_measurement_is_an_error(reading):
    with pytest.raises(ValueError, match=r"measure\(8\) returned"):
        trim.search(lambda code: reading)


@pytest.mark.parametrize("garbled_code", [11, 12])
def test_a_bad_measurement_after_mid_code_is_an_error(garbled_code):
    good = table({8: MID_FAST, 11: 0.6, 12: -0.4})

    def measure(code):
        return math.nan if code == garbled_code else good(code)

    with pytest.raises(ValueError, match=rf"measure\({garbled_code}\) returned nan"):
        trim.search(measure)


def test_search_refuses_a_bad_measure_target_or_corner():
    with pytest.raises(BadArgument, match="measure"):
        trim.search(1591.5)
    with pytest.raises(BadArgument, match="target"):
        trim.search(block(0.0), target_hz=0)
    with pytest.raises(BadArgument, match="corner"):
        trim.search(table({}), corner="typ")


def test_the_result_is_frozen():
    result = trim.search(block(0.0))
    with pytest.raises(AttributeError):
        result.code = 3


# SEARCH ON THE VERILOG-A MODEL

@pytest.mark.parametrize("f0_offset, trim_scale, visited, code, error_pct", [
    (0.0, 1.0, [8], 8, 0.0383),
    (0.03, 1.0, [8, 11], 11, 0.0776),
    (0.02, 0.8, [8, 12, 13], 13, 0.0554),
])
def test_the_search_on_the_model_in_ngspice(tmp_path, f0_offset, trim_scale, visited, code, error_pct):
    # At 0 the model predicts mid code, which reads +0.038 %, so one window is measured.
    # At +3 % f0(8) = 1.03 x 1592.158 = 1639.92 Hz predicts code 11 (11.08, by hand above), which
    # reads 1.03 x 1546.392 = 1592.78 Hz, +0.078 %, inside half the step to 12 (0.4656 %).
    # With the trim unit at 0.8 Ut and +2 %, each code moves f0 by about 0.8 % and the law
    # predicts code 12, which reads +0.835 %. That is past half the model's step to 13, so
    # 13 is measured (+0.055 %) and kept.
    osdi = compile_model(tmp_path)
    result = trim.search(lambda code: f0_of(osdi, tmp_path, code, f0_offset, trim_scale))
    assert codes(result) == visited
    assert result.code == code
    assert result.trim_err_pct == pytest.approx(error_pct, abs=0.005)
