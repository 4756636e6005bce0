"""Loop choice runs and doc/loop_choice.rst."""
import dataclasses
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import study  # noqa: E402
import waveforms  # noqa: E402

LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2)
COHERENT = 1000.0
FREQUENCIES = (COHERENT, 990.7, 997.3, 1000.06, 1003.9, 1009.2)
GRID_PHASES = 4
MISMATCH_PHASES = 8
DRAWS = 20
MISMATCH_SHAPES = ("sine", "square", "pulse", "pulse_30k")
SIDE_SQUARES = (500.0, 2000.0)
STARTUP_LEVELS = (0.002, 0.01, 0.02, 0.05, 0.2)
STARTUP_OFFSETS = (0.0, 0.007, -0.007)
STARTUP_STEPS = 512
RECOVERY_MARKS = (0.01, 0.05, 0.1, 0.2, 0.4)
OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "loop_choice.rst")

FIRST_CUT = loop.LoopParameters()
SCALED = loop.LoopParameters(
    copies=(loop.Copy(int2_input=5.0), loop.Copy(int2_input=5.0)), int1_integrating=30.0,
    int2_integrating=16.0, wx=3.0, w1=15.0, w2=24.0, threshold=0.69, threshold_alpha=0.0)
CHOSEN = dataclasses.replace(SCALED, dither=4.0, taps=(15, 14))
SWEEP = {
    "first cut 1:6:6, no dither": FIRST_CUT,
    "no dither": SCALED,
    "Cd 1.5 Cu": dataclasses.replace(CHOSEN, dither=1.5),
    "Cd 3 Cu": dataclasses.replace(CHOSEN, dither=3.0),
    "Cd 4 Cu, taps 15 and 8": dataclasses.replace(CHOSEN, taps=(15, 8)),
    "Cd 4 Cu (chosen)": CHOSEN,
    "Cd 6 Cu": dataclasses.replace(CHOSEN, dither=6.0),
    "uniform 0.2 of the step": dataclasses.replace(SCALED, uniform_dither=0.2),
}


def report(message):
    print(message, flush=True)


def add_cases(cases, keys, params, name, draw, levels, frequencies, shapes, phases):
    # one group per setting; the sine rows of a group are its reference
    for level in levels:
        for frequency in frequencies:
            for shape in shapes:
                for phase in range(phases):
                    cases.append((params, shape, level, frequency, phase, phases))
                    keys.append(((name, draw, level, frequency), shape))


def build_cases():
    cases, keys = [], []
    for name, params in SWEEP.items():
        levels = LEVELS if params is CHOSEN else (0.2,)
        add_cases(cases, keys, params, name, None, levels, FREQUENCIES, waveforms.SHAPES, GRID_PHASES)
        for draw in range(1, DRAWS + 1):
            add_cases(cases, keys, loop.mismatched(params, draw), name, draw, (0.2,), (COHERENT,),
                      MISMATCH_SHAPES, MISMATCH_PHASES)
    add_cases(cases, keys, CHOSEN, "side", None, (0.2,), SIDE_SQUARES, ("sine", "square"), GRID_PHASES)
    for draw in range(1, DRAWS + 1):
        add_cases(cases, keys, loop.mismatched(CHOSEN, draw), "side", draw, (0.2,), SIDE_SQUARES,
                  ("sine", "square"), GRID_PHASES)
    return cases, keys


def select(keys, name=None, draw="any", level=None, frequency=None, shape=None, coherent=None):
    rows = []
    for i, ((key_name, key_draw, key_level, key_frequency), key_shape) in enumerate(keys):
        if name is not None and key_name != name:
            continue
        if draw == "matched" and key_draw is not None or draw == "mismatched" and key_draw is None:
            continue
        if level is not None and key_level != level or shape is not None and key_shape != shape:
            continue
        if frequency is not None and key_frequency != frequency:
            continue
        if coherent is not None and (key_frequency == COHERENT) != coherent:
            continue
        rows.append(i)
    return rows


def startup_rows():
    cases = [(level, offset) for offset in STARTUP_OFFSETS for level in STARTUP_LEVELS]
    params = [dataclasses.replace(CHOSEN, offset=offset) for _, offset in cases]
    x = np.array([waveforms.waveform("sine", level, STARTUP_STEPS) for level, _ in cases])
    record = loop.run(params, x, y0=0.0, ci0=0.0)
    ratio = loop.drive_ratio(CHOSEN, record, x, STARTUP_STEPS)
    return cases, ratio, record.rectifier.mean(axis=1)


def recovery_row():
    steps = int(RECOVERY_MARKS[-1] * CHOSEN.rate)
    x = waveforms.waveform("sine", 0.2, steps)
    record = loop.run(CHOSEN, x, y0=0.9)
    marks = [record.y[0, int(mark * CHOSEN.rate)] for mark in RECOVERY_MARKS]
    return marks, record.rectifier[0].mean()


