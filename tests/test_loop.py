"""Tests of the bit-true loop, its waveforms and the crest-grid bookkeeping."""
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


def mean_square(name, frequency=waveforms.FREQUENCY):
    return np.mean(waveforms.table(name, frequency) ** 2)


# waveforms

@pytest.mark.parametrize("name", waveforms.SHAPES)
def test_tables_have_unit_rms_and_no_mean(name):
    values = waveforms.table(name, 997.3)
    assert mean_square(name, 997.3) == pytest.approx(1.0, rel=1e-9)
    assert abs(values.mean()) < 1e-9


@pytest.mark.parametrize("name", [p + suffix for p in waveforms.PULSES for suffix in ("", "_30k")])
def test_pulse_trains_have_crest_factor_three(name):
    assert np.abs(waveforms.table(name, 1003.9)).max() == pytest.approx(3.0, rel=1e-4)


def test_crest_factors_of_the_other_shapes():
    assert np.abs(waveforms.table("truncated")).max() == pytest.approx(2.41, rel=1e-4)
    assert np.abs(waveforms.table("clipped")).max() == pytest.approx(1.13, abs=0.005)
    assert np.abs(waveforms.table("triangle")).max() == pytest.approx(np.sqrt(3), rel=1e-4)
    assert np.abs(waveforms.table("square")).max() == pytest.approx(1.0, rel=1e-9)


def test_truncated_sine_starts_at_its_firing_angle():
    values = waveforms.table("truncated")
    angle = np.degrees(waveforms.firing_angle())
    assert angle == pytest.approx(107.2, abs=0.1)
    before = int((angle - 1) / 360 * values.size)
    after = int((angle + 1) / 360 * values.size)
    assert values[before] == pytest.approx(values[0]) and values[after] > values[0] + 1


def test_pole_takes_the_known_share_of_a_sine():
    fraction = np.arange(4096) / 4096
    out = waveforms.through_pole(np.sin(2 * np.pi * 10 * fraction), 1e3)
    # the tenth harmonic of 1 kHz against the 30 kHz pole
    assert np.abs(out).max() == pytest.approx(1 / np.sqrt(1 + (10e3 / 30e3) ** 2), rel=1e-6)


def test_phase_steps_by_a_fraction_of_one_sample():
    late = waveforms.waveform("sine", 0.1, 4, phase=1, phases=4)
    step = 2 * np.pi * waveforms.FREQUENCY / waveforms.SAMPLE_RATE
    assert late[2] == pytest.approx(0.1 * np.sqrt(2) * np.sin(2.25 * step), rel=1e-5)


def test_sampled_rms_of_a_coherent_sine():
    x = waveforms.waveform("sine", 0.1, PERIOD * 4, phase=3)
    assert np.sqrt(np.mean(x ** 2)) == pytest.approx(0.1, rel=1e-6)
    assert waveforms.crest_factor(x) == pytest.approx(np.sqrt(2), rel=1e-4)


def test_unknown_waveform_fails():
    with pytest.raises(ValueError):
        waveforms.waveform("sawtooth", 0.1, 8)


# dither source

def register_states(cycles, taps=(14, 15)):
    # stage k is bit k - 1 of the state
    state, states = 1, []
    for _ in range(cycles):
        states.append(state)
        feedback = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | feedback) & 0x7FFF
    return states


@pytest.mark.parametrize("feedback", list(loop.FEEDBACK))
def test_registers_have_full_period(feedback):
    bits = loop.lfsr_first_stage(feedback)
    assert bits.sum() == 2 ** 14
    states = register_states(loop.LFSR_PERIOD + 1, loop.FEEDBACK[feedback])
    assert states[loop.LFSR_PERIOD] == 1 and 1 not in states[1:loop.LFSR_PERIOD]


def test_lfsr_first_bits_from_seed():
    assert list(loop.lfsr_stage(1, np.arange(16))) == [1] + [0] * 13 + [1, 1]


@pytest.mark.parametrize("stage", [1, 8, 14, 15])
def test_lfsr_stages_match_register(stage):
    states = register_states(200)
    expected = [(state >> (stage - 1)) & 1 for state in states]
    assert list(loop.lfsr_stage(stage, np.arange(200))) == expected


