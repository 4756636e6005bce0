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
FULL = 0.2
COHERENT = 1000.0
# one tone within 0.1 Hz of 1 kHz, the others spread over 990 to 1010 Hz off every simple ratio to the clock
TONES = (COHERENT, 990.3, 994.1, 997.3, 1000.06, 1003.9, 1009.8)
PHASES = 4
STARTS = (0, 8192, 16384, 24576)      # register cycles after rst at which the input starts
QUICK_STARTS = STARTS[::2]
DRAWS = 20
TONE_DRAWS = 5
WORST_TONES = 2
SIDE_TONES = (500.0, 2000.0)
SHAPES = waveforms.SHAPES
STARTUP_LEVELS = (0.002, 0.01, 0.02, 0.05, 0.2)
STARTUP_OFFSETS = (0.0, 0.007, -0.007)
STARTUP_STEPS = 512
RECOVERY_MARKS = (0.01, 0.05, 0.1, 0.2, 0.4)
OUTPUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "loop_choice.rst")

CHOSEN = loop.LoopParameters()
# the chosen loop with the capacitors of the drawn core's extraction (make coefficients)
DRAWN = loop.drawn_core(base=CHOSEN)
# the loop before this study: adder 3:15:24, Cd 4 Cu, int1 over 30 Cu, int2 5 over 16 Cu, DAC 119 Cu
PREVIOUS = loop.LoopParameters(copies=(loop.Copy(int2_input=5.0, dac=119.0, dither=4.0),) * 2,
                               int1_integrating=30.0, int2_integrating=16.0, wx=3.0, w1=15.0, w2=24.0)


def variant(base, dither=None, int2_input=None, **changes):
    copies = base.copies
    if dither is not None:
        copies = tuple(dataclasses.replace(c, dither=dither) for c in copies)
    if int2_input is not None:
        copies = tuple(dataclasses.replace(c, int2_input=int2_input) for c in copies)
    return dataclasses.replace(base, copies=copies, **changes)


SMALLER = variant(PREVIOUS, dither=3.0, wx=2.0, w1=12.0, w2=16.0)
PER_PHASE = {"dither_source": "slow", "taps": (15,), "dither_hold": 1}
TWO_REGISTERS = {"dither_source": "registers"}

# (attempt, loop, parameters); attempt 0 is the loop before this study
ATTEMPTS = (
    ("0", "before: 3:15:24, Cd 4, int2 5/16", PREVIOUS),
    ("1", "Cd 3, 2:12:16", SMALLER),
    ("1", "Cd 3, 2:13:16", variant(SMALLER, w1=13.0)),
    ("1", "Cd 3, 2:13:17", variant(SMALLER, w1=13.0, w2=17.0)),
    ("1", "Cd 3, 2:14:18", variant(SMALLER, w1=14.0, w2=18.0)),
    ("1", "Cd 3, 2.2:12:16 (wx off the unit grid)", variant(SMALLER, wx=2.2)),
    ("1", "Cd 4, 2:13:17", variant(SMALLER, dither=4.0, w1=13.0, w2=17.0)),
    ("1", "Cd 4, 3:18:24", variant(PREVIOUS, w1=18.0)),
    ("1", "Cd 4, 3:20:26", variant(PREVIOUS, w1=20.0, w2=26.0)),
    ("1", "Cd 5, 3:19:26", variant(PREVIOUS, dither=5.0, w1=19.0, w2=26.0)),
    ("2", "Cd 3, 2:12:16, new bit every phase", variant(SMALLER, **PER_PHASE)),
    ("2", "Cd 3, 2:12:16, register of its own for B", variant(SMALLER, **TWO_REGISTERS)),
    ("2", "before, new bit every phase", variant(PREVIOUS, **PER_PHASE)),
    ("2", "before, register of its own for B", variant(PREVIOUS, **TWO_REGISTERS)),
    ("3", "before, int2 4/16 and w2 30", variant(PREVIOUS, int2_input=4.0, w2=30.0)),
    ("3", "Cd 3, 2:12:20, int2 4/16", variant(SMALLER, int2_input=4.0, w2=20.0)),
    ("3", "Cd 3, 2:12:30, int1 36, int2 2/10", variant(SMALLER, int2_input=2.0, w2=30.0, int1_integrating=36.0,
                                                        int2_integrating=10.0)),
    ("3", "before, 3:16:36, int1 32, int2 2/9", variant(PREVIOUS, int2_input=2.0, w1=16.0, w2=36.0,
                                                         int1_integrating=32.0, int2_integrating=9.0)),
    ("3", "before, 3:16:44, int1 32, int2 2/11", variant(PREVIOUS, int2_input=2.0, w1=16.0, w2=44.0,
                                                          int1_integrating=32.0, int2_integrating=11.0)),
    ("3", "before, 3:17:42, int1 34, int2 2/10", variant(PREVIOUS, int2_input=2.0, w1=17.0, w2=42.0,
                                                          int1_integrating=34.0, int2_integrating=10.0)),
    ("3", "before, 3:17:46, int1 34, int2 2/11 (chosen)", CHOSEN),
)

