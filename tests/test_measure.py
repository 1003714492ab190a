import numpy as np
import pytest

from brucell import measure
from brucell.errors import BadArgument
from brucell.measure import DeadOscillator, f0_error_pct, held, short_f0, sine_fit

CLOCK = 10e-6
F0 = 0.1 / (2 * np.pi * CLOCK)    # w0T = 0.1, 1591.55 Hz
VCM = 0.9
PEAK = 0.2
NOISE = 1e-4                      # V rms on each held value
FINE = 20                         # grid points a clock
EIGHT = int(np.ceil(8 / (F0 * CLOCK)))   # samples of 8 periods, 503

# Over 8 periods at NOISE the Cramer-Rao bound on the spread is 2.2e-6 relative for f0, 3.2e-5
# relative for the amplitude and 0.03 dB for a harmonic at -40 dBc, so each tolerance is over 3 sigma.
F0_TOLERANCE = 1e-5
AMPLITUDE_TOLERANCE = 2e-4
LEVEL_TOLERANCE_DB = 0.1


def levels(count, f0=F0, peak=PEAK, harmonics=None, noise=0.0, phase=0.3):
    """Held levels of a sine with harmonics given as {order: dBc}."""
    angle = 2 * np.pi * f0 * CLOCK * np.arange(count) + phase
    volts = VCM + peak * np.cos(angle)
    for order, dbc in (harmonics or {}).items():
        volts += peak * 10 ** (dbc / 20) * np.cos(order * angle + 0.7 * order)
    if noise:
        volts += np.random.default_rng(1).normal(0.0, noise, count)
    return volts


def staircase(level):
    """A waveform that holds each level for one clock and steps within one grid point."""
    time = np.arange(level.size * FINE) * (CLOCK / FINE)
    return time, np.repeat(level, FINE)


def end_of_hold(level):
    time, volts = staircase(level)
    return held(time, volts, CLOCK, CLOCK - 2 * CLOCK / FINE)


# HELD VALUES

def test_reads_at_the_end_of_each_hold_give_the_levels():
    level = levels(40)
    assert np.array_equal(end_of_hold(level), level)


def test_a_read_just_after_the_edge_gives_the_next_level():
    level = levels(40)
    time, volts = staircase(level)
    after = held(time, volts, CLOCK, CLOCK + 0.2 * CLOCK / FINE)
    assert np.array_equal(after, level[1:])
    assert not np.allclose(after, level[:-1])


def test_a_read_inside_the_edge_interpolates():
    level = levels(40)
    time, volts = staircase(level)
    middle = held(time, volts, CLOCK, CLOCK - 0.5 * CLOCK / FINE)
    assert np.allclose(middle, (level[:-1] + level[1:]) / 2, rtol=0, atol=1e-12)


def test_reads_start_at_the_time_given():
    level = levels(40)
    time, volts = staircase(level)
    assert np.array_equal(held(time, volts, CLOCK, 10.9 * CLOCK), level[10:])


def test_reads_on_an_uneven_grid():
    # samples bunched at each edge and sparse inside the hold, as a transient run writes them
    level = levels(40)
    inside = np.array([0.0, 0.002, 0.01, 0.2, 0.55, 0.9, 0.998])
    time = (np.arange(40)[:, None] + inside).ravel() * CLOCK
    volts = np.repeat(level, inside.size)
    assert np.allclose(held(time, volts, CLOCK, 0.95 * CLOCK), level, rtol=0, atol=1e-15)


GOOD_TIME = np.arange(100) * 1e-6
GOOD_VOLTS = np.full(100, VCM)