def bits_of_dither(params, steps=80):
    # with x = 0 and no integrator weights the comparator sees only +-Cd*y
    params = dataclasses.replace(params, c_avg=1.0, threshold=1e9, w1=0.0, w2=0.0)
    return loop.run(params, np.zeros((1, steps)), y0=0.1).bits[0]


def test_dither_follows_taps_of_each_copy():
    bits = bits_of_dither(dataclasses.replace(CHOSEN, taps=(15, 8)))
    cycles = np.arange(40)
    assert list(bits[0::2]) == list(2 * loop.lfsr_stage(15, cycles) - 1)
    assert list(bits[1::2]) == list(2 * loop.lfsr_stage(8, cycles) - 1)


def test_second_register_drives_copy_b():
    bits = bits_of_dither(dataclasses.replace(CHOSEN, dither_source="registers"))
    cycles = np.arange(40)
    assert list(bits[0::2]) == list(2 * loop.lfsr_stage(15, cycles) - 1)
    assert list(bits[1::2]) == list(2 * loop.lfsr_stage(14, cycles, "x^15 + x^4 + 1") - 1)


def test_dither_every_phase_from_one_stage():
    bits = bits_of_dither(dataclasses.replace(CHOSEN, dither_source="slow", taps=(15,), dither_hold=1))
    assert list(bits) == list(2 * loop.lfsr_stage(15, np.arange(80)) - 1)


def test_dither_start_is_a_later_register_cycle():
    early = bits_of_dither(CHOSEN, 200)
    late = bits_of_dither(dataclasses.replace(CHOSEN, dither_start=30), 140)
    assert list(late) == list(early[60:])


def test_rectifier_mode_drops_dither():
    state = loop.initial_state(loop.prepare(CHOSEN), 0.1)
    state["values"][:, loop.LEFT] = 10 ** 6
    record = loop.run(CHOSEN, np.full((1, 40), -1e-3), state=state)
    assert (record.bits == -1).all()


# loop

def test_chosen_loop_keeps_the_previous_ntf():
    assert loop.ntf_denominator(loop_choice.PREVIOUS) == pytest.approx((1, -4 / 3, 2 / 3))
    assert loop.ntf_denominator(CHOSEN) == pytest.approx((1, -4 / 3, 1 / 3 + 4 / 34 * 2 / 11 * 46 / 3))
    assert CHOSEN.taps == (15, 14)


def test_reference_load_counts_the_dither_less_its_adder_share():
    assert loop.reference_load(CHOSEN) == pytest.approx(20 + 4 * (1 - 4 / 72))


def test_dither_charge_from_the_pins():
    # x = 0, v1 = v2 = 0: the dither takes Cd (y - s u) with u = s Cd y / total, the same for either sign
    params = dataclasses.replace(STILL, w1=0.0, w2=0.0)
    record = loop.run(params, np.zeros((1, 8)), y0=0.1)
    cd = params.copies[0].dither
    total = params.wx + params.w1 + params.w2 + cd + params.adder_parasitic
    expected = (20 + cd * (1 - cd / total)) * loop.UNIT * record.y[0, :-1]
    assert record.q_ref[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.5, -0.5])
def test_dc_density(ratio):
    x = np.full((1, 1024), ratio * CHOSEN.k * 0.1)
    record = loop.run(STILL, x, y0=0.1)
    assert record.bits.mean() == pytest.approx(ratio, abs=0.01)
    assert not record.rectifier.any()


def read_sine(params, level=0.1, periods=100):
    x = waveforms.waveform("sine", level, PERIOD * periods, phase=3)
    record = loop.run(params, x, y0=study.settled_y(params, level))
    return record, loop.implied_rms(record, PERIOD * 20, PERIOD * periods)[0]


def test_sine_reads_its_rms_times_the_gain():
    # copy B's dither from a register of its own: the reference load is cL_eff, and y = rms sqrt(cM / (K cL_eff))
    independent = dataclasses.replace(CHOSEN, dither_source="registers")
    gain = np.sqrt(CHOSEN.copies[0].dac / (CHOSEN.k * loop.reference_load(CHOSEN)))
    _, reading = read_sine(independent)
    assert reading == pytest.approx(0.1 * gain, rel=3e-4)