INT1_SCALES = (1.0, 0.95, 0.9, 0.85)
ADDER_STEPS = (-0.03, 0.03)


def sensitivity_loops():
    loops = [(f"int1 coefficient x {scale:g}", dataclasses.replace(CHOSEN, int1_integrating=CHOSEN.int1_integrating / scale))
             for scale in INT1_SCALES]
    for weight in ("wx", "w1", "w2"):
        for step in ADDER_STEPS:
            loops.append((f"{weight} {step * 100:+.0f} %",
                          dataclasses.replace(CHOSEN, **{weight: getattr(CHOSEN, weight) * (1 + step)})))
    loops.append(("drawn core, extracted", DRAWN))
    return loops


def report(message):
    print(message, flush=True)


class Grid:
    """Rows of crest cases with their labels; a group is every label but the shape, the phase and the start."""

    def __init__(self):
        self.cases, self.labels = [], []

    def add(self, part, params, levels, tones, starts, shapes=SHAPES, draw=None, corner="tt"):
        params = dataclasses.replace(params, threshold=loop.THRESHOLDS[corner])
        for level in levels:
            for tone in tones:
                for shape in shapes:
                    for phase in range(PHASES):
                        for start in starts:
                            self.cases.append((dataclasses.replace(params, dither_start=start), shape, level, tone,
                                               phase, PHASES))
                            self.labels.append({"part": part, "draw": draw, "corner": corner, "level": level,
                                                "tone": tone, "shape": shape, "phase": phase, "start": start})

    def run(self):
        self.results = study.simulate(self.cases)
        keys = [((label["part"], label["draw"], label["corner"], label["level"], label["tone"]), label["shape"])
                for label in self.labels]
        self.deviation = study.deviations(keys, self.results)
        self.halves = (self.results["first"] - self.results["second"]) / study.FULL_SCALE * 100

    def rows(self, sines=False, **match):
        """Indices of rows whose labels hold every given value; a value may be a tuple of choices."""
        chosen = []
        for i, label in enumerate(self.labels):
            if not sines and label["shape"] == "sine":
                continue
            if all(label[key] in value if isinstance(value, tuple) else label[key] == value
                   for key, value in match.items()):
                chosen.append(i)
        if not chosen:
            raise ValueError(f"no rows for {match}")
        return np.array(chosen)

    def worst(self, **match):
        return study.worst(self.deviation[self.rows(**match)])

    def where(self, **match):
        rows = self.rows(**match)
        return self.labels[rows[np.argmax(np.abs(self.deviation[rows]))]]

    def peak(self, name, **match):
        return float(self.results[name][self.rows(sines=True, **match)].max())

    def spread(self, **match):
        return float(np.abs(self.halves[self.rows(sines=True, **match)]).max())


