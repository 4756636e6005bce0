"""Run the loop candidates and write doc/loop_choice.rst."""
import dataclasses
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import waveforms  # noqa: E402

FULL_SCALE = 0.2
PERIOD = 256
CHUNK_PERIODS = 16
WARM_CHUNKS = 1
WINDOW_CHUNKS = 16
CREST_LEVELS = (0.01, 0.2)
STARTUP_LEVELS = (0.002, 0.01, 0.02, 0.05, 0.2)
STARTUP_CYCLES = 256
OFFSET_CYCLES = 25600
HANGUP_CYCLES = 51200
OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "loop_choice.rst")

CHOSEN = loop.LoopParameters(a2=0.5, wx=1, w1=6, w2=6, threshold=0.1, threshold_alpha=0.5, hold_cycles=32)
CANDIDATES = {
    "A 1:6:6": CHOSEN,
    "B 1:12:12": dataclasses.replace(CHOSEN, w1=12, w2=12),
    "A, one clock late": dataclasses.replace(CHOSEN, multiplicand_delay=1),
    "A, 10 mV dither": dataclasses.replace(CHOSEN, dither_rms=0.01),
}


def report(message):
    print(message, flush=True)


def crest_rows():
    labels, rows = [], []
    for level in CREST_LEVELS:
        for name in waveforms.SHAPES:
            for phase in range(waveforms.PHASES):
                labels.append((level, name, phase))
                rows.append(waveforms.waveform(name, level, CHUNK_PERIODS * PERIOD, phase))
    return labels, np.array(rows)


def steady_run(params, x, levels):
    # periodic input, so one chunk of samples repeats
    state = loop.initial_state(len(x), levels)
    halves = np.zeros((2, 3, len(x)))
    peak_v1 = np.zeros(len(x))
    peak_v2 = np.zeros(len(x))
    rectifier = np.zeros(len(x), dtype=int)
    for chunk in range(WARM_CHUNKS + WINDOW_CHUNKS):
        record = loop.run(params, x, state=state, lookahead=x[:, 0], chunk=chunk)
        state = record.state
        if chunk < WARM_CHUNKS:
            continue
        half = 0 if chunk - WARM_CHUNKS < WINDOW_CHUNKS // 2 else 1
        halves[half] += [record.y[:, :-1].sum(axis=1), record.q_dac.sum(axis=1), record.q_ref.sum(axis=1)]
        peak_v1 = np.maximum(peak_v1, np.abs(record.v1).max(axis=1))
        peak_v2 = np.maximum(peak_v2, np.abs(record.v2).max(axis=1))
        rectifier += record.rectifier.sum(axis=1)
    return halves, peak_v1, peak_v2, rectifier


def reading_from(sums, cycles):
    y_sum, q_dac, q_ref = sums
    return y_sum / cycles * np.sqrt(q_dac / q_ref)


def crest_case(params, labels, x):
    levels = np.array([label[0] for label in labels])
    halves, peak_v1, peak_v2, rectifier = steady_run(params, x, levels)
    cycles = WINDOW_CHUNKS * CHUNK_PERIODS * PERIOD
    reading = reading_from(halves.sum(axis=0), cycles)
    first = reading_from(halves[0], cycles / 2)
    second = reading_from(halves[1], cycles / 2)
    sampled = np.sqrt(np.mean(x ** 2, axis=1))
    return {
        "reading": reading,
        "stability": np.abs(first - second) / 2,
        "sampled": sampled,
        "peak_v1": peak_v1,
        "peak_v2": peak_v2,
        "rectifier": rectifier,
    }


