"""Bit-true model of the double-sampled rms loop."""
import dataclasses
import functools
import os
import tomllib

import numba
import numpy as np

UNIT = 53e-15
CLOCK = 256e3
IDCT_UNITS = 7.8e-12 / UNIT
LFSR_STAGES = 15
LFSR_PERIOD = 2 ** LFSR_STAGES - 1
UNIT_MISMATCH = 0.0047 / 5
BRANCHES = ("int1_input", "int1_reference", "int2_input", "dac", "idct", "dither")

# overload threshold 7/4 (VCM - VCMI) from the vref bench at each corner (schematic, signoff sim)
THRESHOLDS = {"tt": 0.6928, "ss_cold": 0.6337, "ff_hot": 0.7604}

# the drawn core's capacitors, from its extraction (layout/coefficients.py)
CORE_COEFFICIENTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "core_coefficients.toml")
CORE_SHARED = ("int1_integrating", "int2_integrating", "wx", "w1", "w2", "adder_parasitic")
CORE_COPY = ("int1_input", "int1_reference", "int2_input", "dither")

# primitive feedback taps of 15-stage registers: x^15 + x^14 + 1 is the circuit's
FEEDBACK = {"x^15 + x^14 + 1": (14, 15), "x^15 + x^4 + 1": (4, 15)}


@dataclasses.dataclass(frozen=True)
class Copy:
    # switched capacitors of one copy, Cu per side
    int1_input: float = 4.0
    int1_reference: float = 20.0
    int2_input: float = 2.0
    dac: float = 119.0
    idct: float = IDCT_UNITS
    dither: float = 4.0


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    # copies alternate phase by phase; one copy is the single-sampled loop
    copies: tuple = (Copy(), Copy())
    int1_integrating: float = 34.0
    int2_integrating: float = 11.0
    c_avg: float = 16.4e-9

    # adder weights in Cu; the comparator node adds its own parasitic
    wx: float = 3.0
    w1: float = 17.0
    w2: float = 46.0
    adder_parasitic: float = 2.0

    # dither: "register" steps once a cycle and copy c takes stage taps[c];
    # "slow" steps once every dither_hold phases and every copy takes stage taps[0];
    # "registers" gives copy B a register of its own with the second feedback
    dither_source: str = "register"
    taps: tuple = (15, 14)
    dither_hold: int = 1
    dither_start: int = 0

    # rectifier mode while abs(v2) > max(threshold, alpha K y) at the end of p2; the comparator then sees x alone
    threshold: float = THRESHOLDS["tt"]
    threshold_alpha: float = 0.0
    hold_cycles: int = 32

    # comparator offset, volts at the adder node
    offset: float = 0.0

    @property
    def k(self):
        return self.copies[0].int1_reference / self.copies[0].int1_input

    @property
    def rate(self):
        return CLOCK * len(self.copies)


SINGLE = LoopParameters(copies=(Copy(dither=0.0, dac=100.0),), c_avg=8.2e-9, taps=(15,))


def drawn_core(path=CORE_COEFFICIENTS, base=None):
    """base (the schematic's loop) with the capacitors of the drawn core's extraction."""
    with open(path, "rb") as handle:
        values = tomllib.load(handle)
    base = base or LoopParameters()
    names = [chr(ord("a") + c) for c in range(len(base.copies))]
    shared, copies = values.get("loop", {}), values.get("copy", {})
    wrong = [] if set(shared) == set(CORE_SHARED) else ["loop"]
    wrong += [f"copy.{n}" for n in names if set(copies.get(n, {})) != set(CORE_COPY)]
    if wrong:
        raise ValueError(f"{path}: {', '.join(wrong)} does not hold exactly the drawn core's fields")
    return dataclasses.replace(base, copies=tuple(dataclasses.replace(copy, **copies[n])
                                                  for copy, n in zip(base.copies, names)), **shared)