@pytest.mark.parametrize("time, volts, clock, at, match", [
    (GOOD_TIME[::-1], GOOD_VOLTS, CLOCK, 5e-5, "time: is not strictly increasing"),
    (np.r_[GOOD_TIME[:50], GOOD_TIME[49:99]], GOOD_VOLTS, CLOCK, 5e-5, "time: is not strictly increasing"),
    (GOOD_TIME, GOOD_VOLTS[:99], CLOCK, 5e-5, "volts: has 99 samples against 100"),
    (GOOD_TIME, np.r_[GOOD_VOLTS[:99], np.nan], CLOCK, 5e-5, "volts: sample 99 is nan"),
    (GOOD_TIME, ["0.9"] * 100, CLOCK, 5e-5, "volts: holds <U3 values"),
    (np.array([]), np.array([]), CLOCK, 5e-5, "time: is empty"),
    (GOOD_TIME[:1], GOOD_VOLTS[:1], CLOCK, 0.0, "time: needs at least two"),
    (GOOD_TIME[::10], GOOD_VOLTS[::10], CLOCK, 5e-5, "time: has too few samples"),
    (GOOD_TIME, GOOD_VOLTS, 0.0, 5e-5, "clock: 0 must be above zero"),
    (GOOD_TIME, GOOD_VOLTS, "10u", 5e-5, "clock: '10u' is not a finite number"),
    (GOOD_TIME, GOOD_VOLTS, CLOCK, 1e-4, "at: .* lies outside the record"),
    (GOOD_TIME, GOOD_VOLTS, CLOCK, -1e-9, "at: .* lies outside the record"),
])
def test_garbled_waveforms_are_refused(time, volts, clock, at, match):
    with pytest.raises(BadArgument, match=match):
        held(time, volts, clock, at)


def test_a_step_of_half_a_clock_is_accepted():
    time = np.arange(21) * CLOCK / 2
    assert held(time, np.full(21, VCM), CLOCK, 0.0).size == 11


# FREQUENCY AND AMPLITUDE

def test_f0_and_amplitude_of_a_noisy_staircase():
    fit = sine_fit(end_of_hold(levels(EIGHT, harmonics={2: -50.0, 3: -40.0}, noise=NOISE)), CLOCK)
    assert not fit.dead
    assert fit.f0_hz == pytest.approx(F0, rel=F0_TOLERANCE)
    assert fit.amplitude_v == pytest.approx(PEAK, rel=AMPLITUDE_TOLERANCE)
    assert fit.offset_v == pytest.approx(VCM, abs=1e-4)
    assert fit.periods == pytest.approx(8.0, abs=0.01)


def test_residual_is_the_noise_left_after_the_fit():
    clean = sine_fit(levels(EIGHT, harmonics={2: -50.0, 3: -40.0}), CLOCK)
    noisy = sine_fit(levels(EIGHT, harmonics={2: -50.0, 3: -40.0}, noise=NOISE), CLOCK)
    noise = levels(EIGHT, noise=NOISE) - levels(EIGHT)

    # 21 coefficients and the frequency take their share of the noise power
    expected = np.sqrt(np.mean(noise ** 2) * (EIGHT - 22) / EIGHT)
    assert clean.residual_rms_v < 1e-12
    assert noisy.residual_rms_v == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("shift", [-2, 2])
def test_f0_off_by_twice_the_tolerance_reads_as_different(shift):
    f0 = F0 * (1 + shift * F0_TOLERANCE)
    fit = sine_fit(levels(EIGHT, f0=f0, harmonics={2: -50.0, 3: -40.0}, noise=NOISE), CLOCK)
    assert fit.f0_hz != pytest.approx(F0, rel=F0_TOLERANCE)
    assert fit.f0_hz == pytest.approx(f0, rel=F0_TOLERANCE)


@pytest.mark.parametrize("shift", [-2, 2])
def test_amplitude_off_by_twice_the_tolerance_reads_as_different(shift):
    peak = PEAK * (1 + shift * AMPLITUDE_TOLERANCE)
    fit = sine_fit(levels(EIGHT, peak=peak, harmonics={2: -50.0, 3: -40.0}, noise=NOISE), CLOCK)
    assert fit.amplitude_v != pytest.approx(PEAK, rel=AMPLITUDE_TOLERANCE)
    assert fit.amplitude_v == pytest.approx(peak, rel=AMPLITUDE_TOLERANCE)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.0])
def test_harmonics_do_not_pull_f0(phase):
    # a plain four-parameter fit reads these 4.5e-6, 4.0e-5 and 9.7e-6 high
    volts = levels(EIGHT, harmonics={2: -40.0, 3: -40.0, 5: -40.0}, phase=phase)
    assert sine_fit(volts, CLOCK).f0_hz == pytest.approx(F0, rel=1e-9)