def first_grid():
    grid = Grid()
    grid.add("chosen", CHOSEN, LEVELS, TONES, STARTS)
    for corner in ("ss_cold", "ff_hot"):
        grid.add("chosen", CHOSEN, (FULL,), TONES, QUICK_STARTS, corner=corner)
    for draw in range(1, DRAWS + 1):
        grid.add("draws", loop.mismatched(CHOSEN, draw), (FULL,), (COHERENT,), STARTS, draw=draw)
    grid.add("side", CHOSEN, (FULL,), SIDE_TONES, STARTS)
    # a loop of the attempts or the sensitivity table that is the chosen one is read from the grid's own rows
    for name, params in [(name, params) for _, name, params in ATTEMPTS] + sensitivity_loops():
        if params != CHOSEN:
            grid.add(name, params, (FULL,), TONES, QUICK_STARTS)
    return grid


def full_scale_rows(name, params):
    """Labels that select a loop's 200 mVrms rows over QUICK_STARTS at tt."""
    if params == CHOSEN:
        return {"part": "chosen", "corner": "tt", "level": FULL, "start": QUICK_STARTS}
    return {"part": name}


def tone_draws(grid):
    """Mismatch draws at the non-coherent tones on which the matched grid reads worst."""
    tones = [tone for tone in TONES if tone != COHERENT]
    worst = sorted(tones, key=lambda tone: -abs(grid.worst(part="chosen", corner="tt", level=FULL, tone=tone)))
    draws = Grid()
    for draw in range(DRAWS + 1, DRAWS + 1 + TONE_DRAWS):
        draws.add("draws", loop.mismatched(CHOSEN, draw), (FULL,), tuple(worst[:WORST_TONES]), STARTS, draw=draw)
    return draws


def startup_rows():
    cases = [(level, offset) for offset in STARTUP_OFFSETS for level in STARTUP_LEVELS]
    params = [dataclasses.replace(CHOSEN, offset=offset) for _, offset in cases]
    x = np.array([waveforms.waveform("sine", level, STARTUP_STEPS) for level, _ in cases])
    record = loop.run(params, x, y0=0.0, ci0=0.0)
    ratio = loop.drive_ratio(CHOSEN, record, x, STARTUP_STEPS)
    return cases, ratio, record.rectifier.mean(axis=1)


def recovery_rows():
    steps = int(RECOVERY_MARKS[-1] * CHOSEN.rate)
    x = waveforms.waveform("sine", FULL, steps)
    params = [dataclasses.replace(CHOSEN, threshold=loop.THRESHOLDS[corner]) for corner in loop.THRESHOLDS]
    record = loop.run(params, np.array([x] * len(params)), y0=0.9)
    marks = record.y[:, [int(mark * CHOSEN.rate) for mark in RECOVERY_MARKS]]
    return marks, record.rectifier.mean(axis=1)


def main():
    started = time.time()
    grid = first_grid()
    report(f"crest runs: {len(grid.cases)} rows of {study.WINDOW_STEPS} steps after {study.WARM_STEPS} to warm up,"
           f" on {study.workers()} workers")
    grid.run()
    report(f"  took {time.time() - started:.0f} s")
    draws = tone_draws(grid)
    report(f"mismatch draws at the worst non-coherent tones: {len(draws.cases)} rows")
    draws.run()
    crest_seconds = time.time() - started
    report(f"  crest runs took {crest_seconds:.0f} s in all")

    report("start-up, recovery, averaging corner and settling")
    startup = startup_rows()
    recovery = recovery_rows()
    steps = {
        "corner": study.step_corner(CHOSEN, 0.1, 0.05, 0.4),
        "settle_fs": study.settling_time(CHOSEN, 0.1, 0.05, 0.6, 0.001 * study.FULL_SCALE),
        "settle_reading": study.settling_time(CHOSEN, 0.1, 0.05, 0.6, 0.01 * 0.05),
    }
    rows = len(grid.cases) + len(draws.cases)
    text = write_rst(grid, draws, startup, recovery, steps, rows, crest_seconds, time.time() - started)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    report(f"wrote {OUTPUT}; make loop took {time.time() - started:.0f} s")


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def signed(value):
    return f"{value:+.3f}"


