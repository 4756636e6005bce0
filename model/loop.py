"""Bit-true model of the delta-sigma rms loop."""
import dataclasses

import numpy as np

UNIT = 53e-15
CLOCK = 256e3


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    # integrator and adder coefficients
    a1: float = 4 / 24
    a2: float = 0.5
    wx: float = 1.0
    w1: float = 6.0
    w2: float = 6.0
    k: float = 5.0

    # capacitors, farads; c_avg sits across both pins, the others are per side
    c_l: float = 20 * UNIT
    c_m: float = 100 * UNIT
    c_i: float = 7.5e-12
    c_avg: float = 4.1e-9

    # rectifier mode; threshold on |v2|, rising as max(threshold, alpha*k*y) when alpha > 0
    threshold: float = 0.5
    threshold_alpha: float = 0.0
    hold_cycles: int = 32
    disconnect_in_rectifier: bool = True

    # comparator, volts at its input
    offset: float = 0.0
    dither_rms: float = 0.0
    seed: int = 0

    # multiplicand x[n + delay] paired with d[n]
    multiplicand_delay: int = 0

    # optional integrator output clip, volts differential
    swing_limit: float = 0.0


@dataclasses.dataclass
class LoopRecord:
    y: np.ndarray            # y at the start of each cycle, plus the final value
    q_dac: np.ndarray        # charge from the filter into the averaging node per cycle
    q_ref: np.ndarray        # charge taken by the reference capacitors per cycle
    bits: np.ndarray
    v1: np.ndarray           # integrator outputs at the end of each p2
    v2: np.ndarray
    rectifier: np.ndarray    # cycle ran in rectifier mode
    packet: np.ndarray       # DAC packet c_m*x*d placed on CI per cycle
    state: dict              # final y, ci, v1, v2, hold to continue a run


def as_rows(values, rows):
    return np.broadcast_to(np.asarray(values, dtype=float), (rows,)).copy()


def overload_threshold(params, y):
    if params.threshold_alpha > 0:
        return np.maximum(params.threshold, params.threshold_alpha * params.k * y)
    return np.full_like(y, params.threshold)


def multiplicands(params, x, lookahead=None):
    # one clock late pairs x[n+1] with d[n]; lookahead is the sample after the chunk
    if params.multiplicand_delay == 0:
        return x
    shifted = np.empty_like(x)
    shifted[:, :-1] = x[:, 1:]
    shifted[:, -1] = x[:, -1] if lookahead is None else lookahead
    return shifted


def comparator_noise(params, shape, chunk=0):
    if params.dither_rms <= 0:
        return np.zeros(shape)
    return np.random.default_rng((params.seed, chunk)).normal(0.0, params.dither_rms, shape)


def transfer(params, y, ci):
    # p1: CI shares with the averaging node while the reference capacitors take c_l*y
    node = 2 * params.c_avg
    q_ref = params.c_l * y
    y_next = (node * y + params.c_i * ci - q_ref) / (node + params.c_i)
    q_dac = node * (y_next - y) + q_ref
    return y_next, q_dac, q_ref


def comparator_input(params, x, v1, v2, holding):
    total = params.wx + params.w1 + params.w2
    normal = (params.wx * x + params.w1 * v1 + params.w2 * v2) / total
    if params.disconnect_in_rectifier:
        return np.where(holding, x, normal)
    return normal


def clip(params, v):
    if params.swing_limit > 0:
        return np.clip(v, -params.swing_limit, params.swing_limit)
    return v


def initial_state(rows, y0=0.0, ci0=None, v1_0=0.0, v2_0=0.0, hold0=0):
    """Start state; CI follows y unless ci0 is given."""
    y = as_rows(y0, rows)
    return {
        "y": y,
        "ci": y.copy() if ci0 is None else as_rows(ci0, rows),
        "v1": as_rows(v1_0, rows),
        "v2": as_rows(v2_0, rows),
        "hold": np.broadcast_to(np.asarray(hold0, dtype=int), (rows,)).copy(),
    }