def main():
    started = time.time()
    cases, keys = build_cases()
    report(f"crest runs: {len(cases)} rows of {study.WINDOW_STEPS} steps after {study.WARM_STEPS} to warm up")
    results = study.simulate(cases)
    crest_seconds = time.time() - started
    report(f"crest runs took {crest_seconds:.0f} s")
    deviation = study.deviations(keys, results)

    report("start-up from y = 0")
    startup = startup_rows()
    report("recovery from y = 0.9 V")
    recovery = recovery_row()
    report("5 % step at 100 mVrms and the 100 to 50 mVrms step")
    steps = {
        "corner": study.step_corner(CHOSEN, 0.1, 0.05, 0.4),
        "settle_fs": study.settling_time(CHOSEN, 0.1, 0.05, 0.6, 0.001 * study.FULL_SCALE),
        "settle_reading": study.settling_time(CHOSEN, 0.1, 0.05, 0.6, 0.01 * 0.05),
    }

    text = write_rst(keys, results, deviation, startup, recovery, steps, crest_seconds, time.time() - started)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    report(f"wrote {OUTPUT} in {time.time() - started:.0f} s")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def signed(value):
    return f"{value:+.3f}"


def worst_of(deviation, rows):
    return signed(study.worst(deviation[rows]))


def write_rst(keys, results, deviation, startup, recovery, steps, crest_seconds, seconds):
    _, first, second = loop.ntf_denominator(CHOSEN)
    matched = [i for i in select(keys, "Cd 4 Cu (chosen)", "matched") if keys[i][1] != "sine"]
    mismatched = [i for i in select(keys, "Cd 4 Cu (chosen)", "mismatched") if keys[i][1] != "sine"]
    overall = max(abs(study.worst(deviation[matched])), abs(study.worst(deviation[mismatched])))
    parts = [TITLE, CHOICE.format(
        ntf=f"(1 - z^-1)^2 / (1 - {-first:.3f} z^-1 + {second:.3f} z^-2)", corner=loop.corner(CHOSEN),
        matched=study.worst(deviation[matched]), mismatched=study.worst(deviation[mismatched]),
        verdict="inside" if overall <= 0.2 else "outside")]

    # crest grid of the chosen loop
    grid_rows = []
    for level in LEVELS:
        for shape in waveforms.SHAPES[1:]:
            matched = select(keys, "Cd 4 Cu (chosen)", "matched", level, shape=shape)
            coherent = select(keys, "Cd 4 Cu (chosen)", "matched", level, shape=shape, coherent=True)
            other = select(keys, "Cd 4 Cu (chosen)", "matched", level, shape=shape, coherent=False)
            grid_rows.append((f"{level * 1e3:.0f}", shape, signed(deviation[matched].mean()),
                              worst_of(deviation, coherent), worst_of(deviation, other)))
    chosen = select(keys, "Cd 4 Cu (chosen)", "matched")
    chosen = [i for i in chosen if keys[i][1] != "sine"]
    worst_row = chosen[int(np.argmax(np.abs(deviation[chosen])))]
    (_, _, level, frequency), shape = keys[worst_row]
    parts.append(GRID_INTRO.format(
        frequencies=", ".join(f"{f:g}" for f in FREQUENCIES[1:]), phases=GRID_PHASES,
        window=study.WINDOW_STEPS / (2 * loop.CLOCK), warm=study.WARM_STEPS / (2 * loop.CLOCK) * 1e3,
        worst=deviation[worst_row], shape=shape, level=level * 1e3, frequency=frequency)
        + rst_table(("mVrms", "waveform", "mean % FS", "worst coherent % FS", "worst non-coherent % FS"),
                    grid_rows))

    # dither sweep at full scale
    sweep_rows = []
    for name in SWEEP:
        full = select(keys, name, "matched", 0.2)
        shapes = [i for i in full if keys[i][1] != "sine"]
        mismatched = [i for i in select(keys, name, "mismatched", 0.2) if keys[i][1] != "sine"]
        sharp = select(keys, name, "matched", 0.2, shape="pulse_30k")
        halves = np.abs(results["first"][shapes] - results["second"][shapes]).max() / 2 / study.FULL_SCALE * 100
        sweep_rows.append((name, signed(deviation[sharp].mean()), worst_of(deviation, shapes),
                           worst_of(deviation, mismatched), f"{halves:.3f}",
                           f"{results['peak_v1'][full].max():.3f}", f"{results['peak_v2'][full].max():.3f}",
                           f"{results['rectifier'][full].max():.4f}"))
    parts.append(SWEEP_INTRO.format(draws=DRAWS, phases=MISMATCH_PHASES) + rst_table(
        ("loop", "30 kHz pulse bias % FS", "worst matched % FS", "worst of draws % FS", "halves % FS",
         "v1 peak V", "v2 peak V", "rectifier share"), sweep_rows))

    # mismatch draws and side squares of the chosen loop
    mismatch_rows = []
    for shape in MISMATCH_SHAPES[1:]:
        rows = select(keys, "Cd 4 Cu (chosen)", "mismatched", 0.2, shape=shape)
        draws = [study.worst(deviation[[i for i in rows if keys[i][0][1] == draw]]) for draw in range(1, DRAWS + 1)]
        mismatch_rows.append((shape, signed(np.mean(draws)), signed(np.std(draws)), signed(study.worst(draws))))
    for frequency in SIDE_SQUARES:
        for draw, label in (("matched", "matched"), ("mismatched", f"worst of {DRAWS} draws")):
            rows = select(keys, "side", draw, 0.2, frequency, "square")
            mismatch_rows.append((f"square {frequency:g} Hz, {label}", "", "", worst_of(deviation, rows)))
    parts.append(MISMATCH_INTRO.format(draws=DRAWS, phases=MISMATCH_PHASES) + rst_table(
        ("case", "mean of draws % FS", "spread % FS", "worst % FS"), mismatch_rows))

    # full-scale swings and rectifier share per waveform
    swing_rows = []
    for shape in waveforms.SHAPES:
        rows = select(keys, "Cd 4 Cu (chosen)", "any", 0.2, shape=shape)
        swing_rows.append((shape, f"{results['peak_v1'][rows].max():.3f}", f"{results['peak_v2'][rows].max():.3f}",
                           f"{results['rectifier'][rows].max():.4f}"))
    parts.append(SWING_INTRO + rst_table(("waveform", "v1 peak V", "v2 peak V", "rectifier share"), swing_rows))

    cases, ratio, share = startup
    startup_rows_text = []
    for offset in STARTUP_OFFSETS:
        members = [i for i, case in enumerate(cases) if case[1] == offset]
        startup_rows_text.append((f"{offset * 1e3:+.0f}", *(f"{ratio[i]:.3f}" for i in members),
                                  f"{share[members].mean():.2f}"))
    parts.append(STARTUP_INTRO + rst_table(
        ("offset mV", *(f"{level * 1e3:g} mV" for level in STARTUP_LEVELS), "rectifier share"), startup_rows_text))

    marks, recovery_share = recovery
    parts.append(RECOVERY_INTRO + rst_table(
        (*(f"y at {mark * 1e3:.0f} ms, mV" for mark in RECOVERY_MARKS), "rectifier share"),
        [(*(f"{mark * 1e3:.1f}" for mark in marks), f"{recovery_share:.4f}")]))

    parts.append(STEP_INTRO + rst_table(("figure", "value"), [
        ("corner from the 5 % step at 100 mVrms", f"{steps['corner']:.2f} Hz"),
        ("corner from 2 cL x 512 kHz / (4 pi C_avg)", f"{loop.corner(CHOSEN):.2f} Hz"),
        ("100 to 50 mVrms, within 0.1 % FS (0.2 mV)", f"{steps['settle_fs'] * 1e3:.0f} ms"),
        ("100 to 50 mVrms, within 1 % of reading (0.5 mV)", f"{steps['settle_reading'] * 1e3:.0f} ms"),
    ]))

    parts.append(SOURCE.format(rows=len(keys), crest=crest_seconds, seconds=seconds))
    return "\n\n".join(parts) + "\n"