def test_shared_register_dither_adds_load():
    # copy B's bit is copy A's next bit, so A's dither sign correlates with v1 and v2 in the adder, and the dither
    # takes more than Cd (1 - Cd / total) from the pins: the reading falls by about 0.18 %
    _, independent = read_sine(dataclasses.replace(CHOSEN, dither_source="registers"))
    record, reading = read_sine(CHOSEN)
    assert reading / independent - 1 == pytest.approx(-0.0018, abs=0.0006)
    assert measure.implied_rms(record.y[0, PERIOD * 20:PERIOD * 100].mean(), record.q_dac[0, PERIOD * 20:].sum(),
                               record.q_ref[0, PERIOD * 20:].sum()) == pytest.approx(reading, rel=1e-9)


def test_balance_settles_to_the_charge_ratio():
    independent = dataclasses.replace(CHOSEN, dither_source="registers")
    x = waveforms.waveform("sine", 0.05, PERIOD * 200)
    record = loop.run(independent, x, y0=0.0525)
    assert record.y[0, -PERIOD:].mean() == pytest.approx(study.settled_y(independent, 0.05), rel=1e-3)


def test_gain_follows_dac_ratio():
    independent = dataclasses.replace(CHOSEN, dither_source="registers")
    double = dataclasses.replace(independent, copies=tuple(dataclasses.replace(c, dac=2 * c.dac)
                                                           for c in CHOSEN.copies))
    x = waveforms.waveform("sine", 0.1, PERIOD * 40)
    record = loop.run(double, x, y0=study.settled_y(double, 0.1))
    assert record.y[0, PERIOD * 10:].mean() == pytest.approx(np.sqrt(2) * study.settled_y(independent, 0.1),
                                                             rel=1e-3)


def test_ci_left_at_zero_reads_low():
    x = waveforms.waveform("sine", 0.1, PERIOD)
    y0 = study.settled_y(CHOSEN, 0.1)
    preset = loop.run(CHOSEN, x, y0=y0)
    empty = loop.run(CHOSEN, x, y0=y0, ci0=0.0)
    assert loop.implied_rms(empty, 0, PERIOD)[0] < loop.implied_rms(preset, 0, PERIOD)[0] * (1 - 2e-3)


def test_single_sampled_loop_reads_rms():
    x = waveforms.waveform("sine", 0.1, 256 * 60, rate=loop.CLOCK)
    record = loop.run(loop.SINGLE, x, y0=study.settled_y(loop.SINGLE, 0.1))
    assert loop.implied_rms(record, 256 * 10, 256 * 60)[0] == pytest.approx(0.1, rel=2e-3)


def test_charge_records_balance_node():
    x = waveforms.waveform("sine", 0.1, PERIOD)
    record = loop.run(CHOSEN, x, y0=0.1)
    change = 2 * CHOSEN.c_avg * (record.y[0, -1] - record.y[0, 0])
    assert record.q_dac.sum() - record.q_ref.sum() == pytest.approx(change, rel=1e-9)


def test_rectifier_mode_drives_up_from_zero():
    x = waveforms.waveform("sine", 0.01, 512)[None, :]
    assert loop.drive_ratio(CHOSEN, loop.run(CHOSEN, x, ci0=0.0), x, 512)[0] > 0.7
    plain = dataclasses.replace(CHOSEN, threshold=1e9)
    # without it the loop lags the input and drives y down (DR1)
    assert loop.drive_ratio(plain, loop.run(plain, x, ci0=0.0), x, 512)[0] < 0.3


def test_hold_forces_sign_of_x_with_offset():
    x = np.array([[0.004, -0.004, 0.02, -0.02]])
    params = dataclasses.replace(CHOSEN, offset=0.007)
    state = loop.initial_state(loop.prepare(params), 0.0)
    state["values"][:, loop.LEFT] = 10
    record = loop.run(params, x, state=state)
    assert record.rectifier.all()
    # the comparator sees wx x / (wx + parasitic): 0.6 x against the offset
    assert list(record.bits[0]) == [1, 1, 1, -1]


