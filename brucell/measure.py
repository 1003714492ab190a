from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

from .errors import BadArgument

# A fundamental under 1 mV peak, 46 dB under the 200 mV of a running VOUT, is taken as no
# oscillation, because a fit below it follows start-up residue and numerical noise, not a tone.
DEAD_FLOOR_V = 1e-3

LEAST_PERIODS = 3
LEAST_SAMPLES_PER_PERIOD = 8
ITERATIONS = 50
CONVERGED = 1e-10        # relative frequency step that ends the iteration
ZERO_PADDING = 16

# A fitted frequency lands a few parts in 1e12 off an exact limit, so the period, sample and
# Nyquist limits give way by one part in a million to let a record sitting on a limit pass.
SLACK = 1e-6

# A short record under 2 mV from max to min, twice DEAD_FLOOR_V, is a dead oscillator. A
# one-step residual over 1 % of half the swing is no sine: a third harmonic at -20 dBc leaves
# about 0.6 %, while a square wave or noise leaves over 30 %.
SHORT_LEAST_SAMPLES = 20
DEAD_SWING_V = 2 * DEAD_FLOOR_V
SHORT_RESIDUAL = 0.01    # one-step residual rms over half the swing


@dataclass(frozen=True)
class Sine:
    """Figures of a sine fitted to held values. A dead oscillator reads f0_hz = 0 and thd_dbc = 0."""
    f0_hz: float
    amplitude_v: float       # peak of the fundamental
    vpp_v: float             # max - min of the held values fitted
    offset_v: float
    thd_dbc: float           # harmonics 2 to h
    harmonics_dbc: tuple     # level of each harmonic 2 to h
    periods: float           # periods spanned by the samples fitted
    samples: int
    residual_rms_v: float    # after DC, fundamental and harmonics
    dead: bool


@dataclass(frozen=True)
class Prediction:
    """f0 of a short record of held values by second-order linear prediction."""
    f0_hz: float
    growth: float            # envelope ratio a clock, r
    residual_rms_v: float    # of the one-step prediction
    samples: int


class DeadOscillator(BadArgument):
    """A record with no swing. The oscillator is dead, so the caller reports failing figures."""
    dead = True


# INPUT CHECKS

