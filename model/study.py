"""Crest and settling runs of the bit-true loop."""
import numpy as np

import loop
import waveforms

FULL_SCALE = 0.2
CHUNK = 512
WARM_STEPS = 16 * CHUNK
WINDOW_STEPS = 1024 * CHUNK
BATCH_ROWS = 6000


def simulate(cases, warm=WARM_STEPS, window=WINDOW_STEPS):
    """Steady-state readings of cases (params, shape, rms, frequency, phase, phases), batched over rows."""
    results = {name: np.empty(len(cases)) for name in
               ("reading", "sampled", "first", "second", "peak_v1", "peak_v2", "rectifier")}
    for begin in range(0, len(cases), BATCH_ROWS):
        part = cases[begin:begin + BATCH_ROWS]
        for name, values in simulate_batch(part, warm, window).items():
            results[name][begin:begin + len(part)] = values
    return results


def simulate_batch(cases, warm, window):
    rows = len(cases)
    bank = loop.prepare([case[0] for case in cases])
    levels = np.array([case[2] for case in cases])
    state = loop.initial_state(bank, levels)
    signals = {}
    for phases in {case[5] for case in cases}:
        members = [i for i, case in enumerate(cases) if case[5] == phases]
        signals[phases] = (members, [case[1:5] for i, case in enumerate(cases) if case[5] == phases])

    # sums of y, Q_dac, Q_ref, x^2 for each half of the window
    sums = np.zeros((2, 4, rows))
    peak_v1, peak_v2, rectifier = np.zeros(rows), np.zeros(rows), np.zeros(rows)
    for start in range(0, warm + window, CHUNK):
        x = np.empty((rows, CHUNK))
        for phases, (members, shapes) in signals.items():
            x[members] = waveforms.batch(shapes, CHUNK, phases, start=start)
        record = loop.run(bank, x, state=state)
        state = record.state
        if start < warm:
            continue
        half = 0 if start - warm < window // 2 else 1
        sums[half] += [record.y[:, :-1].sum(axis=1), record.q_dac.sum(axis=1), record.q_ref.sum(axis=1),
                       (x ** 2).sum(axis=1)]
        np.maximum(peak_v1, np.abs(record.v1).max(axis=1), out=peak_v1)
        np.maximum(peak_v2, np.abs(record.v2).max(axis=1), out=peak_v2)
        rectifier += record.rectifier.sum(axis=1)

    def reading(part, steps):
        y_sum, q_dac, q_ref, _ = part
        return y_sum / steps * np.sqrt(q_dac / q_ref)

    total = sums.sum(axis=0)
    return {
        "reading": reading(total, window),
        "sampled": np.sqrt(total[3] / window),
        "first": reading(sums[0], window / 2) - np.sqrt(sums[0][3] / (window / 2)),
        "second": reading(sums[1], window / 2) - np.sqrt(sums[1][3] / (window / 2)),
        "peak_v1": peak_v1,
        "peak_v2": peak_v2,
        "rectifier": rectifier / window,
    }


def deviations(keys, results):
    """Reading error against own samples, less the phase-averaged sine error of the same group, % FS.

    keys holds (group, shape) per row; a group is every setting but the shape and the phase.
    """
    error = results["reading"] - results["sampled"]
    sine = {}
    for (group, shape), value in zip(keys, error):
        if shape == "sine":
            sine.setdefault(group, []).append(value)
    missing = {group for group, _ in keys} - set(sine)
    if missing:
        raise ValueError(f"no sine rows for {sorted(missing, key=str)[0]}")
    reference = np.array([np.mean(sine[group]) for group, _ in keys])
    return (error - reference) / FULL_SCALE * 100


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])


def cycle_means(record, rate):
    """y averaged over each millisecond, with the times of the averages' centres."""
    span = int(rate / 1e3)
    steps = (record.y.shape[1] - 1) // span * span
    means = record.y[:, :steps].reshape(record.y.shape[0], -1, span).mean(axis=2)
    return (np.arange(means.shape[1]) + 0.5) * 1e-3, means


def step_corner(params, level, step, duration, phases=4):
    """Small-signal corner in Hz from the 63 % point of y after a step in rms from level to level*(1 + step)."""
    steps = int(duration * params.rate)
    x = np.array([waveforms.waveform("sine", level * (1 + step), steps, phase, phases=phases, rate=params.rate)
                  for phase in range(phases)])
    record = loop.run(params, x, y0=level)
    times, means = cycle_means(record, params.rate)
    final = np.sqrt(np.mean(x ** 2, axis=1))[:, None]
    remaining = (final - means) / (final - level)
    crossings = []
    for row in remaining:
        n = np.argmax(row < np.exp(-1))
        crossings.append(times[n - 1] + (row[n - 1] - np.exp(-1)) / (row[n - 1] - row[n]) * (times[n] - times[n - 1]))
    return 1 / (2 * np.pi * np.mean(crossings))


def settling_time(params, start, stop, duration, tolerance, phases=4):
    """Time after which every phase's millisecond mean of y stays within tolerance of the final rms."""
    steps = int(duration * params.rate)
    x = np.array([waveforms.waveform("sine", stop, steps, phase, phases=phases, rate=params.rate)
                  for phase in range(phases)])
    record = loop.run(params, x, y0=start)
    times, means = cycle_means(record, params.rate)
    outside = np.abs(means - stop).max(axis=0) > tolerance
    if outside[-1]:
        return float("inf")
    return float(times[np.nonzero(outside)[0][-1] + 1]) if outside.any() else 0.0