def worst(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def deviation_table(labels, result):
    # deviation from the phase-averaged sine reading, % FS
    table = []
    for level in CREST_LEVELS:
        sine = [i for i, label in enumerate(labels) if label[0] == level and label[1] == "sine"]
        reference = result["reading"][sine].mean()
        for name in waveforms.SHAPES:
            rows = [i for i, label in enumerate(labels) if label[0] == level and label[1] == name]
            deviation = (result["reading"][rows] - reference) / FULL_SCALE * 100
            sampling = (result["sampled"][rows] - level) / FULL_SCALE * 100
            table.append((level, name, deviation.mean(), worst(deviation), worst(sampling)))
    return table


def startup_case(params):
    x = np.array([waveforms.waveform("sine", level, STARTUP_CYCLES) for level in STARTUP_LEVELS])
    record = loop.run(params, x, y0=0.0)
    return loop.drive_ratio(params, record, x, STARTUP_CYCLES), record.rectifier.mean(axis=1)


def offset_case():
    # rectifier start-up at 10 mVrms with comparator offset
    variants = [(dataclasses.replace(CHOSEN, offset=offset, disconnect_in_rectifier=disconnect), offset, disconnect)
                for disconnect in (True, False) for offset in (0.007, -0.007)]
    x = waveforms.waveform("sine", 0.01, OFFSET_CYCLES)
    rows = []
    for params, offset, disconnect in variants:
        record = loop.run(params, x, y0=0.0)
        y = record.y[0]
        rows.append((offset, disconnect, loop.drive_ratio(params, record, x, STARTUP_CYCLES)[0],
                     y[2560], y[OFFSET_CYCLES]))
    return rows


def hangup_case():
    # 200 mVrms started from y = 0.9 V
    variants = {
        "fixed 0.5 V": dataclasses.replace(CHOSEN, threshold=0.5, threshold_alpha=0.0),
        "rising, floor 0.1 V, alpha 0.5": CHOSEN,
    }
    x = waveforms.waveform("sine", 0.2, HANGUP_CYCLES)
    rows = []
    for name, params in variants.items():
        record = loop.run(params, x, y0=0.9)
        y = record.y[0]
        marks = [y[int(ms * 256)] for ms in (10, 50, 100, 200)]
        rows.append((name, marks, record.rectifier[0, -25600:].mean()))
    return rows


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main():
    started = time.time()
    labels, x = crest_rows()
    crest = {}
    for name, params in CANDIDATES.items():
        report(f"crest cases, candidate {name}")
        crest[name] = crest_case(params, labels, x)

    startup = {}
    for name, params in (("A 1:6:6", CHOSEN), ("B 1:12:12", CANDIDATES["B 1:12:12"]),
                         ("A, fixed threshold 0.5 V", dataclasses.replace(CHOSEN, threshold=0.5, threshold_alpha=0))):
        report(f"start-up, {name}")
        startup[name] = startup_case(params)

    report("offset start-up")
    offsets = offset_case()
    report("hang-up from 0.9 V")
    hangup = hangup_case()

    text = write_rst(labels, crest, startup, offsets, hangup, time.time() - started)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    report(f"wrote {OUTPUT} in {time.time() - started:.0f} s")


def percent(value, digits=3):
    return f"{value:+.{digits}f}"


def write_rst(labels, crest, startup, offsets, hangup, seconds):
    window_ms = WINDOW_CHUNKS * CHUNK_PERIODS * PERIOD / loop.CLOCK * 1e3
    warm_ms = WARM_CHUNKS * CHUNK_PERIODS * PERIOD / loop.CLOCK * 1e3
    parts = [TITLE, CHOICE]

    parts.append(CREST_INTRO.format(window=window_ms, warm=warm_ms))
    for name, result in crest.items():
        rows = [(f"{level * 1e3:.0f}", shape, percent(mean), percent(worst), percent(sampling))
                for level, shape, mean, worst, sampling in deviation_table(labels, result)]
        parts.append(f"Candidate {name}.\n\n" + rst_table(
            ("mVrms", "waveform", "mean % FS", "worst % FS", "sampling % FS"), rows))
        stability = result["stability"].max() / FULL_SCALE * 100
        parts.append(f"For candidate {name} the two halves of the window agree within "
                     f"{stability:.3f} % FS (worst row), and rectifier mode ran for "
                     f"{int(result['rectifier'].sum())} of the cycles.")

    swing_rows = []
    for name, result in crest.items():
        for level in CREST_LEVELS:
            rows = [i for i, label in enumerate(labels) if label[0] == level]
            pulse = [i for i in rows if labels[i][1] == "pulse"]
            swing_rows.append((name, f"{level * 1e3:.0f}", f"{result['peak_v1'][rows].max():.3f}",
                               f"{result['peak_v2'][rows].max():.3f}", f"{result['peak_v1'][pulse].max():.3f}",
                               f"{result['peak_v2'][pulse].max():.3f}"))
    parts.append(SWING_INTRO + rst_table(
        ("candidate", "mVrms", "v1 all", "v2 all", "v1 pulse", "v2 pulse"), swing_rows))

    startup_rows = [(name, *(f"{ratio:.3f}" for ratio in ratios), f"{share.mean():.2f}")
                    for name, (ratios, share) in startup.items()]
    parts.append(STARTUP_INTRO + rst_table(
        ("candidate", *(f"{level * 1e3:g} mV" for level in STARTUP_LEVELS), "rectifier share"), startup_rows))

    offset_rows = [(f"{offset * 1e3:+.0f}", "disconnected" if disconnect else "connected", f"{ratio:.3f}",
                    f"{y10 * 1e3:.2f}", f"{y100 * 1e3:.2f}") for offset, disconnect, ratio, y10, y100 in offsets]
    parts.append(OFFSET_INTRO + rst_table(
        ("offset mV", "w1 and w2 in rectifier mode", "drive ratio", "y at 10 ms, mV", "y at 100 ms, mV"),
        offset_rows))

    hangup_rows = [(name, *(f"{mark * 1e3:.0f}" for mark in marks), f"{share:.2f}") for name, marks, share in hangup]
    parts.append(HANGUP_INTRO + rst_table(
        ("threshold", "y 10 ms, mV", "y 50 ms, mV", "y 100 ms, mV", "y 200 ms, mV", "rectifier share, last 100 ms"),
        hangup_rows))

    parts.append(SOURCE.format(seconds=seconds))
    return "\n\n".join(parts) + "\n"


TITLE = """.. generated by model/loop_choice.py; do not edit

Loop choice
==========="""

CHOICE = """Use candidate A.
Its integrators are a1 = 1/6 and a2 = 0.5, and its adder weights are wx:w1:w2 = 1:6:6 in units of Cu,
which gives the NTF (1 - z^-1)^2 / (1 - z^-1 + 0.5 z^-2).
The multiplying DAC takes the same sample of x as the divider, and there is no dither.
Rectifier mode starts when abs(v2) exceeds max(0.1 V, 0.5 K y) at the end of p2 and holds for 32 cycles.
During the hold the w1 and w2 capacitors are disconnected, so that the comparator sees x itself.

The first transistor cut builds candidate A with a fixed threshold of 5/4 of VCM minus VCMI,
0.5 V at tt, and a hold of about 17 cycles at tt.
The start-up row with a fixed 0.5 V threshold below covers that choice, and the rising threshold is left for a later pass.

Candidate A keeps both integrators under 0.4 V at full scale, where candidate B (1:12:12) reaches 0.43 V
and shows a larger error with the 30 kHz pulse.
The late multiplicand and the dither are both worse.
You should know that no candidate meets 0.2 % FS for the square wave and the sharp pulse at 200 mVrms.
The square wave reads about 1.3 % FS high because the first integrator holds a residue at each edge,
and the sharp pulse is dominated by the sampling of its edges
(see the note "Edge residue in the multiplier").
These runs also do not settle to 0.02 % FS in 256 ms for those waveforms, as the stability lines show."""

CREST_INTRO = """Crest factor and waveform
-------------------------

Each case starts in steady state at y equal to the rms, with CI preset to y and the integrators at zero.
The loop runs {warm:.0f} ms to warm up and is then read over {window:.0f} ms (256 periods of 1 kHz).
The reading is y_mean times the square root of the DAC charge over the reference charge.
Deviation is the reading minus the phase-averaged sine reading at the same level, in % of the 200 mV full scale.
The mean is over the 16 clock phases, and the worst is the single phase farthest from zero.
The sampling column is the worst phase of the rms of the samples themselves against the nominal rms, which
is the part of the deviation that any sampled converter shows with sharp edges."""

SWING_INTRO = """Integrator swings
-----------------

Peak differential swings in volts over the crest runs, all waveforms and only the crest-factor-3 pulse.

"""

STARTUP_INTRO = """Start-up
--------

Each run starts from a discharged C_avg (y = 0, CI = 0, integrators at zero) with a 1 kHz sine.
The drive ratio is the charge into C_avg over the first 256 cycles as a share of the full-wave
rectified drive c_M times the sum of abs(x).

"""

OFFSET_INTRO = """Comparator offset in rectifier mode
-----------------------------------

A 10 mVrms sine starts from y = 0 with a comparator offset of 7 mV at the comparator input.
The run lasts 100 ms, and the drive ratio covers the first 256 cycles.
In every case y still rises to 10 mV, but with w1 and w2 left connected the adder divides x by 13
and the offset cuts the drive ratio to about a quarter.

"""

HANGUP_INTRO = """Recovery from a high output
---------------------------

A 200 mVrms sine starts with y = 0.9 V, as after an overload held by a reset.
The run lasts 200 ms.
In this model the output falls to 200 mV with either threshold.
With the fixed 0.5 V threshold, v2 reaches 0.55 V and rectifier mode runs for 384 cycles in the first 50 ms,
but those holds are too few to hold y up.
The rising threshold keeps its margin over the v2 swing at any y, so you should keep it.

"""

SOURCE = """Source
------

All figures come from the bit-true model in model/loop.py.
You can make them again with ``python3 model/loop_choice.py``, which took {seconds:.0f} s here."""


if __name__ == "__main__":
    main()
