"""Tests of the bit-true loop and its waveforms."""
import dataclasses
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402
import loop_choice  # noqa: E402
import measure  # noqa: E402
import study  # noqa: E402
import waveforms  # noqa: E402

CHOSEN = loop_choice.CHOSEN
STILL = dataclasses.replace(CHOSEN, c_avg=1.0, threshold=1e9)
PERIOD = 512


# waveforms

@pytest.mark.parametrize("name", ["sine", "triangle", "square", "pulse_30k"])
def test_waveform_rms(name):
    x = waveforms.waveform(name, 0.1, PERIOD * 4, phase=5)
    assert np.sqrt(np.mean(x ** 2)) == pytest.approx(0.1, rel=2e-3)
    assert abs(np.mean(x)) < 1e-3


def test_pulse_crest_factor_three():
    assert waveforms.crest_factor("pulse") == pytest.approx(3, rel=1e-4)


def test_phase_moves_samples_later():
    early = waveforms.waveform("sine", 0.1, 4, phase=0)
    late = waveforms.waveform("sine", 0.1, 4, phase=8)
    step = 2 * np.pi * waveforms.FREQUENCY / waveforms.SAMPLE_RATE
    assert late[1] == pytest.approx(0.1 * np.sqrt(2) * np.sin(2 * step))
    assert late[1] > early[1]


def test_batch_matches_single_waveforms():
    cases = [("pulse_30k", 0.05, 997.3, 3), ("square", 0.2, 1000.0, 1), ("pulse_30k", 0.1, 1000.0, 0)]
    rows = waveforms.batch(cases, 300, 4, start=700)
    for row, (name, rms, frequency, phase) in zip(rows, cases):
        single = waveforms.waveform(name, rms, 1000, phase, frequency, phases=4)[700:]
        assert row == pytest.approx(single, abs=1e-12)


def test_unknown_waveform_fails():
    with pytest.raises(ValueError):
        waveforms.waveform("sawtooth", 0.1, 8)
    with pytest.raises(ValueError):
        waveforms.batch([("sawtooth", 0.1, 1e3, 0)], 8, 4)


def test_noise_is_seeded():
    first = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=3)
    again = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=3)
    other = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# dither source

