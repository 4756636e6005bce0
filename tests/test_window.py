"""Reading window against the sine's phase."""
import dataclasses
import os
import sys
import types

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import loop_choice  # noqa: E402
import measure  # noqa: E402
import study  # noqa: E402
import waveforms  # noqa: E402

LEVEL = 0.1
PERIOD = 512
WINDOW = 2 * PERIOD
WARM = 2 * PERIOD
POSITIONS = 4
STARTS = 16
SEED = 1


def charge_records(record, rate):
    """Time axis and cumulative DAC and reference charges of each row, one point at the start of each step."""
    t = np.arange(record.q_dac.shape[1] + 1) / rate
    start = np.zeros((record.q_dac.shape[0], 1))
    return t, np.hstack((start, np.cumsum(record.q_dac, axis=1))), np.hstack((start, np.cumsum(record.q_ref, axis=1)))


def sine_from_random_starts():
    """The chosen loop on a 100 mVrms sine from random integrator and dither start states, sample n at n/512 of a period."""
    rng = np.random.default_rng(SEED)
    params = [dataclasses.replace(loop_choice.CHOSEN, dither_start=int(start))
              for start in rng.integers(0, loop.LFSR_PERIOD, STARTS)]
    bank = loop.prepare(params)
    state = loop.initial_state(bank, study.settled_y(loop_choice.CHOSEN, LEVEL),
                               v1_0=rng.uniform(-0.3, 0.3, STARTS), v2_0=rng.uniform(-0.3, 0.3, STARTS))
    x = waveforms.waveform("sine", LEVEL, WARM + WINDOW + POSITIONS * PERIOD)
    return loop.run(bank, np.tile(x, (STARTS, 1)), state=state)


def spread_pct(record, phase_steps):
    """Relative spread of the readings over the starts, pooled over windows one sine period apart."""
    rate = loop_choice.CHOSEN.rate
    t, q_dac, q_ref = charge_records(record, rate)
    variances = []
    for position in range(POSITIONS):
        first = WARM + position * PERIOD + phase_steps
        t0, t1 = first / rate, (first + WINDOW) / rate
        readings = np.array([measure.reading(t, q_dac[row], q_ref[row], record.y[row], t0, t1, cumulative=True)
                             for row in range(STARTS)])
        variances.append(np.var(readings) / np.mean(readings) ** 2)
    return 100 * np.sqrt(np.mean(variances))


def test_charge_records_sum_each_step():
    record = types.SimpleNamespace(q_dac=np.array([[1.0, 2.0, 3.0]]), q_ref=np.array([[3.0, 0.0, 1.0]]))
    t, q_dac, q_ref = charge_records(record, 2.0)
    assert list(t) == [0.0, 0.5, 1.0, 1.5]
    assert list(q_dac[0]) == [0.0, 1.0, 3.0, 6.0]
    assert list(q_ref[0]) == [0.0, 3.0, 3.0, 4.0]


def test_window_on_zero_crossings_narrows_the_spread():
    # at 22.5 degrees each end leaves x*v1/(a1*K*y) of int1's charge in the sums; on zero crossings what is left
    # is the dither's and the quantiser's noise inside the window, about 0.04 %
    record = sine_from_random_starts()
    assert not record.rectifier.any()
    skewed = spread_pct(record, PERIOD // 16)
    crossing = spread_pct(record, 0)
    assert 0.07 < skewed < 0.3
    assert 0.02 < crossing < 0.06
    assert crossing < skewed / 3