@pytest.mark.parametrize("strong, weak", [(0.1, 0.25), (0.25, 0.1)])
def test_f0_follows_the_larger_of_two_tones(strong, weak):
    angle = np.arange(EIGHT * 3)
    volts = VCM + PEAK * np.cos(strong * angle) + 0.2 * PEAK * np.cos(weak * angle + 1.0)
    fit = sine_fit(volts, CLOCK, harmonics=2)
    assert fit.f0_hz == pytest.approx(strong / (2 * np.pi * CLOCK), rel=1e-3)


# HARMONICS

def test_a_third_harmonic_at_minus_40_dbc():
    fit = sine_fit(levels(EIGHT, harmonics={3: -40.0}, noise=NOISE), CLOCK)
    assert fit.harmonics_dbc[1] == pytest.approx(-40.0, abs=LEVEL_TOLERANCE_DB)
    assert max(fit.harmonics_dbc[0], *fit.harmonics_dbc[2:]) < -80


def test_a_third_harmonic_at_minus_39_8_dbc_is_told_apart():
    fit = sine_fit(levels(EIGHT, harmonics={3: -39.8}, noise=NOISE), CLOCK)
    assert fit.harmonics_dbc[1] != pytest.approx(-40.0, abs=LEVEL_TOLERANCE_DB)
    assert fit.harmonics_dbc[1] == pytest.approx(-39.8, abs=LEVEL_TOLERANCE_DB)


def test_thd_of_harmonics_2_and_5_is_their_rms_sum():
    fit = sine_fit(levels(EIGHT, harmonics={2: -46.0, 5: -50.0}, noise=NOISE), CLOCK)
    expected = 10 * np.log10(10 ** (-46.0 / 10) + 10 ** (-50.0 / 10))
    assert fit.thd_dbc == pytest.approx(expected, abs=LEVEL_TOLERANCE_DB)
    assert len(fit.harmonics_dbc) == 9


def test_hand_check_of_a_sine_over_whole_periods():
    # 64 samples a period (1562.5 Hz), 8 periods, phase 0, so the samples hit both peaks
    volts = VCM + PEAK * np.cos(2 * np.pi * np.arange(512) / 64)
    fit = sine_fit(volts, CLOCK)
    assert fit.f0_hz == pytest.approx(1562.5, rel=1e-12)
    assert fit.amplitude_v == pytest.approx(0.2, rel=1e-12)
    assert fit.vpp_v == pytest.approx(0.4, rel=1e-12)
    assert fit.offset_v == pytest.approx(0.9, rel=1e-12)
    assert fit.periods == pytest.approx(8.0, rel=1e-12)
    assert fit.samples == 512


def test_hand_check_of_thd_for_two_harmonics():
    # 4 mV of h2 and 2 mV of h3 on 200 mV: sqrt(16 + 4) = 4.472 mV, 4.472 / 200 = 0.02236,
    # 20 log10(0.02236) = -33.01 dBc, h2 alone reads 20 log10(0.02) = -33.98 dBc
    # and h3 alone 20 log10(0.01) = -40.00 dBc
    angle = 2 * np.pi * np.arange(512) / 64
    volts = VCM + 0.2 * np.cos(angle) + 0.004 * np.sin(2 * angle) + 0.002 * np.cos(3 * angle + 1.0)
    fit = sine_fit(volts, CLOCK)
    assert fit.thd_dbc == pytest.approx(-33.01, abs=0.005)
    assert fit.harmonics_dbc[0] == pytest.approx(-33.98, abs=0.005)
    assert fit.harmonics_dbc[1] == pytest.approx(-40.00, abs=0.005)


# LIMITS

@pytest.mark.parametrize("periods, accepted", [(2.9, False), (2.99, False), (3.0, True)])
def test_three_periods_are_needed(periods, accepted):
    volts = levels(int(periods * 64), f0=1 / (64 * CLOCK))
    if accepted:
        assert sine_fit(volts, CLOCK).periods == pytest.approx(3.0, rel=1e-9)
    else:
        with pytest.raises(BadArgument, match=r"values: spans 2\.\d+ periods; a fit needs at least 3"):
            sine_fit(volts, CLOCK)


@pytest.mark.parametrize("per_period, accepted", [(7, False), (8, True)])
def test_eight_samples_a_period_are_needed(per_period, accepted):
    volts = levels(10 * per_period, f0=1 / (per_period * CLOCK))
    if accepted:
        assert sine_fit(volts, CLOCK, harmonics=3).f0_hz == pytest.approx(12500, rel=1e-9)
    else:
        with pytest.raises(BadArgument, match="values: has 7.000 samples a period"):
            sine_fit(volts, CLOCK, harmonics=3)