def run(params, x, y0=0.0, ci0=None, state=None, lookahead=None, chunk=0):
    """Run rows of input samples x (rows, cycles) through the loop from y0, or from a state."""
    x = np.atleast_2d(np.asarray(x, dtype=float))
    rows, cycles = x.shape
    if state is None:
        state = initial_state(rows, y0, ci0)
    y, ci, v1, v2, hold = (state[key].copy() for key in ("y", "ci", "v1", "v2", "hold"))

    multiplicand = multiplicands(params, x, lookahead)
    noise = comparator_noise(params, x.shape, chunk)
    record = LoopRecord(
        y=np.empty((rows, cycles + 1)), q_dac=np.empty((rows, cycles)), q_ref=np.empty((rows, cycles)),
        bits=np.empty((rows, cycles), dtype=np.int8), v1=np.empty((rows, cycles)),
        v2=np.empty((rows, cycles)), rectifier=np.empty((rows, cycles), dtype=bool),
        packet=np.empty((rows, cycles)), state={})

    for n in range(cycles):
        xn = x[:, n]
        record.y[:, n] = y

        # p1 averaging node
        y_next, q_dac, q_ref = transfer(params, y, ci)
        ci = y_next

        # p1 reset and decision
        holding = hold > 0
        v1 = np.where(holding, 0.0, v1)
        v2 = np.where(holding, 0.0, v2)
        u = comparator_input(params, xn, v1, v2, holding) + params.offset + noise[:, n]
        d = np.where(u >= 0, 1.0, -1.0)

        # p2 integrators and DAC
        packet = params.c_m * multiplicand[:, n] * d
        v2 = clip(params, v2 + params.a2 * v1)
        v1 = clip(params, v1 + params.a1 * (xn - params.k * y * d))
        ci = ci + packet / params.c_i

        # overload check at the end of p2
        over = np.abs(v2) > overload_threshold(params, y)
        hold = np.where(over, params.hold_cycles, np.maximum(hold - 1, 0))

        record.q_dac[:, n] = q_dac
        record.q_ref[:, n] = q_ref
        record.bits[:, n] = d
        record.v1[:, n] = v1
        record.v2[:, n] = v2
        record.rectifier[:, n] = holding
        record.packet[:, n] = packet
        y = y_next

    record.y[:, cycles] = y
    record.state = {"y": y, "ci": ci, "v1": v1, "v2": v2, "hold": hold}
    return record


def implied_rms(record, start, stop):
    """Reading y_mean*sqrt(Q_dac/Q_ref) over cycles [start, stop) per row."""
    y_mean = record.y[:, start:stop].mean(axis=1)
    ratio = record.q_dac[:, start:stop].sum(axis=1) / record.q_ref[:, start:stop].sum(axis=1)
    return y_mean * np.sqrt(ratio)


def drive_ratio(params, record, x, cycles):
    """Charge into C_avg as a share of the full-wave rectified drive c_m*sum|x|."""
    x = np.atleast_2d(x)
    net = record.q_dac[:, :cycles].sum(axis=1) - record.q_ref[:, :cycles].sum(axis=1)
    return net / (params.c_m * np.abs(x[:, :cycles]).sum(axis=1))


def swings(record, start=0):
    """Peak |v1| and |v2| per row from cycle start on."""
    return np.abs(record.v1[:, start:]).max(axis=1), np.abs(record.v2[:, start:]).max(axis=1)


def ntf_denominator(params):
    """Coefficients in z^-1 of the NTF denominator, NTF = (1 - z^-1)^2 / D, quantizer gain 1 against k*y*d."""
    first = params.a1 * params.w1 / params.wx
    second = params.a1 * params.a2 * params.w2 / params.wx
    return (1.0, first - 2, 1 - first + second)