def case_name(label):
    return f"{label['shape']}, {label['level'] * 1e3:g} mVrms, {label['tone']:g} Hz"


def loop_table(params):
    copy = params.copies[0]
    _, first, second = loop.ntf_denominator(params)
    return rst_table(("item", "value"), [
        ("int1", f"input {copy.int1_input:g} Cu, reference {copy.int1_reference:g} Cu (K = {params.k:g}), "
                 f"integrating {params.int1_integrating:g} Cu"),
        ("int2", f"input {copy.int2_input:g} Cu, integrating {params.int2_integrating:g} Cu"),
        ("adder, each copy", f"x {params.wx:g} Cu, v1 {params.w1:g} Cu, v2 {params.w2:g} Cu, "
                             f"dither Cd {copy.dither:g} Cu, node parasitic {params.adder_parasitic:g} Cu"),
        ("NTF", f"(1 - z^-1)^2 / (1 - {-first:.3f} z^-1 + {second:.3f} z^-2)"),
        ("dither", f"Cd samples +y or -y by LFSR stage {params.taps[0]} (A) or {params.taps[1]} (B)"),
        ("LFSR", "x^15 + x^14 + 1, one step a clock cycle, rst seeds 1000...0"),
        ("reference load", f"{loop.reference_load(params):.3f} Cu a transfer: {copy.int1_reference:g} Cu and the "
                           f"dither less its adder share"),
        ("multiplying DAC", f"{copy.dac:g} Cu a copy, CI {copy.idct * loop.UNIT * 1e12:.1f} pF a set"),
        ("C_avg", f"{params.c_avg * 1e9:.1f} nF across avgp and avgn, corner {loop.corner(params):.2f} Hz"),
        ("rectifier mode", "abs(v2) above 7/4 (VCM - VCMI) at the end of p2, for 32 cycles: "
                           + ", ".join(f"{v:.3f} V at {k}" for k, v in loop.THRESHOLDS.items())),
    ])


def drawn_summary(params):
    copy = params.copies[0]
    return (f"int1 {copy.int1_input:.2f} over {params.int1_integrating:.2f} Cu, int2 {copy.int2_input:.2f} over "
            f"{params.int2_integrating:.2f} Cu, adder {params.wx:.2f}:{params.w1:.2f}:{params.w2:.2f} with Cd "
            f"{copy.dither:.2f} and {params.adder_parasitic:.1f} Cu on the node (copy A)")