def _waveform(argument, values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as problem:
        raise BadArgument(argument, f"is not an array of numbers ({problem})") from None
    if array.dtype.kind not in "iuf":
        raise BadArgument(argument, f"holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise BadArgument(argument, f"must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise BadArgument(argument, "is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise BadArgument(argument, f"sample {bad[0]} is {array[bad[0]]}; every sample must be finite")
    return array.astype(float)


def _number(argument, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
        raise BadArgument(argument, f"{value!r} is not a finite number")
    return float(value)


def _positive(argument, value):
    number = _number(argument, value)
    if number <= 0:
        raise BadArgument(argument, f"{number:g} must be above zero")
    return number


def _whole(argument, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise BadArgument(argument, f"{value!r} is not a whole number")
    if value < least:
        raise BadArgument(argument, f"{value} is under {least}")
    return int(value)


# HELD VALUES

def held(time, volts, clock, at):
    """VOUT read once a clock at t = at + k*clock (k = 0, 1, ...) up to the end of the record.

    Place `at` at the end of a holding phase, clear of the edge that follows, so that each
    read falls on a held level. Values between samples are interpolated linearly.
    """
    time = _waveform("time", time)
    volts = _waveform("volts", volts)
    clock = _positive("clock", clock)
    at = _number("at", at)
    if volts.size != time.size:
        raise BadArgument("volts", f"has {volts.size} samples against {time.size} time points")
    if time.size < 2:
        raise BadArgument("time", "needs at least two samples")

    steps = np.diff(time)
    if (steps <= 0).any():
        first = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise BadArgument("time", f"is not strictly increasing: sample {first} at {time[first]:.9g} s "
                                  f"follows {time[first - 1]:.9g} s")
    if not time[0] <= at <= time[-1]:
        raise BadArgument("at", f"{at:.9g} s lies outside the record ({time[0]:.9g} s to {time[-1]:.9g} s)")

    # reads
    count = int(np.floor((time[-1] - at) / clock + 1e-9)) + 1
    reads = np.minimum(at + np.arange(count) * clock, time[-1])

    # A record sampled near the clock rate interpolates across edges. Half a clock is the
    # longest step of a transient run that stops on both edges of each clock.
    after = np.clip(np.searchsorted(time, reads, side="right"), 1, time.size - 1)
    spans = time[after] - time[after - 1]
    if spans.max() > clock / 2 * (1 + 1e-9):
        worst = int(np.argmax(spans))
        raise BadArgument("time", f"has too few samples to hold a staircase: {spans[worst]:.3g} s between "
                                  f"samples around {reads[worst]:.9g} s, over half the clock")

    return np.interp(reads, time, volts)


# SINE FIT

def _spectral_peak(values):
    """Start frequency in rad a sample, from the Hann-windowed spectrum; None for a flat record."""
    size = values.size
    length = ZERO_PADDING * size
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * np.hanning(size), length))

    # skip the DC bin and its near neighbours
    low = ZERO_PADDING
    peak = low + int(np.argmax(spectrum[low:-1]))
    if not spectrum[peak] > 0:
        return None

    # parabola through the log magnitudes
    tiny = spectrum[peak] * 1e-300
    left, centre, right = np.log(np.maximum(spectrum[peak - 1:peak + 2], tiny))
    curvature = left - 2 * centre + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return 2 * np.pi * (peak + shift) / length


def _three_parameter(values, index, omega):
    model = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones_like(index)])
    return np.linalg.lstsq(model, values, rcond=None)[0]


def _four_parameter(values, omega):
    """Frequency in rad a sample and fundamental peak by the four-parameter sine fit."""
    index = np.arange(values.size) - (values.size - 1) / 2
    cosine, sine, _ = _three_parameter(values, index, omega)
    if np.hypot(cosine, sine) < DEAD_FLOOR_V:
        return omega, np.hypot(cosine, sine)

    for _ in range(ITERATIONS):
        phase = omega * index
        slope = index * (sine * np.cos(phase) - cosine * np.sin(phase))
        model = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(index), slope])
        cosine, sine, _, step = np.linalg.lstsq(model, values, rcond=None)[0]
        omega += step
        if not 0 < omega < np.pi:
            raise BadArgument("values", "the sine fit did not converge: the frequency left the band "
                                        "from zero to the Nyquist frequency")
        if abs(step) <= CONVERGED * omega:
            return omega, np.hypot(cosine, sine)

    raise BadArgument("values", f"the sine fit did not converge in {ITERATIONS} iterations "
                                f"(last step {abs(step) / omega:.2g} of the frequency)")


def _harmonic_design(index, omega, harmonics):
    phases = np.outer(index, np.arange(1, harmonics + 1)) * omega
    return np.column_stack([np.ones_like(index), np.cos(phases), np.sin(phases)])


def _harmonic_fit(values, omega, harmonics):
    """Frequency, coefficients (DC, cosines, sines) and design matrix of the fit with harmonics 1 to h.

    Harmonics pull the four-parameter frequency (up to 3.5e-5 relative from one harmonic at
    -40 dBc over 8 periods), so the frequency is iterated again with the harmonics in the model.
    """
    index = np.arange(values.size) - (values.size - 1) / 2
    orders = np.arange(1, harmonics + 1)
    model = _harmonic_design(index, omega, harmonics)
    solution = np.linalg.lstsq(model, values, rcond=None)[0]

    for _ in range(ITERATIONS):
        cosines, sines = solution[1:harmonics + 1], solution[harmonics + 1:]
        phases = np.outer(index, orders) * omega
        slope = (np.cos(phases) * (orders * sines) - np.sin(phases) * (orders * cosines)).sum(axis=1)
        step = np.linalg.lstsq(np.column_stack([model, index * slope]), values, rcond=None)[0][-1]
        omega += step
        if not 0 < omega * harmonics < np.pi:
            raise BadArgument("values", "the harmonic fit did not converge: a harmonic left the band "
                                        "from zero to the Nyquist frequency")
        model = _harmonic_design(index, omega, harmonics)
        solution = np.linalg.lstsq(model, values, rcond=None)[0]
        if abs(step) <= CONVERGED * omega:
            return omega, solution, model

    raise BadArgument("values", f"the harmonic fit did not converge in {ITERATIONS} iterations "
                                f"(last step {abs(step) / omega:.2g} of the frequency)")


