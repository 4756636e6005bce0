"""Test waveforms sampled against the converter clock."""
import functools

import numpy as np

CLOCK = 256e3
SAMPLE_RATE = 2 * CLOCK
PHASES = 16
FREQUENCY = 1e3
PULSE_DUTY = 0.1
CLIP_LEVEL = 0.5
EDGE_CORNER = 30e3
SHAPES = ("sine", "triangle", "square", "clipped", "pulse", "pulse_30k")
FINE_POINTS = 1 << 20


def sine(fraction, frequency=FREQUENCY):
    return np.sin(2 * np.pi * fraction)


def triangle(fraction, frequency=FREQUENCY):
    return 1 - 4 * np.abs(np.mod(fraction + 0.25, 1.0) - 0.5)


def square(fraction, frequency=FREQUENCY):
    return np.where(np.mod(fraction, 1.0) < 0.5, 1.0, -1.0)


def clipped(fraction, frequency=FREQUENCY):
    return np.clip(np.sin(2 * np.pi * fraction), -CLIP_LEVEL, CLIP_LEVEL)


def pulse(fraction, frequency=FREQUENCY):
    # zero mean, crest factor 3 at 10 % duty
    return np.where(np.mod(fraction, 1.0) < PULSE_DUTY, 1 - PULSE_DUTY, -PULSE_DUTY)


def pulse_30k(fraction, frequency=FREQUENCY):
    # periodic steady state of the pulse through a one-pole
    tau = 1 / (2 * np.pi * EDGE_CORNER)
    period = 1 / frequency
    high, low = 1 - PULSE_DUTY, -PULSE_DUTY
    decay_high = np.exp(-PULSE_DUTY * period / tau)
    decay_low = np.exp(-(1 - PULSE_DUTY) * period / tau)
    start = (low + (high - low) * decay_low - high * decay_high * decay_low) / (1 - decay_high * decay_low)
    end_high = high + (start - high) * decay_high

    time = np.mod(fraction, 1.0) * period
    in_high = time < PULSE_DUTY * period
    rising = high + (start - high) * np.exp(-time / tau)
    falling = low + (end_high - low) * np.exp(-(time - PULSE_DUTY * period) / tau)
    return np.where(in_high, rising, falling)


SHAPE_FUNCTIONS = {
    "sine": sine,
    "triangle": triangle,
    "square": square,
    "clipped": clipped,
    "pulse": pulse,
    "pulse_30k": pulse_30k,
}


def fine_grid():
    return (np.arange(FINE_POINTS) + 0.5) / FINE_POINTS


EXACT_RMS = {
    "sine": np.sqrt(0.5),
    "triangle": np.sqrt(1 / 3),
    "square": 1.0,
    "pulse": np.sqrt(PULSE_DUTY * (1 - PULSE_DUTY)),
}


@functools.lru_cache(maxsize=None)
def shape_rms(name, frequency=FREQUENCY):
    if name in EXACT_RMS:
        return float(EXACT_RMS[name])
    return float(np.sqrt(np.mean(SHAPE_FUNCTIONS[name](fine_grid(), frequency) ** 2)))


def sample_times(count, phase=0, phases=PHASES, rate=SAMPLE_RATE, start=0):
    # phase in steps of one clock period over phases
    return (start + np.arange(count) + phase / phases * rate / CLOCK) / rate


def waveform(name, rms, count, phase=0, frequency=FREQUENCY, noise_rms=0.0, seed=0, rate=SAMPLE_RATE,
             phases=PHASES, start=0):
    if name not in SHAPE_FUNCTIONS:
        raise ValueError(f"unknown waveform {name!r}")
    fraction = sample_times(count, phase, phases, rate, start) * frequency
    values = SHAPE_FUNCTIONS[name](fraction, frequency) * (rms / shape_rms(name, frequency))

    if noise_rms > 0:
        values = values + np.random.default_rng(seed).normal(0.0, noise_rms, count)
    return values


def batch(cases, count, phases, rate=SAMPLE_RATE, start=0):
    """Rows of samples for cases of (name, rms, frequency, phase), grouped by shape."""
    values = np.empty((len(cases), count))
    steps = start + np.arange(count)
    for name in {case[0] for case in cases}:
        if name not in SHAPE_FUNCTIONS:
            raise ValueError(f"unknown waveform {name!r}")
        rows = [i for i, case in enumerate(cases) if case[0] == name]
        rms = np.array([cases[i][1] for i in rows])[:, None]
        frequency = np.array([cases[i][2] for i in rows])[:, None]
        offset = np.array([cases[i][3] for i in rows])[:, None] / phases * rate / CLOCK
        scale = rms / np.array([[shape_rms(name, float(f))] for f in frequency[:, 0]])
        values[rows] = SHAPE_FUNCTIONS[name]((steps + offset) / rate * frequency, frequency) * scale
    return values


def crest_factor(name, frequency=FREQUENCY):
    peak = np.max(np.abs(SHAPE_FUNCTIONS[name](fine_grid(), frequency)))
    return float(peak / shape_rms(name, frequency))