def test_a_harmonic_at_the_nyquist_frequency_is_refused():
    # 20 samples a period put harmonic 10 on 50 kHz, the Nyquist frequency of a 10 us clock
    volts = levels(200, f0=5000.0)
    with pytest.raises(BadArgument, match="harmonics: harmonic 10 of 5000 Hz is at or above the Nyquist"):
        sine_fit(volts, CLOCK, harmonics=10)
    assert len(sine_fit(volts, CLOCK, harmonics=9).harmonics_dbc) == 8


@pytest.mark.parametrize("peak, dead", [(0.99e-3, True), (1.01e-3, False)])
def test_dead_floor(peak, dead):
    fit = sine_fit(levels(EIGHT, peak=peak), CLOCK)
    assert fit.dead is dead
    assert fit.vpp_v == pytest.approx(2 * peak, rel=1e-3)
    if dead:
        assert (fit.f0_hz, fit.thd_dbc, fit.periods) == (0.0, 0.0, 0.0)
        assert fit.harmonics_dbc == (0.0,) * 9
        assert fit.amplitude_v == pytest.approx(peak, rel=1e-3)
    else:
        assert fit.f0_hz == pytest.approx(F0, rel=1e-9)
        assert fit.amplitude_v == pytest.approx(peak, rel=1e-9)


def test_a_flat_record_is_dead_with_figures():
    fit = sine_fit(np.full(EIGHT, VCM), CLOCK)
    assert fit.dead
    assert (fit.f0_hz, fit.vpp_v, fit.thd_dbc) == (0.0, 0.0, 0.0)
    assert fit.offset_v == pytest.approx(VCM)
    assert f0_error_pct(fit.f0_hz, F0) == -100.0


def test_a_fit_that_does_not_converge_raises(monkeypatch):
    monkeypatch.setattr(measure, "ITERATIONS", 1)
    with pytest.raises(BadArgument, match="did not converge in 1 iterations"):
        sine_fit(levels(EIGHT, harmonics={3: -40.0}), CLOCK)


# PERIODS ASKED