TITLE = """.. generated by model/loop_choice.py; do not edit

Loop choice
==========="""

CHOICE = """The converter uses the double-sampled second-order loop below.
Copies A and B alternate, so the comparators decide 512 thousand times a second on the 256 kHz clock,
and each decision steers the reference and the multiplying DAC of its own copy with the same sample of x.

=======================================  ==========================================================
item                                     value
=======================================  ==========================================================
int1                                     input 4 Cu, reference 20 Cu (K = 5), integrating 30 Cu
int2                                     input 5 Cu, integrating 16 Cu
adder, each copy                         x 3 Cu, v1 15 Cu, v2 24 Cu, dither Cd 4 Cu
NTF                                      {ntf}
dither                                   Cd samples +y or -y by LFSR stage 15 (A) or 14 (B)
LFSR                                     x^15 + x^14 + 1, one step a clock cycle, rst seeds 1000...0
multiplying DAC                          100 Cu a copy, CI 7.8 pF a set
C_avg                                    16.4 nF across avgp and avgn, corner {corner:.2f} Hz
rectifier mode                           abs(v2) above 0.69 V at end of p2, 32 cycles
=======================================  ==========================================================

The adder's ratios give the same NTF as 1.5:6:6 on the first cut's integrators.
The first cut (adder 1:6:6, int1 24 Cu, int2 4 over 8 Cu, no dither) is kept in the sweep for comparison.
The dither is binary and scales with y, so its share of the quantizer step is the same at every level.
It lowers the comparator's effective gain, which lets some of the input into v1, and with sharp edges that
shows up as a bias (the 30 kHz pulse column of the sweep).
The input weight of 3 Cu instead of 2 Cu against 15 Cu for v1 cancels that bias for Cd = 4 Cu.
Copy B's bit from stage 14 is copy A's bit of the next cycle, so the dither changes once a cycle and its
spectrum falls toward 256 kHz.
The integrators are scaled down from the first cut by 0.8 (int1) and 0.5 (int2) to keep both swings near 0.5 V
with the dither. The overload threshold of 0.69 V is 1.75 times VCM less VCMI at tt, as the detectors build it,
above the largest v2 of the crest grid with margin at 1.62 V, so that full scale never enters rectifier mode.
In rectifier mode the v1, v2 and dither capacitors leave the adder, so that the comparator sees x alone.

The worst deviation from the sine reading is {matched:+.3f} % FS on the matched crest grid and {mismatched:+.3f} % FS
over the mismatch draws, {verdict} the specification's 0.2 % FS.
The budget of 0.1 % FS for the ideal loop is not met, and the note "Dither against edge residue" keeps the attempts."""