@pytest.mark.parametrize("corner", list(loop.THRESHOLDS))
def test_threshold_of_each_corner_enters_rectifier_mode(corner):
    params = dataclasses.replace(CHOSEN, threshold=loop.THRESHOLDS[corner])
    bank = loop.prepare(params, 2)
    # v1 at 0 and x at 0: one transfer moves v2 by a2 a1r y, under 0.03 V at y = 0.2 V
    above, below = loop.THRESHOLDS[corner] + 0.05, loop.THRESHOLDS[corner] - 0.05
    state = loop.initial_state(bank, np.array([0.2, 0.2]), v2_0=np.array([above, below]))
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
    dac = np.array([[c.dac for c in p.copies] for p in draws]) / CHOSEN.copies[0].dac - 1
    assert dac.std() == pytest.approx(loop.UNIT_MISMATCH / np.sqrt(CHOSEN.copies[0].dac), rel=0.15)
    assert not np.allclose(dac[:, 0], dac[:, 1])
    assert loop.mismatched(CHOSEN, 3) == loop.mismatched(CHOSEN, 3)


def test_corner_from_step():
    assert loop.corner(CHOSEN) == pytest.approx(2 * loop.reference_load(CHOSEN) * loop.UNIT * 512e3
                                                / (4 * np.pi * CHOSEN.c_avg))
    assert study.step_corner(CHOSEN, 0.1, 0.05, 0.3, phases=1) == pytest.approx(loop.corner(CHOSEN), rel=0.12)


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


def test_simulate_matches_a_plain_run():
    cases = [(CHOSEN, "pulse", 0.1, 997.3, 1, 4), (dataclasses.replace(CHOSEN, dither_start=99), "sine", 0.1,
                                                     1000.0, 2, 4)]
    warm, window = 512, 4096
    results = study.simulate(cases, warm=warm, window=window)
    for row, (params, shape, level, tone, phase, phases) in enumerate(cases):
        x = waveforms.waveform(shape, level, warm + window, phase, tone, params.rate, phases)
        record = loop.run(params, x, y0=study.settled_y(params, level))
        half = warm + window // 2
        assert results["reading"][row] == pytest.approx(loop.implied_rms(record, warm, warm + window)[0], rel=1e-9)
        assert results["first"][row] == pytest.approx(
            loop.implied_rms(record, warm, half)[0] - np.sqrt(np.mean(x[warm:half] ** 2)), abs=1e-9)
        assert results["sampled"][row] == pytest.approx(np.sqrt(np.mean(x[warm:] ** 2)), rel=1e-9)
        assert results["peak_v2"][row] == pytest.approx(np.abs(record.v2[0, warm:]).max(), rel=1e-9)


# the grid's bookkeeping

def test_grid_rows_select_and_fail_on_no_match():
    grid = loop_choice.Grid()
    grid.add("a", CHOSEN, (0.1, 0.2), (1000.0,), (0, 5), shapes=("sine", "square"))
    assert len(grid.cases) == 2 * 2 * loop_choice.PHASES * 2
    assert all(grid.labels[i]["shape"] == "square" and grid.labels[i]["level"] == 0.2
               for i in grid.rows(level=0.2))
    assert len(grid.rows(sines=True, level=(0.1, 0.2), start=5)) == 2 * 2 * loop_choice.PHASES
    with pytest.raises(ValueError):
        grid.rows(level=0.05)
    with pytest.raises(ValueError):
        grid.rows(part="b")


def test_grid_worst_keeps_sign_and_place():
    grid = loop_choice.Grid()
    grid.add("a", CHOSEN, (0.2,), (1000.0,), (0,), shapes=("sine", "square"))
    grid.deviation = np.zeros(len(grid.cases))
    squares = grid.rows()
    grid.deviation[squares[1]], grid.deviation[squares[2]] = -0.3, 0.2
    assert grid.worst() == -0.3
    assert grid.where()["phase"] == grid.labels[squares[1]]["phase"]


def test_attempts_are_recorded():
    numbers = {attempt for attempt, _, _ in loop_choice.ATTEMPTS}
    assert {"1", "2", "3"} <= numbers
    assert [params for _, name, params in loop_choice.ATTEMPTS if name.endswith("(chosen)")] == [CHOSEN]