def _dead(values, harmonics, amplitude):
    return Sine(f0_hz=0.0, amplitude_v=float(amplitude), vpp_v=float(np.ptp(values)),
                offset_v=float(values.mean()), thd_dbc=0.0, harmonics_dbc=(0.0,) * (harmonics - 1),
                periods=0.0, samples=values.size, residual_rms_v=float(values.std()), dead=True)


def sine_fit(values, clock, harmonics=10, periods=None):
    """Figures of held values taken one a clock, by a four-parameter sine fit and a harmonic fit.

    With `periods`, only the last `periods` whole periods are fitted. A fundamental under
    DEAD_FLOOR_V gives a dead result (f0_hz = 0, thd_dbc = 0) instead of an error.
    """
    values = _waveform("values", values)
    clock = _positive("clock", clock)
    harmonics = _whole("harmonics", harmonics, 2)
    if periods is not None:
        periods = _whole("periods", periods, LEAST_PERIODS)
    least = LEAST_PERIODS * LEAST_SAMPLES_PER_PERIOD
    if values.size < least:
        raise BadArgument("values", f"has {values.size} samples; a fit needs at least {least}")

    # fundamental
    start = _spectral_peak(values)
    if start is None:
        return _dead(values, harmonics, 0.0)
    omega, amplitude = _four_parameter(values, start)
    if amplitude < DEAD_FLOOR_V:
        return _dead(values, harmonics, amplitude)

    # limits
    per_period = 2 * np.pi / omega
    present = values.size / per_period
    if per_period < LEAST_SAMPLES_PER_PERIOD * (1 - SLACK):
        raise BadArgument("values", f"has {per_period:.3f} samples a period; a fit needs at least "
                                    f"{LEAST_SAMPLES_PER_PERIOD}")
    if present < LEAST_PERIODS * (1 - SLACK):
        raise BadArgument("values", f"spans {present:.3f} periods; a fit needs at least {LEAST_PERIODS}")
    if harmonics * omega >= np.pi * (1 - SLACK):
        raise BadArgument("harmonics", f"harmonic {harmonics} of {omega / (2 * np.pi * clock):.6g} Hz "
                                       f"is at or above the Nyquist frequency {0.5 / clock:.6g} Hz")

    # last whole periods
    if periods is not None:
        if present < periods * (1 - SLACK):
            raise BadArgument("periods", f"{periods} asked, but the record spans only {present:.3f}")
        values = values[-min(values.size, int(round(periods * per_period))):]
        omega, amplitude = _four_parameter(values, omega)
        if amplitude < DEAD_FLOOR_V:
            return _dead(values, harmonics, amplitude)

    # harmonics
    omega, solution, model = _harmonic_fit(values, omega, harmonics)
    peaks = np.hypot(solution[1:harmonics + 1], solution[harmonics + 1:])
    if peaks[0] < DEAD_FLOOR_V:
        return _dead(values, harmonics, peaks[0])
    relative = peaks[1:] / peaks[0]
    residual = values - model @ solution

    return Sine(f0_hz=float(omega / (2 * np.pi * clock)), amplitude_v=float(peaks[0]),
                vpp_v=float(np.ptp(values)), offset_v=float(solution[0]),
                thd_dbc=float(10 * np.log10(np.sum(relative ** 2))),
                harmonics_dbc=tuple(float(level) for level in 20 * np.log10(relative)),
                periods=float(values.size * omega / (2 * np.pi)), samples=values.size,
                residual_rms_v=float(np.sqrt(np.mean(residual ** 2))), dead=False)