def register_states(cycles):
    # stage k is bit k - 1 of the state
    state, states = 1, []
    for _ in range(cycles):
        states.append(state)
        feedback = ((state >> 13) ^ (state >> 14)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return states


def test_lfsr_period_is_32767():
    states = register_states(loop.LFSR_PERIOD + 1)
    assert states[loop.LFSR_PERIOD] == 1
    assert 1 not in states[1:loop.LFSR_PERIOD]
    assert loop.lfsr_first_stage().sum() == 2 ** 14


def test_lfsr_first_bits_from_seed():
    assert list(loop.lfsr_stage(1, np.arange(16))) == [1] + [0] * 13 + [1, 1]
    stage15 = [0] * 30
    stage15[14] = stage15[28] = stage15[29] = 1
    assert list(loop.lfsr_stage(15, np.arange(30))) == stage15


@pytest.mark.parametrize("stage", [1, 8, 14, 15])
def test_lfsr_stages_match_register(stage):
    states = register_states(200)
    expected = [(state >> (stage - 1)) & 1 for state in states]
    assert list(loop.lfsr_stage(stage, np.arange(200))) == expected


def test_dither_follows_taps_of_each_copy():
    # with x = 0 and no integrator weights the comparator sees only +-Cd*y
    params = dataclasses.replace(STILL, w1=0.0, w2=0.0, taps=(15, 8))
    record = loop.run(params, np.zeros((1, 80)), y0=0.1)
    cycles = np.arange(40)
    assert list(record.bits[0, 0::2]) == list(2 * loop.lfsr_stage(15, cycles) - 1)
    assert list(record.bits[0, 1::2]) == list(2 * loop.lfsr_stage(8, cycles) - 1)


def test_rectifier_mode_drops_dither():
    state = loop.initial_state(loop.prepare(CHOSEN), 0.1)
    state["hold"][:] = 10 ** 6
    record = loop.run(CHOSEN, np.full((1, 40), -1e-3), state=state)
    assert (record.bits == -1).all()


# loop

def test_ntf_of_loops():
    assert loop.ntf_denominator(loop_choice.FIRST_CUT) == pytest.approx((1, -1, 0.5))
    assert loop.ntf_denominator(CHOSEN) == pytest.approx((1, -4 / 3, 2 / 3))
    assert CHOSEN.taps == (15, 14)


@pytest.mark.parametrize("ratio", [0.5, -0.5])
def test_dc_density(ratio):
    x = np.full((1, 1024), ratio * CHOSEN.k * 0.1)
    record = loop.run(STILL, x, y0=0.1)
    assert record.bits.mean() == pytest.approx(ratio, abs=0.01)
    assert not record.rectifier.any()


def test_sine_reads_its_rms():
    x = waveforms.waveform("sine", 0.1, PERIOD * 100, phase=3)
    record = loop.run(CHOSEN, x, y0=0.1)
    assert loop.implied_rms(record, PERIOD * 20, PERIOD * 100)[0] == pytest.approx(0.1, rel=5e-4)
    assert measure.implied_rms(record.y[0, :-1].mean(), record.q_dac.sum(), record.q_ref.sum()) == pytest.approx(
        0.1, rel=5e-4)


def test_balance_converges_to_rms():
    x = waveforms.waveform("sine", 0.05, PERIOD * 200)
    record = loop.run(CHOSEN, x, y0=0.0525)
    assert record.y[0, -PERIOD:].mean() == pytest.approx(0.05, rel=2e-3)


def test_gain_follows_dac_ratio():
    double = dataclasses.replace(CHOSEN, copies=tuple(dataclasses.replace(c, dac=200.0) for c in CHOSEN.copies))
    x = waveforms.waveform("sine", 0.1, PERIOD * 40)
    record = loop.run(double, x, y0=0.1 * np.sqrt(2))
    assert loop.implied_rms(record, PERIOD * 10, PERIOD * 40)[0] == pytest.approx(0.1 * np.sqrt(2), rel=1e-3)


def test_ci_left_at_zero_reads_low():
    x = waveforms.waveform("sine", 0.1, PERIOD)
    preset = loop.run(CHOSEN, x, y0=0.1)
    empty = loop.run(CHOSEN, x, y0=0.1, ci0=0.0)
    assert loop.implied_rms(preset, 0, PERIOD)[0] == pytest.approx(0.1, rel=1e-3)
    assert loop.implied_rms(empty, 0, PERIOD)[0] < 0.1 * (1 - 2e-3)


def test_single_sampled_loop_reads_rms():
    x = waveforms.waveform("sine", 0.1, 256 * 60, rate=loop.CLOCK)
    record = loop.run(loop.SINGLE, x, y0=0.1)
    assert loop.implied_rms(record, 256 * 10, 256 * 60)[0] == pytest.approx(0.1, rel=2e-3)


def test_charge_records_balance_node():
    x = waveforms.waveform("sine", 0.1, PERIOD)
    record = loop.run(CHOSEN, x, y0=0.1)
    change = 2 * CHOSEN.c_avg * (record.y[0, -1] - record.y[0, 0])
    assert record.q_dac.sum() - record.q_ref.sum() == pytest.approx(change, rel=1e-9)


def test_rectifier_mode_drives_up_from_zero():
    x = waveforms.waveform("sine", 0.01, 512)[None, :]
    assert loop.drive_ratio(CHOSEN, loop.run(CHOSEN, x, ci0=0.0), x, 512)[0] > 0.9
    plain = dataclasses.replace(CHOSEN, threshold=1e9)
    assert abs(loop.drive_ratio(plain, loop.run(plain, x, ci0=0.0), x, 512)[0]) < 0.3


def test_hold_forces_sign_of_x_with_offset():
    x = np.array([[0.004, -0.004, 0.02, -0.02]])
    params = dataclasses.replace(CHOSEN, offset=0.007)
    state = loop.initial_state(loop.prepare(params), 0.0)
    state["hold"][:] = 10
    record = loop.run(params, x, state=state)
    assert record.rectifier.all()
    assert list(record.bits[0]) == [1, 1, 1, -1]


def test_fixed_threshold_enters_rectifier_mode():
    # v2 preset on either side of the 0.69 V threshold at full scale
    bank = loop.prepare(CHOSEN, 2)
    state = loop.initial_state(bank, np.array([0.2, 0.2]), v2_0=np.array([0.8, 0.6]))
    record = loop.run(bank, np.zeros((2, 4)), state=state)
    assert record.rectifier[0, 2] and not record.rectifier[1, 2]


def test_rising_threshold_enters_rectifier_mode():
    # v2 preset between the floor and K*y: only the rising threshold stays out
    rising = dataclasses.replace(CHOSEN, threshold=0.1, threshold_alpha=1.0)
    bank = loop.prepare(rising, 2)
    state = loop.initial_state(bank, np.array([0.02, 0.2]), v2_0=0.5)
    record = loop.run(bank, np.zeros((2, 4)), state=state)
    assert record.rectifier[0, 2] and not record.rectifier[1, 2]


def test_mismatch_draws_per_copy():
    draws = [loop.mismatched(CHOSEN, seed) for seed in range(400)]
    dac = np.array([[c.dac for c in p.copies] for p in draws]) / 100 - 1
    assert dac.std() == pytest.approx(0.00094 / 10, rel=0.15)
    assert not np.allclose(dac[:, 0], dac[:, 1])
    assert loop.mismatched(CHOSEN, 3) == loop.mismatched(CHOSEN, 3)


def test_corner_from_step():
    assert loop.corner(CHOSEN) == pytest.approx(5.27, abs=0.02)
    assert study.step_corner(CHOSEN, 0.1, 0.05, 0.3, phases=1) == pytest.approx(loop.corner(CHOSEN), rel=0.1)


# readings

def test_worst_keeps_sign_in_both_orders():
    assert study.worst([0.1, -0.3]) == -0.3
    assert study.worst([-0.3, 0.1]) == -0.3
    assert study.worst([0.3, -0.1]) == 0.3
    with pytest.raises(ValueError):
        study.worst([])


def test_deviation_against_own_sine():
    keys = [(("a", 1), "sine"), (("a", 1), "sine"), (("a", 1), "square"), (("b", 1), "sine"), (("b", 1), "pulse")]
    results = {"reading": np.array([0.101, 0.103, 0.104, 0.2, 0.2]), "sampled": np.array([0.1, 0.1, 0.1, 0.2, 0.19])}
    assert study.deviations(keys, results) == pytest.approx([-0.5, 0.5, 1.0, 0.0, 5.0])
    with pytest.raises(ValueError):
        study.deviations(keys[2:3], {name: values[2:3] for name, values in results.items()})


def test_simulate_compares_with_own_samples():
    params = CHOSEN
    cases = [(params, "sine", 0.1, 1000.0, 0, 4), (params, "pulse", 0.1, 997.3, 1, 4)]
    results = study.simulate(cases, warm=study.CHUNK, window=8 * study.CHUNK)
    assert results["sampled"][0] == pytest.approx(0.1, rel=1e-6)
    assert results["sampled"][1] != pytest.approx(0.1, rel=1e-4)
    assert results["reading"] == pytest.approx(results["sampled"], rel=0.02)