def write_rst(grid, draws, startup, recovery, steps, rows, crest_seconds, seconds):
    matched = grid.worst(part="chosen", corner="tt")
    over_draws = study.worst([grid.worst(part="draws"), draws.worst(part="draws")])
    longest = max(grid.spread(part="chosen"), grid.spread(part="draws"), draws.spread(part="draws"))
    figures = {"matched": matched, "matched_case": case_name(grid.where(part="chosen", corner="tt")),
               "draws": over_draws, "spread": longest, "v1": grid.peak("peak_v1", part="chosen"),
               "v2": grid.peak("peak_v2", part="chosen"), "window": study.WINDOW_STEPS / loop.CLOCK / 2,
               "verdict": "inside" if max(abs(matched), abs(over_draws)) <= 0.2 else "outside",
               "low": min(abs(grid.worst(**full_scale_rows(name, p))) for _, name, p in ATTEMPTS),
               "high": max(abs(grid.worst(**full_scale_rows(name, p))) for _, name, p in ATTEMPTS)}
    parts = [TITLE, CHOICE.format(table=loop_table(CHOSEN), **figures)]

    # the crest grid of the chosen loop, matched, at tt
    crest = []
    for shape in SHAPES[1:]:
        sampled = grid.results["crest"][grid.rows(part="chosen", corner="tt", level=FULL, shape=shape)]
        crest.append((shape, f"{sampled.min():.2f} to {sampled.max():.2f}",
                      *(signed(grid.worst(part="chosen", corner="tt", level=level, shape=shape)) for level in LEVELS),
                      signed(grid.worst(part="chosen", corner="tt", level=FULL, shape=shape, tone=COHERENT)),
                      f"{grid.spread(part='chosen', corner='tt', shape=shape):.3f}"))
    parts.append(GRID_INTRO.format(
        tones=", ".join(f"{tone:g}" for tone in TONES[1:]), phases=PHASES, starts=len(STARTS),
        warm=study.WARM_STEPS / loop.CLOCK / 2 * 1e3, **figures) + rst_table(
        ("waveform", "crest factor as sampled", *(f"{level * 1e3:g} mV" for level in LEVELS),
         "200 mV at 1 kHz", "halves"), crest))

    # corners: the overload threshold of each corner against the peak of v2
    corner_rows = []
    for corner, threshold in loop.THRESHOLDS.items():
        corner_rows.append((corner, f"{threshold:.3f}", f"{grid.peak('peak_v2', part='chosen', corner=corner):.3f}",
                            f"{grid.peak('rectifier', part='chosen', corner=corner):.4f}",
                            signed(grid.worst(part="chosen", corner=corner, level=FULL))))
    parts.append(CORNER_INTRO.format(starts=len(QUICK_STARTS)) + rst_table(
        ("corner", "threshold V", "v2 peak V", "rectifier share", "worst at 200 mV % FS"), corner_rows))

    # mismatch draws
    mismatch = []
    for shape in SHAPES[1:]:
        per_draw = [grid.worst(part="draws", draw=draw, shape=shape) for draw in range(1, DRAWS + 1)]
        tone_rows = [draws.worst(part="draws", draw=draw, shape=shape)
                     for draw in range(DRAWS + 1, DRAWS + 1 + TONE_DRAWS)]
        mismatch.append((shape, signed(np.mean(per_draw)), f"{np.std(per_draw):.3f}", signed(study.worst(per_draw)),
                         signed(study.worst(tone_rows))))
    worst_tones = sorted({label["tone"] for label in draws.labels})
    parts.append(MISMATCH_INTRO.format(draws=DRAWS, tone_draws=TONE_DRAWS, starts=len(STARTS),
                                       tones=" and ".join(f"{tone:g}" for tone in worst_tones)) + rst_table(
        ("waveform", "mean of draws % FS", "spread % FS", f"worst of {DRAWS} draws % FS",
         f"worst of {TONE_DRAWS} draws, two tones % FS"), mismatch))

    # beside the row: 500 Hz and 2 kHz
    side = [(f"{tone:g} Hz", signed(grid.worst(part="side", tone=tone)),
             case_name(grid.where(part="side", tone=tone)).split(",")[0],
             f"{grid.spread(part='side', tone=tone):.3f}") for tone in SIDE_TONES]
    parts.append(SIDE_INTRO + rst_table(("input", "worst % FS", "waveform", "halves % FS"), side))

    # sensitivity of the chosen loop to what the drawing can give
    sensitivity = []
    for name, params in sensitivity_loops():
        selection = full_scale_rows(name, params)
        sensitivity.append((name, signed(grid.worst(**selection)), case_name(grid.where(**selection)),
                            f"{grid.spread(**selection):.3f}", f"{grid.peak('peak_v1', **selection):.3f}",
                            f"{grid.peak('peak_v2', **selection):.3f}"))
    parts.append(SENSITIVITY_INTRO.format(starts=len(QUICK_STARTS), drawn=drawn_summary(DRAWN)) + rst_table(
        ("loop", "worst % FS", "case", "halves % FS", "v1 peak V", "v2 peak V"), sensitivity))

    # the attempts
    attempts = []
    for attempt, name, params in ATTEMPTS:
        selection = full_scale_rows(name, params)
        sharp = tuple(s for s in SHAPES[1:] if not s.endswith("_30k"))
        filtered = tuple(s for s in SHAPES if s.endswith("_30k"))
        attempts.append((attempt, name, signed(grid.worst(**selection)),
                         signed(grid.worst(shape=sharp, **selection)), signed(grid.worst(shape=filtered, **selection)),
                         signed(float(np.mean(grid.deviation[grid.rows(shape=filtered, **selection)]))),
                         f"{grid.spread(**selection):.3f}", f"{grid.peak('peak_v1', **selection):.3f}",
                         f"{grid.peak('peak_v2', **selection):.3f}", f"{grid.peak('rectifier', **selection):.4f}"))
    parts.append(ATTEMPT_INTRO.format(starts=len(QUICK_STARTS)) + rst_table(
        ("attempt", "loop", "worst % FS", "sharp % FS", "30 kHz % FS", "30 kHz mean % FS", "halves % FS",
         "v1 peak V", "v2 peak V", "rectifier share"), attempts))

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
        ("corner", *(f"y at {mark * 1e3:.0f} ms, mV" for mark in RECOVERY_MARKS), "rectifier share"),
        [(corner, *(f"{mark * 1e3:.1f}" for mark in row), f"{value:.4f}")
         for corner, row, value in zip(loop.THRESHOLDS, marks, recovery_share)]))

    parts.append(STEP_INTRO + rst_table(("figure", "value"), [
        ("corner from the 5 % step at 100 mVrms", f"{steps['corner']:.2f} Hz"),
        ("corner from 2 cL x 512 kHz / (4 pi C_avg)", f"{loop.corner(CHOSEN):.2f} Hz"),
        ("100 to 50 mVrms, within 0.1 % FS (0.2 mV)", f"{steps['settle_fs'] * 1e3:.0f} ms"),
        ("100 to 50 mVrms, within 1 % of reading (0.5 mV)", f"{steps['settle_reading'] * 1e3:.0f} ms"),
    ]))

    parts.append(SOURCE.format(rows=rows, crest=crest_seconds, seconds=seconds, workers=study.workers()))
    return "\n\n".join(parts) + "\n"