def test_the_last_whole_periods_are_fitted():
    # 4 periods at half amplitude, then 8 steady ones
    startup = levels(EIGHT // 2, peak=PEAK / 2)
    volts = np.r_[startup, levels(EIGHT, phase=0.3 + 2 * np.pi * F0 * CLOCK * startup.size)]
    fit = sine_fit(volts, CLOCK, periods=8)
    assert fit.periods == pytest.approx(8.0, abs=0.01)
    assert fit.amplitude_v == pytest.approx(PEAK, rel=1e-9)
    assert sine_fit(volts, CLOCK).amplitude_v < 0.95 * PEAK


@pytest.mark.parametrize("periods, match", [
    (9, "periods: 9 asked, but the record spans only 8.0"),
    (2, "periods: 2 is under 3"),
    (8.0, "periods: 8.0 is not a whole number"),
])
def test_periods_that_cannot_be_fitted_are_refused(periods, match):
    with pytest.raises(BadArgument, match=match):
        sine_fit(levels(EIGHT), CLOCK, periods=periods)


# GARBLED INPUT

@pytest.mark.parametrize("values, clock, harmonics, match", [
    (np.r_[levels(EIGHT - 1), np.nan], CLOCK, 10, "values: sample 502 is nan"),
    (np.r_[levels(EIGHT - 1), np.inf], CLOCK, 10, "values: sample 502 is inf"),
    (["0.9"] * EIGHT, CLOCK, 10, "values: holds <U3 values, not numbers"),
    ([0.9, "a"] * 50, CLOCK, 10, r"values: holds <U\d+ values, not numbers"),
    ([], CLOCK, 10, "values: is empty"),
    (levels(EIGHT).reshape(1, -1), CLOCK, 10, "values: must be one-dimensional"),
    ([[0.9, 1.0], [0.9]], CLOCK, 10, "values: is not an array of numbers"),
    (None, CLOCK, 10, "values: holds object values"),
    (levels(23), CLOCK, 10, "values: has 23 samples; a fit needs at least 24"),
    (levels(EIGHT), 0.0, 10, "clock: 0 must be above zero"),
    (levels(EIGHT), np.nan, 10, "clock: nan is not a finite number"),
    (levels(EIGHT), CLOCK, 1, "harmonics: 1 is under 2"),
    (levels(EIGHT), CLOCK, 2.5, "harmonics: 2.5 is not a whole number"),
    (levels(EIGHT), CLOCK, True, "harmonics: True is not a whole number"),
])
def test_garbled_values_are_refused(values, clock, harmonics, match):
    with pytest.raises(BadArgument, match=match):
        sine_fit(values, clock, harmonics=harmonics)


# FREQUENCY ERROR

def test_f0_error_in_percent():
    assert f0_error_pct(F0 * 1.001, F0) == pytest.approx(0.1, rel=1e-9)
    assert f0_error_pct(F0 * 0.999, F0) == pytest.approx(-0.1, rel=1e-9)
    assert f0_error_pct(0.0, F0) == -100.0


@pytest.mark.parametrize("f0, target, match", [
    (-1.0, F0, "f0_hz: -1 is negative"),
    (np.nan, F0, "f0_hz: nan is not a finite number"),
    (F0, 0.0, "target_hz: 0 must be above zero"),
    (F0, "1591.55", "target_hz: '1591.55' is not a finite number"),
])
def test_f0_error_refuses_garbled_figures(f0, target, match):
    with pytest.raises(BadArgument, match=match):
        f0_error_pct(f0, target)


# SHORT WINDOW

LOW = 1000.0
HIGH = 2500.0
SHORT = 40                  # held values of a short fit, 0.64 of a period at 1.6 kHz
SHORT_TOLERANCE = 1e-9      # relative f0 of an exact sine, where rounding leaves about 1e-12
RESIDUAL_PATTERN = np.random.default_rng(1).normal(0.0, 1.0, SHORT)


def envelope(count, ratio, f0=F0, offset=VCM):
    """Held levels of a sine whose peak is multiplied by ratio each clock."""
    k = np.arange(count)
    return offset + PEAK * ratio ** k * np.cos(2 * np.pi * f0 * CLOCK * k + 0.3)


def worst_pull(count):
    """Largest relative f0 error over a grid of phases, with a third harmonic at -40 dBc."""
    angle = 2 * np.pi * F0 * CLOCK * np.arange(count)
    errors = []
    for phase in np.linspace(0, 2 * np.pi, 13):
        for third in np.linspace(0, 2 * np.pi, 13):
            volts = VCM + PEAK * np.cos(angle + phase) + 0.01 * PEAK * np.cos(3 * (angle + phase) + third)
            errors.append(abs(short_f0(volts, CLOCK, LOW, HIGH).f0_hz / F0 - 1))
    return max(errors)


def test_short_hand_check_of_one_period():
    # 64 samples a period: a1 = 2 cos(2 pi / 64) = 1.990369, a2 = -1, so r = 1,
    # cos(theta) = 0.995185, theta = 0.0981748 and f0 = 1 / (64 x 10 us) = 1562.5 Hz
    volts = VCM + PEAK * np.cos(2 * np.pi * np.arange(64) / 64)
    fit = short_f0(volts, CLOCK, LOW, HIGH)
    assert fit.f0_hz == pytest.approx(1562.5, rel=SHORT_TOLERANCE)
    assert fit.growth == pytest.approx(1.0, abs=1e-12)
    assert fit.residual_rms_v < 1e-12
    assert fit.samples == 64


@pytest.mark.parametrize("f0", [F0, 1001.0, 2499.0])
def test_short_f0_of_staircases(f0):
    # F0 = 0.1 / (2 pi 10 us) = 1591.549 Hz, and 1001 Hz and 2499 Hz stand 1 Hz inside the band
    fit = short_f0(end_of_hold(levels(SHORT, f0=f0)), CLOCK, LOW, HIGH)
    assert fit.f0_hz == pytest.approx(f0, rel=SHORT_TOLERANCE)
    assert fit.growth == pytest.approx(1.0, abs=1e-9)
    assert fit.samples == SHORT


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_short_f0_of_a_growing_and_a_decaying_sine(ratio):
    # the envelope r^k gives a2 = -r^2 exactly, so growth reads r
    fit = short_f0(end_of_hold(envelope(SHORT, ratio)), CLOCK, LOW, HIGH)
    assert fit.f0_hz == pytest.approx(F0, rel=SHORT_TOLERANCE)
    assert fit.growth == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("offset", [0.0, 0.3, 1.5, -0.4])
def test_short_f0_ignores_a_dc_offset(offset):
    fit = short_f0(envelope(SHORT, 1.0, offset=offset), CLOCK, LOW, HIGH)
    assert fit.f0_hz == pytest.approx(F0, rel=SHORT_TOLERANCE)


@pytest.mark.parametrize("f0, accepted", [(LOW * (1 + 1e-6), True), (LOW * (1 - 1e-6), False),
                                          (HIGH * (1 - 1e-6), True), (HIGH * (1 + 1e-6), False)])
def test_short_f0_just_inside_and_outside_the_band(f0, accepted):
    volts = levels(SHORT, f0=f0)
    if accepted:
        assert short_f0(volts, CLOCK, LOW, HIGH).f0_hz == pytest.approx(f0, rel=SHORT_TOLERANCE)
    else:
        with pytest.raises(BadArgument, match="values: f0 of .* Hz lies outside the band 1000 Hz to 2500 Hz"):
            short_f0(volts, CLOCK, LOW, HIGH)


@pytest.mark.parametrize("volts", [
    VCM + PEAK * np.sign(np.cos(2 * np.pi * np.arange(SHORT) / 63 + 0.3)),      # square wave, 31 %
    VCM + 0.05 * np.random.default_rng(1).normal(0.0, 1.0, SHORT),              # noise, 41 %
    VCM + 0.05 * np.random.default_rng(2).normal(0.0, 1.0, SHORT),
])
def test_a_square_wave_or_noise_is_no_sine(volts):
    with pytest.raises(BadArgument, match="values: leaves .* V rms, .* % of half the swing, over 1 %") as error:
        short_f0(volts, CLOCK, LOW, HIGH)
    assert not isinstance(error.value, DeadOscillator)
    assert not getattr(error.value, "dead", False)


@pytest.mark.parametrize("scale, accepted", [(0.929e-3, True), (0.947e-3, False)])
def test_the_residual_limit(scale, accepted):
    # Noise of 0.938 mV rms on the sine leaves a residual of 1.000 % of half the swing.
    volts = levels(SHORT) + scale * RESIDUAL_PATTERN
    if accepted:
        fit = short_f0(volts, CLOCK, 100.0, 10e3)
        assert 0.0098 < fit.residual_rms_v / (np.ptp(volts) / 2) < 0.01
    else:
        with pytest.raises(BadArgument, match=r"values: leaves .* 1\.01 % of half the swing, over 1 %"):
            short_f0(volts, CLOCK, 100.0, 10e3)


@pytest.mark.parametrize("second, match", [
    (-0.1 * 0.8 ** np.arange(SHORT), r"cos\(theta\) = 1\.00369, not between -1 and 1"),    # roots 0.95 and 0.8
    (0.05 * (-0.5) ** np.arange(SHORT), "a2 = 0.475, not below zero"),                       # roots 0.95 and -0.5
])
def test_a_record_with_no_oscillatory_solution_is_refused(second, match):
    # Two decays fit exactly with a1 = 0.95 + root and a2 = -0.95 x root. With 0.8,
    # cos(theta) = 1.75 / (2 sqrt(0.76)) = 1.00369; with -0.5, a2 = +0.475.
    volts = VCM + 0.2 * 0.95 ** np.arange(SHORT) + second
    with pytest.raises(BadArgument, match=f"values: has no oscillatory solution: {match}"):
        short_f0(volts, CLOCK, LOW, HIGH)


@pytest.mark.parametrize("count, accepted", [(19, False), (20, True)])
def test_twenty_samples_are_needed(count, accepted):
    volts = levels(count)
    if accepted:
        assert short_f0(volts, CLOCK, LOW, HIGH).f0_hz == pytest.approx(F0, rel=SHORT_TOLERANCE)
    else:
        with pytest.raises(BadArgument, match="values: has 19 samples; a short fit needs at least 20"):
            short_f0(volts, CLOCK, LOW, HIGH)


def test_a_flat_record_is_a_dead_oscillator():
    with pytest.raises(DeadOscillator, match="values: swings 0 mV, under 2 mV: the oscillator is dead") as error:
        short_f0(np.full(SHORT, VCM), CLOCK, LOW, HIGH)
    assert isinstance(error.value, BadArgument)
    assert error.value.dead is True


@pytest.mark.parametrize("peak, dead", [(0.999e-3, True), (1.001e-3, False)])
def test_the_dead_swing(peak, dead):
    # 64 samples a period from phase 0 reach both peaks, so the swing is twice the peak
    volts = VCM + peak * np.cos(2 * np.pi * np.arange(64) / 64)
    if dead:
        with pytest.raises(DeadOscillator, match="swings 1.998 mV, under 2 mV"):
            short_f0(volts, CLOCK, LOW, HIGH)
    else:
        assert short_f0(volts, CLOCK, LOW, HIGH).f0_hz == pytest.approx(1562.5, rel=SHORT_TOLERANCE)


@pytest.mark.parametrize("values, clock, low, high, match", [
    (np.r_[levels(SHORT - 1), np.nan], CLOCK, LOW, HIGH, "values: sample 39 is nan"),
    (np.r_[levels(SHORT - 1), -np.inf], CLOCK, LOW, HIGH, "values: sample 39 is -inf"),
    (["0.9"] * SHORT, CLOCK, LOW, HIGH, "values: holds <U3 values, not numbers"),
    ([True, False] * 20, CLOCK, LOW, HIGH, "values: holds bool values, not numbers"),
    (None, CLOCK, LOW, HIGH, "values: holds object values"),
    ([], CLOCK, LOW, HIGH, "values: is empty"),
    (levels(SHORT).reshape(2, -1), CLOCK, LOW, HIGH, "values: must be one-dimensional"),
    (levels(SHORT), 0.0, LOW, HIGH, "clock: 0 must be above zero"),
    (levels(SHORT), "10u", LOW, HIGH, "clock: '10u' is not a finite number"),
    (levels(SHORT), CLOCK, np.nan, HIGH, "low_hz: nan is not a finite number"),
    (levels(SHORT), CLOCK, -1.0, HIGH, "low_hz: -1 must be above zero"),
    (levels(SHORT), CLOCK, LOW, "2500", "high_hz: '2500' is not a finite number"),
    (levels(SHORT), CLOCK, HIGH, LOW, "high_hz: 1000 Hz must be above low_hz, 2500 Hz"),
    (levels(SHORT), CLOCK, LOW, LOW, "high_hz: 1000 Hz must be above low_hz, 1000 Hz"),
    (levels(SHORT), CLOCK, LOW, 50e3, "high_hz: 50000 Hz is at or above the Nyquist frequency 50000 Hz"),
])
def test_short_f0_refuses_garbled_input(values, clock, low, high, match):
    with pytest.raises(BadArgument, match=match):
        short_f0(values, clock, low, high)


def test_a_band_up_to_just_under_nyquist_is_accepted():
    assert short_f0(levels(SHORT), CLOCK, LOW, 49999.0).f0_hz == pytest.approx(F0, rel=SHORT_TOLERANCE)


def test_short_f0_against_the_sine_fit_on_a_long_record():
    # 8 periods with harmonics 2 and 3 at -80 dBc, where the prediction reads 2.9e-6 high.
    # At -60 dBc it reads up to 3e-5 off, and the sine fit stays within 1e-13.
    volts = end_of_hold(levels(EIGHT, harmonics={2: -80.0, 3: -80.0}))
    short = short_f0(volts, CLOCK, LOW, HIGH).f0_hz
    long = sine_fit(volts, CLOCK).f0_hz
    assert short == pytest.approx(F0, rel=1e-5)
    assert long == pytest.approx(F0, rel=1e-5)
    assert short == pytest.approx(long, rel=1e-5)


def test_harmonics_pull_the_prediction_but_not_the_sine_fit():
    # a third harmonic at -50 dBc over 8 periods
    volts = levels(EIGHT, harmonics={3: -50.0})
    assert short_f0(volts, CLOCK, LOW, HIGH).f0_hz != pytest.approx(F0, rel=1e-5)
    assert sine_fit(volts, CLOCK).f0_hz == pytest.approx(F0, rel=1e-9)


def test_harmonics_pull_a_short_window_hard():
    # a third harmonic at -40 dBc, each phase of it and of the sine on a grid of 13
    assert worst_pull(63) < 3e-3
    assert 0.05 < worst_pull(32) < 0.08
