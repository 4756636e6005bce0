"""Crest and settling runs of the bit-true loop."""
import multiprocessing
import os

import numba
import numpy as np

import loop
import waveforms

FULL_SCALE = 0.2
WARM_STEPS = 16384
WINDOW_STEPS = 2048000
SLICE_ROWS = 16
# sums of y, Q_dac, Q_ref and x^2 for each half of a window
Y_SUM, DAC_SUM, REF_SUM, SQUARE_SUM = range(4)


@numba.njit
def crest_rows(tables, shape, level, cycles_per_step, offset, warm, window, values, per_copy, per_row, signs,
               sign_length, seq_id, seq_start, sums, peaks, rectifier):
    copies = per_copy.shape[1]
    half = window // 2
    for r in range(values.shape[0]):
        state = values[r]
        for n in range(warm + window):
            x = level[r] * waveforms.sample(tables[shape[r]], (n + offset[r]) * cycles_per_step[r])
            c = n % copies
            sign = loop.dither_sign(signs, sign_length, seq_id[r], seq_start[r], n)
            y = state[loop.Y]
            q_dac, q_ref, d, holding = loop.advance(state, per_copy[r], per_row[r], x, sign, c, c == copies - 1)
            if n < warm:
                continue
            part = 0 if n - warm < half else 1
            sums[r, part, Y_SUM] += y
            sums[r, part, DAC_SUM] += q_dac
            sums[r, part, REF_SUM] += q_ref
            sums[r, part, SQUARE_SUM] += x * x
            peaks[r, 0] = max(peaks[r, 0], abs(state[loop.V1]))
            peaks[r, 1] = max(peaks[r, 1], abs(state[loop.V2]))
            peaks[r, 2] = max(peaks[r, 2], abs(x))
            if holding:
                rectifier[r] += 1


def settled_y(params, level):
    """y at which the charges balance for a level, with the DAC against the reference and dither load."""
    copy = params.copies[0]
    return level * np.sqrt(copy.dac / (params.k * loop.reference_load(params)))


JOB = {}


def run_slice(bounds):
    begin, end = bounds
    job = JOB
    rows = end - begin
    sums, peaks, rectifier = np.zeros((rows, 2, 4)), np.zeros((rows, 3)), np.zeros(rows)
    bank = job["bank"]
    crest_rows(job["tables"], job["shape"][begin:end], job["level"][begin:end], job["cycles"][begin:end],
               job["offset"][begin:end], job["warm"], job["window"], job["values"][begin:end].copy(),
               bank["per_copy"][begin:end], bank["per_row"][begin:end], bank["signs"], bank["sign_length"],
               bank["seq_id"][begin:end], bank["seq_start"][begin:end], sums, peaks, rectifier)
    return begin, sums, peaks, rectifier


def workers():
    return int(os.environ.get("LOOP_WORKERS", os.cpu_count() or 1))


def simulate(cases, warm=WARM_STEPS, window=WINDOW_STEPS):
    """Steady-state readings of cases (params, shape, rms, frequency, phase, phases), spread over the cores."""
    rows = len(cases)
    params = [case[0] for case in cases]
    bank = loop.prepare(params)
    tables, table_index = [], {}
    shape = np.empty(rows, dtype=np.int64)
    for i, (_, name, _, frequency, _, _) in enumerate(cases):
        key = waveforms.table_key(name, frequency)
        if key not in table_index:
            table_index[key] = len(tables)
            tables.append(waveforms.period_table(*key))
        shape[i] = table_index[key]
    level = np.array([case[2] for case in cases], dtype=float)
    JOB.clear()
    JOB.update(
        bank=bank, tables=np.array(tables), shape=shape, level=level, warm=warm, window=window,
        cycles=np.array([case[3] / p.rate for p, case in zip(params, cases)]),
        offset=np.array([case[4] / case[5] for case in cases], dtype=float),
        values=loop.initial_state(bank, [settled_y(p, case[2]) for p, case in zip(params, cases)])["values"])

    sums, peaks, rectifier = np.zeros((rows, 2, 4)), np.zeros((rows, 3)), np.zeros(rows)
    slices = [(begin, min(begin + SLICE_ROWS, rows)) for begin in range(0, rows, SLICE_ROWS)]
    run_slice((0, 0))   # compiles crest_rows once, before the workers fork
    with multiprocessing.get_context("fork").Pool(min(workers(), len(slices))) as pool:
        for begin, part_sums, part_peaks, part_rectifier in pool.imap_unordered(run_slice, slices):
            end = begin + len(part_rectifier)
            sums[begin:end], peaks[begin:end], rectifier[begin:end] = part_sums, part_peaks, part_rectifier
    JOB.clear()

    def reading(part, steps):
        return part[..., Y_SUM] / steps * np.sqrt(part[..., DAC_SUM] / part[..., REF_SUM])

    def sampled(part, steps):
        return np.sqrt(part[..., SQUARE_SUM] / steps)

    halves, total = sums, sums.sum(axis=1)
    return {
        "reading": reading(total, window),
        "sampled": sampled(total, window),
        "first": reading(halves[:, 0], window / 2) - sampled(halves[:, 0], window / 2),
        "second": reading(halves[:, 1], window / 2) - sampled(halves[:, 1], window / 2),
        "peak_v1": peaks[:, 0],
        "peak_v2": peaks[:, 1],
        "crest": peaks[:, 2] / sampled(total, window),
        "rectifier": rectifier / window,
    }


def deviations(keys, results):
    """Reading error against own samples, less the mean sine error of the same group, % FS.

    keys holds (group, shape) per row; a group is every setting but the shape, the phase and the dither start.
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
    return float(values.flat[np.argmax(np.abs(values))])


def cycle_means(record, rate):
    """y averaged over each millisecond, with the times of the averages' centres."""
    span = int(rate / 1e3)
    steps = (record.y.shape[1] - 1) // span * span
    means = record.y[:, :steps].reshape(record.y.shape[0], -1, span).mean(axis=2)
    return (np.arange(means.shape[1]) + 0.5) * 1e-3, means


def sine_rows(level, steps, phases, rate):
    return np.array([waveforms.waveform("sine", level, steps, phase, phases=phases, rate=rate)
                     for phase in range(phases)])


def step_corner(params, level, step, duration, phases=4):
    """Small-signal corner in Hz from the 63 % point of y after a step in rms from level to level*(1 + step)."""
    x = sine_rows(level * (1 + step), int(duration * params.rate), phases, params.rate)
    start = settled_y(params, level)
    record = loop.run(params, x, y0=start)
    times, means = cycle_means(record, params.rate)
    final = settled_y(params, level * (1 + step))
    remaining = (final - means) / (final - start)
    crossings = []
    for row in remaining:
        n = np.argmax(row < np.exp(-1))
        crossings.append(times[n - 1] + (row[n - 1] - np.exp(-1)) / (row[n - 1] - row[n]) * (times[n] - times[n - 1]))
    return 1 / (2 * np.pi * np.mean(crossings))


def settling_time(params, start, stop, duration, tolerance, phases=4):
    """Time after which every phase's millisecond mean of y stays within tolerance of its settled value."""
    x = sine_rows(stop, int(duration * params.rate), phases, params.rate)
    record = loop.run(params, x, y0=settled_y(params, start))
    times, means = cycle_means(record, params.rate)
    outside = np.abs(means - settled_y(params, stop)).max(axis=0) > tolerance
    if outside[-1]:
        return float("inf")
    return float(times[np.nonzero(outside)[0][-1] + 1]) if outside.any() else 0.0