TITLE = """.. generated by model/loop_choice.py; do not edit

Loop choice
==========="""

CHOICE = """The converter uses the double-sampled second-order loop below.
Copies A and B alternate, so the comparators decide 512 thousand times a second on the 256 kHz clock,
and each decision steers the reference and the multiplying DAC of its own copy with the same sample of x.

{table}

The dither is binary and scales with y, so its share of the quantizer step is the same at every level.
Copy B's bit from stage 14 is copy A's bit of the next cycle, so the dither changes once a cycle.
In rectifier mode the v1, v2 and dither capacitors leave the adder, so that the comparator sees x alone.

The worst deviation from the sine reading is {matched:+.3f} % FS on the matched crest grid ({matched_case})
and {draws:+.3f} % FS over the mismatch draws, {verdict} the specification's 0.2 % FS.
The plan's target of 0.1 % FS for the ideal loop is not met. The error of a reading is the sum over the
window of the loop's residue times the input's change, and for sharp crest-factor-3 pulses its random part
alone is about 0.05 % FS (one sigma, the estimate of the note "Crest grid attempts") in a {window:.0f} s
window; the worst of several thousand rows is near four sigma. Three attempts on the dither, the adder and the integrators (below, and the note
"Crest grid attempts") moved the worst case between {low:.2f} and {high:.2f} % FS and none reached 0.1 % FS.
The chosen loop keeps the previous loop's NTF and its ratios of x to v1 and to the dither, which null the
bias of the coherent square and of the 30 kHz shapes, and scales both integrators down into the plan's swing
of 0.3 V a side: v1 peaks at {v1:.3f} V and v2 at {v2:.3f} V, below the overload threshold of every corner.
The longest window's halves differ by up to {spread:.3f} % FS."""

