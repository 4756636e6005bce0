"""Bit-true model of the double-sampled rms loop."""
import dataclasses
import functools

import numpy as np

UNIT = 53e-15
CLOCK = 256e3
IDCT_UNITS = 7.8e-12 / UNIT
LFSR_STAGES = 15
LFSR_PERIOD = 2 ** LFSR_STAGES - 1
UNIT_MISMATCH = 0.0047 / 5
BRANCHES = ("int1_input", "int1_reference", "int2_input", "dac", "idct")


@dataclasses.dataclass(frozen=True)
class Copy:
    # switched capacitors of one copy, Cu per side
    int1_input: float = 4.0
    int1_reference: float = 20.0
    int2_input: float = 4.0
    dac: float = 100.0
    idct: float = IDCT_UNITS


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    # copies alternate phase by phase; one copy is the single-sampled loop
    copies: tuple = (Copy(), Copy())
    int1_integrating: float = 24.0
    int2_integrating: float = 8.0
    c_avg: float = 16.4e-9

    # adder weights and dither capacitor, Cu
    wx: float = 1.0
    w1: float = 6.0
    w2: float = 6.0
    dither: float = 0.0
    taps: tuple = (15, 8)

    # uniform comparator dither as a share of the 2 K y quantizer step
    uniform_dither: float = 0.0
    seed: int = 0

    # rectifier mode while abs(v2) > max(threshold, alpha K y) at the end of p2; the comparator then sees x alone
    threshold: float = 0.1
    threshold_alpha: float = 0.5
    hold_cycles: int = 32

    # comparator offset, volts at the adder node
    offset: float = 0.0

    @property
    def k(self):
        return self.copies[0].int1_reference / self.copies[0].int1_input

    @property
    def rate(self):
        return CLOCK * len(self.copies)


SINGLE = LoopParameters(copies=(Copy(),), c_avg=8.2e-9)


@dataclasses.dataclass
class LoopRecord:
    y: np.ndarray            # y at the start of each step, plus the final value
    q_dac: np.ndarray        # charge from the filter into the averaging node per step
    q_ref: np.ndarray        # charge taken by the reference capacitors per step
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
            values[branch] = units * (1 + rng.normal() * UNIT_MISMATCH / np.sqrt(units))
        copies.append(Copy(**values))
    return dataclasses.replace(params, copies=tuple(copies))


@functools.lru_cache(maxsize=None)
def lfsr_first_stage():
    """Stage 1 of x^15 + x^14 + 1 over one period from the seed 1000...0."""
    bits = np.zeros(LFSR_PERIOD + LFSR_STAGES, dtype=np.int8)
    bits[LFSR_STAGES - 1] = 1
    for n in range(LFSR_STAGES - 1, LFSR_PERIOD + LFSR_STAGES - 1):
        bits[n + 1] = bits[n - 13] ^ bits[n - 14]
    return bits[LFSR_STAGES - 1:LFSR_STAGES - 1 + LFSR_PERIOD]


def lfsr_stage(stage, cycles):
    """Bit of one stage at each clock cycle from the seed; stage k lags stage 1 by k - 1 cycles."""
    return lfsr_first_stage()[(np.asarray(cycles) - stage + 1) % LFSR_PERIOD]


def prepare(params, rows=1):
    """Per-row arrays for run(), from one LoopParameters or one per row."""
    if isinstance(params, LoopParameters):
        params = [params] * rows
    counts = {len(p.copies) for p in params}
    if len(counts) != 1:
        raise ValueError("every row needs the same number of copies")

    def column(getter):
        return np.array([getter(p) for p in params], dtype=float)

    copies = counts.pop()
    bank = {"copies": copies, "rows": len(params), "seed": params[0].seed}
    for name, branch, scale in (("int1_input", "int1_input", "int1_integrating"),
                                ("int1_reference", "int1_reference", "int1_integrating"),
                                ("int2_input", "int2_input", "int2_integrating")):
        bank[name] = np.array([column(lambda p: getattr(p.copies[c], branch) / getattr(p, scale))
                               for c in range(copies)])
    for name in ("dac", "idct"):
        bank[name] = np.array([column(lambda p: getattr(p.copies[c], name) * UNIT) for c in range(copies)])
    bank["load"] = np.array([column(lambda p: p.copies[c].int1_reference * UNIT) for c in range(copies)])
    bank["taps"] = np.array([[p.taps[c] for p in params] for c in range(copies)], dtype=int)
    for name in ("wx", "w1", "w2", "dither", "offset", "threshold"):
        bank[name] = column(lambda p: getattr(p, name))
    bank["node"] = column(lambda p: 2 * p.c_avg)
    bank["uniform"] = column(lambda p: p.uniform_dither * p.k)
    bank["alpha"] = column(lambda p: p.threshold_alpha * p.k)
    bank["hold"] = np.array([p.hold_cycles * copies for p in params], dtype=int)
    bank["normal_total"] = bank["wx"] + bank["w1"] + bank["w2"] + bank["dither"]
    bank["rectifier_total"] = bank["wx"]
    return bank


def as_rows(values, rows):
    return np.broadcast_to(np.asarray(values, dtype=float), (rows,)).copy()


def initial_state(bank, y0=0.0, ci0=None, v1_0=0.0, v2_0=0.0, hold0=0):
    """Start state after rst; both CI sets follow y unless ci0 is given."""
    rows, copies = bank["rows"], bank["copies"]
    y = as_rows(y0, rows)
    ci = np.array([y.copy() if ci0 is None else as_rows(ci0, rows) for _ in range(copies)])
    return {
        "y": y, "ci": ci, "v1": as_rows(v1_0, rows), "v2": as_rows(v2_0, rows),
        "hold": np.broadcast_to(np.asarray(hold0, dtype=int), (rows,)).copy(),
        "step": 0, "rng": np.random.default_rng(bank["seed"]),
    }