@dataclasses.dataclass
class LoopRecord:
    y: np.ndarray            # y at the start of each step, plus the final value
    q_dac: np.ndarray        # charge from the filter into the averaging node per step
    q_ref: np.ndarray        # charge taken by the reference and dither capacitors per step
    bits: np.ndarray
    v1: np.ndarray           # integrator outputs after each step's transfer
    v2: np.ndarray
    rectifier: np.ndarray    # step ran in rectifier mode
    state: dict              # everything needed to continue the run


def mismatched(params, seed):
    """Copy of params whose every copy has its own capacitors drawn from the kit's MIM mismatch."""
    rng = np.random.default_rng(seed)
    copies = []
    for copy in params.copies:
        values = {}
        for branch in BRANCHES:
            units = getattr(copy, branch)
            values[branch] = units * (1 + rng.normal() * UNIT_MISMATCH / np.sqrt(max(units, 1.0)))
        copies.append(Copy(**values))
    return dataclasses.replace(params, copies=tuple(copies))


@functools.lru_cache(maxsize=None)
def lfsr_first_stage(feedback="x^15 + x^14 + 1"):
    """Stage 1 of a 15-stage register over one period from the seed 1000...0."""
    first, second = FEEDBACK[feedback]
    bits = np.zeros(LFSR_PERIOD + LFSR_STAGES, dtype=np.int8)
    bits[LFSR_STAGES - 1] = 1
    for n in range(LFSR_STAGES - 1, LFSR_PERIOD + LFSR_STAGES - 1):
        bits[n + 1] = bits[n + 1 - first] ^ bits[n + 1 - second]
    return bits[LFSR_STAGES - 1:LFSR_STAGES - 1 + LFSR_PERIOD]


def lfsr_stage(stage, cycles, feedback="x^15 + x^14 + 1"):
    """Bit of one stage at each clock cycle from the seed; stage k lags stage 1 by k - 1 cycles."""
    return lfsr_first_stage(feedback)[(np.asarray(cycles) - stage + 1) % LFSR_PERIOD]


@functools.lru_cache(maxsize=None)
def dither_sequence(source, taps, copies, hold=1):
    """Dither sign of every step over one period of the source, and the steps per register cycle."""
    cycles = np.arange(LFSR_PERIOD)
    if source == "slow":
        return np.repeat(2 * lfsr_stage(taps[0], cycles).astype(np.int8) - 1, hold), hold
    if source not in ("register", "registers"):
        raise ValueError(f"unknown dither source {source!r}")
    circuit, second = FEEDBACK
    signs = np.empty(LFSR_PERIOD * copies, dtype=np.int8)
    for c in range(copies):
        feedback = second if source == "registers" and c == 1 else circuit
        signs[c::copies] = 2 * lfsr_stage(taps[c], cycles, feedback) - 1
    return signs, copies


# columns of the per-copy and per-row coefficient arrays
A1X, A1R, A2, DAC, IDCT, REF, CD = range(7)
WX, W1, W2, PAR, NODE, THRESHOLD, ALPHA, HOLD, OFFSET = range(9)
# columns of the state: y, v1, v2, steps left in rectifier mode, then one CI set a copy
Y, V1, V2, LEFT, CI = range(5)


def prepare(params, rows=1):
    """Per-row arrays for run(), from one LoopParameters or one per row."""
    if isinstance(params, LoopParameters):
        params = [params] * rows
    counts = {len(p.copies) for p in params}
    if len(counts) != 1:
        raise ValueError("every row needs the same number of copies")
    copies = counts.pop()

    per_copy = np.empty((len(params), copies, 7))
    per_row = np.empty((len(params), 9))
    sequences, seq_id, seq_start = [], np.empty(len(params), dtype=np.int64), np.empty(len(params), dtype=np.int64)
    keys = {}
    for r, p in enumerate(params):
        for c, copy in enumerate(p.copies):
            per_copy[r, c] = (copy.int1_input / p.int1_integrating, copy.int1_reference / p.int1_integrating,
                              copy.int2_input / p.int2_integrating, copy.dac * UNIT, copy.idct * UNIT,
                              copy.int1_reference * UNIT, copy.dither)
        per_row[r] = (p.wx, p.w1, p.w2, p.adder_parasitic, 2 * p.c_avg, p.threshold, p.threshold_alpha * p.k,
                      p.hold_cycles * copies, p.offset)
        key = (p.dither_source, tuple(p.taps), copies, p.dither_hold)
        if key not in keys:
            keys[key] = len(sequences)
            sequences.append(dither_sequence(*key))
        seq_id[r] = keys[key]
        signs, per_cycle = sequences[keys[key]]
        seq_start[r] = (p.dither_start * per_cycle) % len(signs)

    length = max(len(signs) for signs, _ in sequences)
    table = np.zeros((len(sequences), length), dtype=np.int8)
    for i, (signs, _) in enumerate(sequences):
        table[i, :len(signs)] = signs
    return {"copies": copies, "rows": len(params), "per_copy": per_copy, "per_row": per_row,
            "signs": table, "sign_length": np.array([len(s) for s, _ in sequences], dtype=np.int64),
            "seq_id": seq_id, "seq_start": seq_start}