GRID_INTRO = """Crest grid
----------

Each case starts at y equal to the settled value with both CI sets preset to y, runs {warm:.0f} ms to warm up,
and is read over {window:.0f} s as y_mean times the square root of the DAC charge over the reference charge.
The error of a reading is the reading less the rms of its own samples over the same window, and the deviation
is that error less the mean error of the sine at the same level and tone, in % of the 200 mV full scale.
The tones are 1 kHz, coherent with the clock, and {tones} Hz; each runs at {phases} input phases a quarter
sample apart and from {starts} start states of the dither register.
The pulse trains have a crest factor of 3 on a fine grid, sharp and through a 30 kHz pole; the sampled crest
factor column gives the range over the tones and phases at 200 mV. The truncated sine is a sine switched on
at 107 degrees of each half period, crest factor 2.41 ("A CMOS Delta-Sigma True RMS Converter", Section VI).
The clipped sine is clipped at half its peak and keeps a crest factor of 1.13.
Each level column is the worst over tones, phases and starts; the halves column is the largest difference
between the readings of a window's two halves over every level, in % FS.
The worst case of the matched grid is {matched:+.3f} % FS ({matched_case}).
All figures come from the bit-true loop, matched copies, overload threshold of tt, run by model/loop_choice.py.

"""

CORNER_INTRO = """Overload threshold at the corners
---------------------------------

The threshold of each corner is 7/4 (VCM - VCMI) from the schematic's vref bench.
The tt row is the 200 mV part of the crest grid; the ss_cold and ff_hot rows run the same cases from
{starts} start states. The v2 peak is over every level at tt and over 200 mV at the other corners.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

MISMATCH_INTRO = """Mismatch
--------

Each draw gives every capacitor of each copy its own value from the kit's MIM mismatch,
0.094 % for one 5 um unit over the square root of the branch's units.
The coherent rows run {draws} draws at 200 mVrms and 1 kHz, each over every phase and {starts} start states.
The last column runs {tone_draws} further draws at {tones} Hz, the non-coherent tones on which the matched grid
reads worst.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

SIDE_INTRO = """Beside the row: 500 Hz and 2 kHz
--------------------------------

The same waveforms at 200 mVrms, coherent, matched, every phase and start state. They are printed beside the
row and are not part of it.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

SENSITIVITY_INTRO = """Sensitivity to the drawing
--------------------------

The chosen loop with int1's coefficient from the schematic's value down to 15 % less (extra capacitance
across the integrating capacitor), and each adder weight 3 % either way, at 200 mVrms over every tone and
phase and {starts} start states. The last row takes every capacitor of the divider from the extraction
of the drawn core (model/core_coefficients.toml, written by layout/coefficients.py): {drawn}.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

ATTEMPT_INTRO = """Attempts
--------

Attempt 1 changes the dither's size and the adder's weights, attempt 2 the dither's spectrum (a new bit every
phase from one stage, or an independent register, x^15 + x^4 + 1, for copy B), attempt 3 the integrators'
scaling. Row 0 is the loop before this study. Each row runs 200 mVrms over every waveform, tone and phase from
{starts} start states, matched. The 30 kHz mean column is the mean deviation of the filtered shapes, the part
of the error that the input weight moves.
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

A 200 mVrms, 1 kHz sine starts with y = 0.9 V, with the overload threshold of each corner.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

STEP_INTRO = """Averaging corner and settling
-----------------------------

The corner comes from the 63 % point of y, averaged over each millisecond, after the input steps from
100 to 105 mVrms at the settled y, over 4 input phases.
The settling time is the time after which y, averaged over each millisecond, stays within the tolerance
after a step from 100 to 50 mVrms.
All figures come from the bit-true loop, run by model/loop_choice.py.

"""

SOURCE = """Source
------

You can make these figures again with ``make loop``, which runs ``python3 model/loop_choice.py``.
The crest runs hold {rows} rows of the bit-true loop and took {crest:.0f} s here on {workers} workers,
and the whole script {seconds:.0f} s."""


if __name__ == "__main__":
    main()
