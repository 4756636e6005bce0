"""Test waveforms sampled against the converter clock."""
import functools

import numba
import numpy as np

CLOCK = 256e3
SAMPLE_RATE = 2 * CLOCK
PHASES = 4
FREQUENCY = 1e3
CLIP_LEVEL = 0.5
TRUNCATED_CREST = 2.41
EDGE_CORNER = 30e3
FINE_POINTS = 1 << 18

# crest-factor-3 pulse trains, zero mean: high for one duty, low for the next, zero after;
# the free duty of each is solved so that the crest factor is 3 with sharp edges and through the pole
PULSES = {
    "pulse": lambda duty: (duty, 1 - duty, 1.0),
    "pulse_neg": lambda duty: (duty, 1 - duty, -1.0),
    "pulse_8": lambda duty: (duty, 2.5 * duty, 1.0),
    "doublet": lambda duty: (duty / 2, duty / 2, 1.0),
}
CREST = 3.0
SHARP = ("square", "truncated") + tuple(PULSES)
SHAPES = ("sine", "triangle", "clipped") + tuple(
    name for sharp in SHARP for name in (sharp, sharp + "_30k"))


def sine(fraction):
    return np.sin(2 * np.pi * fraction)


def triangle(fraction):
    return 1 - 4 * np.abs(np.mod(fraction + 0.25, 1.0) - 0.5)


def square(fraction):
    return np.where(np.mod(fraction, 1.0) < 0.5, 1.0, -1.0)


def clipped(fraction):
    return np.clip(sine(fraction), -CLIP_LEVEL, CLIP_LEVEL)


@functools.lru_cache(maxsize=None)
def firing_angle(crest=TRUNCATED_CREST):
    """Angle in each half period before which the truncated sine is zero, for the given crest factor."""
    low, high = np.pi / 2, np.pi
    for _ in range(60):
        angle = (low + high) / 2
        mean_square = ((np.pi - angle) / 2 + np.sin(2 * angle) / 4) / np.pi
        if np.sin(angle) / np.sqrt(mean_square) < crest:
            low = angle
        else:
            high = angle
    return (low + high) / 2


def truncated(fraction):
    # sine switched on at the firing angle of each half period, as by a phase-controlled switch
    angle = np.mod(fraction, 0.5) * 2 * np.pi
    return np.where(angle >= firing_angle(), sine(fraction), 0.0)


def pulse_train(high, low, polarity):
    def shape(fraction):
        place = np.mod(fraction, 1.0)
        values = np.where(place < high, 1.0, np.where(place < high + low, -high / low, 0.0))
        return polarity * values
    return shape


FUNCTIONS = {"sine": sine, "triangle": triangle, "square": square, "clipped": clipped, "truncated": truncated}


def through_pole(values, frequency, corner=EDGE_CORNER):
    """Periodic steady state of one period of values through a one-pole low-pass."""
    harmonics = np.fft.rfftfreq(values.size, 1.0 / values.size) * frequency
    return np.fft.irfft(np.fft.rfft(values) / (1 + 1j * harmonics / corner), values.size)


def fine_period(base, filtered, frequency, duty=None):
    fraction = (np.arange(FINE_POINTS) + 0.5) / FINE_POINTS
    values = pulse_train(*PULSES[base](duty))(fraction) if base in PULSES else FUNCTIONS[base](fraction)
    if filtered:
        values = through_pole(values, frequency)
    values = values - values.mean()
    return values / np.sqrt(np.mean(values ** 2))


def solve_duty(base, filtered, frequency):
    """Duty of the pulse train whose fine-grid crest factor is 3; it falls as the duty grows."""
    low, high = 0.02, 0.3
    for _ in range(40):
        duty = (low + high) / 2
        if np.max(np.abs(fine_period(base, filtered, frequency, duty))) > CREST:
            low = duty
        else:
            high = duty
    return (low + high) / 2


def table_key(name, frequency=FREQUENCY):
    """The shape and, for a shape through the pole, its frequency: what one period's table depends on."""
    if name not in SHAPES:
        raise ValueError(f"unknown waveform {name!r}")
    return name, frequency if name.endswith("_30k") else None


def table(name, frequency=FREQUENCY):
    """One period of the shape on a fine grid, scaled to unit rms."""
    return period_table(*table_key(name, frequency))


@functools.lru_cache(maxsize=None)
def period_table(name, frequency):
    filtered = frequency is not None
    base = name[:-4] if filtered else name
    duty = solve_duty(base, filtered, frequency) if base in PULSES else None
    return fine_period(base, filtered, frequency, duty)


@numba.njit(inline="always")
def sample(values, fraction):
    """Linear interpolation of one period of values, point i at the fraction (i + 0.5) / size."""
    place = (fraction - np.floor(fraction)) * values.size - 0.5
    index = int(np.floor(place))
    return values[index % values.size] + (values[(index + 1) % values.size] - values[index % values.size]) * (
        place - index)


@numba.njit
def sample_rows(tables, shape, level, cycles_per_step, offset, start, count, out):
    for r in range(out.shape[0]):
        for j in range(count):
            out[r, j] = level[r] * sample(tables[shape[r]], (start + j + offset[r]) * cycles_per_step[r])


def waveform(name, rms, count, phase=0, frequency=FREQUENCY, rate=SAMPLE_RATE, phases=PHASES, start=0):
    """count samples of the shape at rms, the phase stepping by a fraction of one sample over phases."""
    values = np.empty((1, count))
    sample_rows(table(name, frequency)[None, :], np.zeros(1, dtype=np.int64), np.array([rms], dtype=float),
                np.array([frequency / rate]), np.array([phase / phases]), start, count, values)
    return values[0]


def crest_factor(samples):
    return float(np.max(np.abs(samples)) / np.sqrt(np.mean(np.square(samples))))
