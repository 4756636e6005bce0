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
import waveforms  # noqa: E402

CHOSEN = loop_choice.CHOSEN
WINDOW = 512


# waveforms

@pytest.mark.parametrize("name", ["sine", "triangle", "square", "pulse_30k"])
def test_waveform_rms(name):
    x = waveforms.waveform(name, 0.1, 256 * 4, phase=5)
    assert np.sqrt(np.mean(x ** 2)) == pytest.approx(0.1, rel=2e-3)
    assert abs(np.mean(x)) < 1e-3


def test_pulse_crest_factor_three():
    assert waveforms.crest_factor("pulse") == pytest.approx(3, rel=1e-4)


def test_phase_moves_samples_later():
    early = waveforms.waveform("sine", 0.1, 4, phase=0)
    late = waveforms.waveform("sine", 0.1, 4, phase=8)
    step = 2 * np.pi * waveforms.FREQUENCY / waveforms.CLOCK
    assert late[1] == pytest.approx(0.1 * np.sqrt(2) * np.sin(1.5 * step))
    assert late[1] > early[1]


def test_noise_is_seeded():
    first = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=3)
    again = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=3)
    other = waveforms.waveform("sine", 0.1, 64, noise_rms=0.01, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# loop

def test_ntf_of_candidates():
    assert loop.ntf_denominator(CHOSEN) == pytest.approx((1, -1, 0.5))
    assert loop.ntf_denominator(dataclasses.replace(CHOSEN, w1=12, w2=12)) == pytest.approx((1, 0, 0))


def test_worst_keeps_sign_in_both_orders():
    assert loop_choice.worst([0.1, -0.3]) == -0.3
    assert loop_choice.worst([-0.3, 0.1]) == -0.3
    assert loop_choice.worst([0.3, -0.1]) == 0.3


def implied_error_pct(ci0):
    # 16 clock phases of a 100 mVrms sine, readings from the ideal charge records
    x = np.array([waveforms.waveform("sine", 0.1, WINDOW, phase) for phase in range(waveforms.PHASES)])
    record = loop.run(CHOSEN, x, y0=0.1, ci0=ci0)
    readings = [measure.implied_rms(record.y[row, :WINDOW].mean(), record.q_dac[row].sum(), record.q_ref[row].sum())
                for row in range(len(x))]
    return (np.mean(readings) / 0.1 - 1) * 100


def test_preset_of_every_node_reads_true():
    assert abs(implied_error_pct(ci0=None)) < 0.05


def test_ci_left_at_zero_reads_low():
    error = implied_error_pct(ci0=0.0)
    assert -0.8 < error < -0.55


def test_balance_converges_to_rms():
    x = waveforms.waveform("sine", 0.05, 256 * 60)
    record = loop.run(CHOSEN, x, y0=0.052)
    assert record.y[0, -256:].mean() == pytest.approx(0.05, rel=2e-3)


def test_rectifier_mode_drives_up_from_zero():
    x = waveforms.waveform("sine", 0.01, 256)[None, :]
    assert loop.drive_ratio(CHOSEN, loop.run(CHOSEN, x), x, 256)[0] > 0.9
    plain = dataclasses.replace(CHOSEN, threshold=1e9)
    assert abs(loop.drive_ratio(plain, loop.run(plain, x), x, 256)[0]) < 0.1


def test_hold_forces_sign_of_x_with_offset():
    x = np.array([[0.004, -0.004, 0.02, -0.02]])
    params = dataclasses.replace(CHOSEN, offset=0.007)
    state = loop.initial_state(1, 0.0)
    state["hold"][:] = 10
    record = loop.run(params, x, state=state)
    assert record.rectifier.all()
    assert list(record.bits[0]) == [1, 1, 1, -1]


def test_rising_threshold():
    y = np.array([0.0, 0.02, 0.9])
    assert loop.overload_threshold(CHOSEN, y) == pytest.approx([0.1, 0.1, 2.25])


def test_multiplicand_one_clock_late():
    x = np.array([[1.0, 2.0, 3.0]])
    late = dataclasses.replace(CHOSEN, multiplicand_delay=1)
    assert list(loop.multiplicands(late, x, lookahead=np.array([4.0]))[0]) == [2.0, 3.0, 4.0]
    assert list(loop.multiplicands(CHOSEN, x)[0]) == [1.0, 2.0, 3.0]


def test_charge_records_balance_node():
    x = waveforms.waveform("sine", 0.1, 256)
    record = loop.run(CHOSEN, x, y0=0.1)
    node = 2 * CHOSEN.c_avg
    change = node * (record.y[0, -1] - record.y[0, 0])
    assert record.q_dac.sum() - record.q_ref.sum() == pytest.approx(change, rel=1e-9)