def dither_signs(bank, first, steps):
    """+1 or -1 per step and row from the LFSR stage of the step's copy."""
    step = first + np.arange(steps)
    taps = bank["taps"][step % bank["copies"]]
    return 2.0 * lfsr_stage(taps, (step // bank["copies"])[:, None]) - 1.0


def run(params, x, y0=0.0, ci0=None, state=None):
    """Run rows of input samples x (rows, steps), one step a phase, from y0 or from a state."""
    x = np.atleast_2d(np.asarray(x, dtype=float))
    rows, steps = x.shape
    bank = params if isinstance(params, dict) else prepare(params, rows)
    if state is None:
        state = initial_state(bank, y0, ci0)
    y, v1, v2, hold = (state[key].copy() for key in ("y", "v1", "v2", "hold"))
    ci = state["ci"].copy()
    first, rng = state["step"], state["rng"]
    copies = bank["copies"]

    samples = np.ascontiguousarray(x.T)
    signs = dither_signs(bank, first, steps) * bank["dither"]
    if bank["uniform"].any():
        signs = signs + rng.uniform(-1.0, 1.0, (steps, rows)) * bank["uniform"] * bank["wx"]
    out = {name: np.empty((steps, rows)) for name in ("y", "q_dac", "q_ref", "v1", "v2")}
    bits = np.empty((steps, rows))
    rectifier = np.empty((steps, rows), dtype=bool)

    # node share y_next = keep*y + take*ci, folded per copy
    node, idct, load = bank["node"], bank["idct"], bank["load"]
    per_copy = list(zip((node - load) / (node + idct), idct / (node + idct), load, bank["int1_input"],
                        bank["int1_reference"], bank["int2_input"], bank["dac"] / idct))
    wx, w1, w2 = bank["wx"], bank["w1"], bank["w2"]
    offset_normal = bank["offset"] * bank["normal_total"]
    offset_rectifier = bank["offset"] * bank["rectifier_total"]
    threshold, alpha, hold_steps = bank["threshold"], bank["alpha"], bank["hold"]
    y_out, q_dac_out, q_ref_out, v1_out, v2_out = (out[name] for name in ("y", "q_dac", "q_ref", "v1", "v2"))
    u = np.empty(rows)
    scratch = np.empty(rows)

    for j in range(steps):
        c = (first + j) % copies
        keep, take, load_c, int1_input, int1_reference, int2_input, packet = per_copy[c]
        xj = samples[j]
        ci_c = ci[c]
        y_out[j] = y

        # averaging node: this copy's CI set shares while its reference takes y
        y_next = keep * y
        y_next += take * ci_c
        q_ref = q_ref_out[j]
        np.multiply(load_c, y, out=q_ref)
        np.subtract(y_next, y, out=scratch)
        scratch *= node
        np.add(scratch, q_ref, out=q_dac_out[j])
        ci_c[:] = y_next

        # rectifier reset and decision
        holding = hold > 0
        rectifier[j] = holding
        np.multiply(signs[j], y, out=u)
        u += wx * xj
        u += offset_normal
        u += w1 * v1
        u += w2 * v2
        if holding.any():
            v1[holding] = 0.0
            v2[holding] = 0.0
            u[holding] = (wx * xj + offset_rectifier)[holding]
        d = bits[j]
        np.copysign(1.0, u, out=d)

        # transfer of the same copy and the same sample
        v2 += int2_input * v1
        np.multiply(y, d, out=scratch)
        scratch *= int1_reference
        v1 -= scratch
        v1 += int1_input * xj
        np.multiply(xj, d, out=scratch)
        scratch *= packet
        ci_c += scratch
        v1_out[j] = v1
        v2_out[j] = v2

        # overload check once a cycle, at the end of p2
        hold -= 1
        np.maximum(hold, 0, out=hold)
        if c == copies - 1:
            over = np.abs(v2) > np.maximum(threshold, alpha * y)
            hold[over] = hold_steps[over]
        y = y_next

    record = LoopRecord(
        y=np.vstack([out["y"], y]).T, q_dac=out["q_dac"].T, q_ref=out["q_ref"].T, bits=bits.T.astype(np.int8),
        v1=out["v1"].T, v2=out["v2"].T, rectifier=rectifier.T,
        state={"y": y, "ci": ci, "v1": v1, "v2": v2, "hold": hold, "step": first + steps, "rng": rng})
    return record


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


def swings(record, start=0):
    """Peak abs(v1) and abs(v2) per row from step start on."""
    return np.abs(record.v1[:, start:]).max(axis=1), np.abs(record.v2[:, start:]).max(axis=1)


def ntf_denominator(params):
    """Coefficients in z^-1 of the NTF denominator, NTF = (1 - z^-1)^2 / D, quantizer gain 1 against K*y*d."""
    a1 = params.copies[0].int1_input / params.int1_integrating
    a2 = params.copies[0].int2_input / params.int2_integrating
    return (1.0, a1 * params.w1 / params.wx - 2, 1 - a1 * params.w1 / params.wx + a1 * a2 * params.w2 / params.wx)


def corner(params):
    """Small-signal averaging corner in Hz: 2 cL per volt a transfer, one transfer a step."""
    load = np.mean([copy.int1_reference for copy in params.copies]) * UNIT
    return 2 * load * params.rate / (2 * np.pi * 2 * params.c_avg)