# SHORT WINDOW

def short_f0(values, clock, low_hz, high_hz):
    """f0 of a few tens of held values, one a clock, by second-order linear prediction with a DC term.

    v[k+1] = a1 v[k] + a2 v[k-1] + c is fitted by least squares over the record, and then
    r = sqrt(-a2), cos(theta) = a1 / (2 r) and f0 = theta / (2 pi clock). A record with no swing
    raises DeadOscillator. Everything else that is no sine of f0 between low_hz and high_hz
    raises BadArgument. Note that harmonics pull f0 hard over less than a period: at 1.6 kHz a
    third harmonic at -40 dBc moves it by up to 7 % over 32 samples and 0.3 % over one period.
    """
    values = _waveform("values", values)
    clock = _positive("clock", clock)
    low_hz = _positive("low_hz", low_hz)
    high_hz = _positive("high_hz", high_hz)
    if high_hz <= low_hz:
        raise BadArgument("high_hz", f"{high_hz:.6g} Hz must be above low_hz, {low_hz:.6g} Hz")
    if high_hz >= 0.5 / clock:
        raise BadArgument("high_hz", f"{high_hz:.6g} Hz is at or above the Nyquist frequency {0.5 / clock:.6g} Hz")
    if values.size < SHORT_LEAST_SAMPLES:
        raise BadArgument("values", f"has {values.size} samples; a short fit needs at least {SHORT_LEAST_SAMPLES}")
    swing = float(np.ptp(values))
    if swing < DEAD_SWING_V:
        raise DeadOscillator("values", f"swings {1e3 * swing:.4g} mV, under {1e3 * DEAD_SWING_V:g} mV: "
                                       f"the oscillator is dead")

    # fit on the record centred and scaled to its swing
    scaled = (values - values.mean()) / swing
    model = np.column_stack([scaled[1:-1], scaled[:-2], np.ones(values.size - 2)])
    solution = np.linalg.lstsq(model, scaled[2:], rcond=None)[0]
    a1, a2 = solution[:2]
    residual = swing * float(np.sqrt(np.mean((scaled[2:] - model @ solution) ** 2)))

    # limits
    share = residual / (swing / 2)
    if share > SHORT_RESIDUAL:
        raise BadArgument("values", f"leaves {residual:.3g} V rms, {100 * share:.3g} % of half the swing, "
                                    f"over {100 * SHORT_RESIDUAL:g} %: the record is no sine")
    if a2 >= 0:
        raise BadArgument("values", f"has no oscillatory solution: a2 = {a2:.6g}, not below zero")
    discriminant = -4 * a2 - a1 * a1         # (2 r sin(theta))^2
    if discriminant <= 0:
        raise BadArgument("values", f"has no oscillatory solution: cos(theta) = {a1 / (2 * np.sqrt(-a2)):.6g}, "
                                    f"not between -1 and 1")
    f0 = float(np.arctan2(np.sqrt(discriminant), a1) / (2 * np.pi * clock))
    if not low_hz <= f0 <= high_hz:
        raise BadArgument("values", f"f0 of {f0:.6g} Hz lies outside the band {low_hz:.6g} Hz to {high_hz:.6g} Hz")

    return Prediction(f0_hz=f0, growth=float(np.sqrt(-a2)), residual_rms_v=residual, samples=values.size)


def f0_error_pct(f0_hz, target_hz):
    """Frequency error in percent of the target. A dead oscillator (f0_hz = 0) gives -100."""
    f0 = _number("f0_hz", f0_hz)
    if f0 < 0:
        raise BadArgument("f0_hz", f"{f0:g} is negative")
    target = _positive("target_hz", target_hz)
    return 100 * (f0 - target) / target