GRID_INTRO = """Crest grid
----------

Each case starts at y equal to the nominal rms with both CI sets preset to y, runs {warm:.0f} ms to warm up,
and is read over {window:.3f} s as y_mean times the square root of the DAC charge over the reference charge.
The error of a reading is the reading less the rms of its own samples over the same window, and the deviation
is that error less the mean error of the sine at the same level and frequency, in % of the 200 mV full scale.
The coherent input is 1 kHz, and the non-coherent inputs are {frequencies} Hz, with {phases} input phases
spread over one clock period.
The worst case of the matched grid is {worst:+.3f} % FS ({shape}, {level:.0f} mVrms, {frequency:g} Hz).
All figures come from the bit-true loop, matched copies, run by model/loop_choice.py.

"""

SWEEP_INTRO = """Dither sweep
------------

The sweep runs every loop at 200 mVrms on the matched grid and on {draws} mismatch draws of the coherent
sine, square and pulses at {phases} input phases.
Cd is given in Cu against the chosen adder's 3 Cu for x, so 1.5, 3, 4 and 6 Cu are 0.5, 1, 1.33 and 2 times
the input weight.
Every Cd row takes stage 15 for A and stage 14 for B, except the row that names stages 15 and 8.
The uniform row is the review's dither, uniform over 0.2 of the 2 K y quantizer step.
The bias column is the mean deviation of the 30 kHz pulse over its frequencies and phases.
The halves column is half the largest difference between the two halves of a window.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

MISMATCH_INTRO = """Mismatch
--------

Each draw gives every capacitor of each copy its own value from the kit's MIM mismatch,
0.094 % for one 5 um unit over the square root of the branch's units.
The rows are the chosen loop at 200 mVrms and 1 kHz, coherent with the clock, over {draws} draws
with {phases} input phases each, and the worst phase of each draw is taken.
The coherent squares at 500 Hz and 2 kHz are printed beside them and are not part of the grid.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

SWING_INTRO = """Swings at full scale
--------------------

Peak differential swings of the chosen loop at 200 mVrms over every frequency, phase and draw,
with the largest share of steps in rectifier mode.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

STARTUP_INTRO = """Start-up
--------

Each run starts from a discharged C_avg (y = 0, both CI sets at 0, integrators at zero) with a 1 kHz sine
and a comparator offset on both comparators.
The drive ratio is the charge into C_avg over the first 256 cycles as a share of the full-wave
rectified drive, c_M times abs(x) summed over both copies.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

RECOVERY_INTRO = """Recovery from a high output
---------------------------

A 200 mVrms, 1 kHz sine starts with y = 0.9 V.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

STEP_INTRO = """Averaging corner and settling
-----------------------------

The corner comes from the 63 % point of y, averaged over each millisecond, after the input steps from
100 to 105 mVrms at y = 100 mV, over 4 input phases.
The settling time is the time after which y, averaged over each millisecond, stays within the tolerance
after a step from 100 to 50 mVrms.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

SOURCE = """Source
------

You can make these figures again with ``make loop``, which runs ``python3 model/loop_choice.py``.
The crest runs hold {rows} rows of the bit-true loop at once and took {crest:.0f} s here,
and the whole script {seconds:.0f} s, on one core."""


if __name__ == "__main__":
    main()