def as_rows(values, rows):
    return np.broadcast_to(np.asarray(values, dtype=float), (rows,)).copy()


def initial_state(bank, y0=0.0, ci0=None, v1_0=0.0, v2_0=0.0, hold0=0):
    """Start state after rst; every CI set follows y unless ci0 is given."""
    rows, copies = bank["rows"], bank["copies"]
    values = np.empty((rows, CI + copies))
    values[:, Y] = as_rows(y0, rows)
    values[:, V1] = as_rows(v1_0, rows)
    values[:, V2] = as_rows(v2_0, rows)
    values[:, LEFT] = as_rows(hold0, rows)
    values[:, CI:] = (values[:, Y] if ci0 is None else as_rows(ci0, rows))[:, None]
    return {"values": values, "step": 0}


@numba.njit(inline="always")
def advance(state, per_copy, per_row, x, sign, c, last):
    """One phase of copy c for one row; returns q_dac, q_ref, the bit and whether rectifier mode held."""
    y, v1, v2 = state[Y], state[V1], state[V2]
    wx, w1, w2, parasitic = per_row[WX], per_row[W1], per_row[W2], per_row[PAR]
    a1x, a1r, a2, dac, idct, ref, cd = (per_copy[c, A1X], per_copy[c, A1R], per_copy[c, A2], per_copy[c, DAC],
                                        per_copy[c, IDCT], per_copy[c, REF], per_copy[c, CD])

    # adder: rectifier mode resets the integrators and leaves the comparator x alone
    holding = state[LEFT] > 0
    if holding:
        v1 = 0.0
        v2 = 0.0
        u = wx * x / (wx + parasitic)
        q_dither = cd * y * (1 - cd / (w1 + w2 + cd))
    else:
        u = (wx * x + w1 * v1 + w2 * v2 + cd * sign * y) / (wx + w1 + w2 + cd + parasitic)
        q_dither = cd * (y - sign * u)
    d = 1.0 if u + per_row[OFFSET] >= 0 else -1.0

    # averaging node: reference and dither take their charge at y while this copy's CI set shares
    q_ref = ref * y + q_dither * UNIT
    node = per_row[NODE]
    y_next = (node * y - q_ref + idct * state[CI + c]) / (node + idct)
    q_dac = (y_next - y) * node + q_ref
    state[CI + c] = y_next + dac / idct * x * d

    # transfer of the same copy and the same sample
    v2 += a2 * v1
    v1 += a1x * x - a1r * y * d
    state[Y], state[V1], state[V2] = y_next, v1, v2

    # overload check once a cycle, at the end of p2
    state[LEFT] = max(state[LEFT] - 1, 0.0)
    if last and abs(v2) > max(per_row[THRESHOLD], per_row[ALPHA] * y):
        state[LEFT] = per_row[HOLD]
    return q_dac, q_ref, d, holding


@numba.njit
def dither_sign(signs, sign_length, seq_id, seq_start, step):
    return signs[seq_id, (step + seq_start) % sign_length[seq_id]]


