import math
from dataclasses import replace

import pytest

from brucell import measure, trim
from brucell.errors import BadArgument
from brucell.sizing import loop
from brucell.sizing.openloop import loop_gain


def phase_crossing(low=0.96, high=1.04):
    phase_low, phase_high = (row[2] for row in loop_gain((low, high)))
    if not phase_low > 0 > phase_high:
        pytest.fail(f"the phase does not cross 0 between {low} and {high}: {phase_low:+.4f}, {phase_high:+.4f} degrees")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if loop_gain((middle,))[0][2] > 0 else (low, middle)
    return (low + high) / 2


# CLOSED-LOOP CONDITION

def test_phase_crosses_zero_at_the_closed_loop_f0():
    # closed loop in loop.run, no limiter and no amplitude decisions, so it runs as the LDI pair
    design = replace(loop.Design(), depth=0.0, window=10 ** 9)
    record = loop.run(design, loop.capacitors(design), 2000, trim_code=8, orbit=0.2, code=design.mid)
    fit = measure.sine_fit(record.vout[-1500:, 0], loop.T, periods=20)
    assert fit.f0_hz > 0
    closed = fit.f0_hz / trim.law(8, "nom")

    crossing = phase_crossing()
    assert crossing == pytest.approx(closed, rel=5e-4)
    assert loop_gain((crossing,))[0][1] == pytest.approx(1, abs=1e-6)


# SHAPE

def test_phase_falls_and_magnitude_is_one_at_w0():
    rows = loop_gain()
    assert [row[0] for row in rows] == [0.96, 0.98, 1.0, 1.02, 1.04]
    phases = [row[2] for row in rows]
    steps = [b - a for a, b in zip(phases, phases[1:])]
    assert all(step < 0 for step in steps)
    slope = (phases[-1] - phases[0]) / (len(phases) - 1)
    assert -1.2 < slope < -0.4
    assert rows[2][1] == pytest.approx(1, rel=0.01)


# ORDER

def test_results_follow_the_order_asked():
    rising = loop_gain((0.97, 1.03))
    falling = loop_gain((1.03, 0.97))
    assert [row[0] for row in falling] == [1.03, 0.97]
    assert falling == rising[::-1]
    assert rising[0][2] > 0 > rising[1][2]


# REFUSALS

@pytest.mark.parametrize("keyword, value", [
    ("ratios", (0.0,)),
    ("ratios", (1.0, -0.5)),
    ("ratios", (math.nan,)),
    ("ratios", (math.inf,)),
    ("ratios", ("1.0",)),
    ("ratios", (True,)),
    ("ratios", ()),
    ("ratios", 1.0),
    ("ratios", "1.0"),
    ("ratios", (40.0,)),
    ("code", 16),
    ("code", -1),
    ("code", 7.5),
    ("corner", "tt"),
    ("n", 0.0),
    ("gain_db", -6.0),
    ("unity_hz", math.nan),
])
def test_bad_input_names_the_argument(keyword, value):
    with pytest.raises(BadArgument) as caught:
        loop_gain(**{keyword: value})
    assert caught.value.argument == keyword