@numba.njit
def run_rows(x, first, values, per_copy, per_row, signs, sign_length, seq_id, seq_start,
             y_out, q_dac_out, q_ref_out, bits_out, v1_out, v2_out, rectifier_out):
    rows, steps = x.shape
    copies = per_copy.shape[1]
    for r in range(rows):
        state = values[r]
        for j in range(steps):
            n = first + j
            c = n % copies
            sign = dither_sign(signs, sign_length, seq_id[r], seq_start[r], n)
            y_out[r, j] = state[Y]
            q_dac, q_ref, d, holding = advance(state, per_copy[r], per_row[r], x[r, j], sign, c, c == copies - 1)
            q_dac_out[r, j] = q_dac
            q_ref_out[r, j] = q_ref
            bits_out[r, j] = d
            v1_out[r, j] = state[V1]
            v2_out[r, j] = state[V2]
            rectifier_out[r, j] = holding
        y_out[r, steps] = state[Y]


def run(params, x, y0=0.0, ci0=None, state=None):
    """Run rows of input samples x (rows, steps), one step a phase, from y0 or from a state."""
    x = np.ascontiguousarray(np.atleast_2d(np.asarray(x, dtype=float)))
    rows, steps = x.shape
    bank = params if isinstance(params, dict) else prepare(params, rows)
    if state is None:
        state = initial_state(bank, y0, ci0)
    values = state["values"].copy()
    out = {name: np.empty((rows, steps)) for name in ("q_dac", "q_ref", "bits", "v1", "v2")}
    y = np.empty((rows, steps + 1))
    rectifier = np.empty((rows, steps), dtype=np.bool_)
    run_rows(x, state["step"], values, bank["per_copy"], bank["per_row"], bank["signs"], bank["sign_length"],
             bank["seq_id"], bank["seq_start"], y, out["q_dac"], out["q_ref"], out["bits"], out["v1"], out["v2"],
             rectifier)
    return LoopRecord(y=y, q_dac=out["q_dac"], q_ref=out["q_ref"], bits=out["bits"].astype(np.int8),
                      v1=out["v1"], v2=out["v2"], rectifier=rectifier,
                      state={"values": values, "step": state["step"] + steps})


def implied_rms(record, start, stop):
    """Reading y_mean*sqrt(Q_dac/Q_ref) over steps [start, stop) per row."""
    y_mean = record.y[:, start:stop].mean(axis=1)
    ratio = record.q_dac[:, start:stop].sum(axis=1) / record.q_ref[:, start:stop].sum(axis=1)
    return y_mean * np.sqrt(ratio)


def drive_ratio(params, record, x, steps):
    """Charge into C_avg as a share of the full-wave rectified drive c_M*abs(x), summed over copies."""
    x = np.atleast_2d(x)[:, :steps]
    dac = np.array([copy.dac for copy in params.copies]) * UNIT
    drive = (dac[np.arange(steps) % len(params.copies)] * np.abs(x)).sum(axis=1)
    net = record.q_dac[:, :steps].sum(axis=1) - record.q_ref[:, :steps].sum(axis=1)
    return net / drive


def reference_load(params):
    """Charge taken from the pins per volt of y and per transfer, in Cu: reference plus dither less its adder share."""
    copy = params.copies[0]
    total = params.wx + params.w1 + params.w2 + copy.dither + params.adder_parasitic
    return copy.int1_reference + copy.dither * (1 - copy.dither / total)


def ntf_denominator(params):
    """Coefficients in z^-1 of the NTF denominator, NTF = (1 - z^-1)^2 / D, quantizer gain 1 against K*y*d."""
    a1 = params.copies[0].int1_input / params.int1_integrating
    a2 = params.copies[0].int2_input / params.int2_integrating
    return (1.0, a1 * params.w1 / params.wx - 2, 1 - a1 * params.w1 / params.wx + a1 * a2 * params.w2 / params.wx)


def corner(params):
    """Small-signal averaging corner in Hz: 2 cL_eff per volt a transfer, one transfer a step."""
    load = reference_load(params) * UNIT
    return 2 * load * params.rate / (2 * np.pi * 2 * params.c_avg)
