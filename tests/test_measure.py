"""Tests of the bench measurements."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


# read_wrdata

def test_read_wrdata_columns():
    columns = measure.read_wrdata(case("tran_ok.txt"), ["time", "i_ref", "Y"])
    assert columns["time"][-1] == pytest.approx(3e-6)
    assert columns["i_ref"][0] == pytest.approx(2.5e-7)
    assert columns["Y"][1] == pytest.approx(0.1)


def test_read_wrdata_complex_vector():
    columns = measure.read_wrdata(case("ac_complex.txt"), ["frequency", "t"])
    assert columns["t"][1] == pytest.approx(-1j)


@pytest.mark.parametrize("name, names", [
    ("absent.txt", ["time"]),
    ("tran_ok.txt", ["time", "v(out)"]),
    ("tran_text.txt", ["time", "y"]),
    ("tran_nan.txt", ["time", "y"]),
    ("tran_one_row.txt", ["time"]),
])
def test_read_wrdata_rejects(name, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(case(name), names)


# charge

def test_charge_ramp_with_interpolated_ends():
    t = np.linspace(0, 1, 11)
    assert measure.charge(t, 2 * t, 0.15, 0.85) == pytest.approx(0.85 ** 2 - 0.15 ** 2)


def test_charge_rejects_swapped_window():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.charge(t, t, 0.8, 0.2)


# implied rms and reading

def test_implied_rms():
    assert measure.implied_rms(0.1, 4.0, 1.0) == pytest.approx(0.2)
    assert measure.implied_rms(0.1, 1.0, 4.0) == pytest.approx(0.05)


@pytest.mark.parametrize("q_dac, q_ref", [(-1.0, 1.0), (1.0, 0.0), (0.0, 1.0)])
def test_implied_rms_rejects(q_dac, q_ref):
    with pytest.raises(ValueError):
        measure.implied_rms(0.1, q_dac, q_ref)


def test_reading_order_of_currents():
    t = np.linspace(0, 1e-3, 101)
    i_dac = np.full_like(t, 4e-6)
    i_ref = np.full_like(t, 1e-6)
    y = np.full_like(t, 0.1)
    assert measure.reading(t, i_dac, i_ref, y, 1e-4, 9e-4) == pytest.approx(0.2)
    assert measure.reading(t, i_ref, i_dac, y, 1e-4, 9e-4) == pytest.approx(0.05)


# drive ratio

def packets_record(packets, reference, period=1.0, steps=10):
    # one triangular pulse of unit area inside each cycle
    t = np.linspace(0, period * len(packets), steps * len(packets) + 1)
    cycle = np.minimum((t / period).astype(int), len(packets) - 1)
    within = t / period - cycle
    shape = np.clip(2.5 - 6.25 * np.abs(within - 0.5), 0, None) / period
    return t, np.asarray(packets)[cycle] * shape, np.full_like(t, reference / period)


def test_drive_ratio_known():
    t, i_dac, i_ref = packets_record([2.0, -1.0, 3.0], 0.5)
    assert measure.drive_ratio(t, i_dac, i_ref, 0.0, 1.0, 3) == pytest.approx((4.0 - 1.5) / 6.0)


def test_drive_ratio_sign_of_packets():
    t, i_dac, i_ref = packets_record([-2.0, 1.0, -3.0], 0.0)
    assert measure.drive_ratio(t, i_dac, i_ref, 0.0, 1.0, 3) == pytest.approx(-4.0 / 6.0)


def test_drive_ratio_rejects_no_charge():
    t, i_dac, i_ref = packets_record([0.0, 0.0], 0.0)
    with pytest.raises(ValueError):
        measure.drive_ratio(t, i_dac, i_ref, 0.0, 1.0, 2)


# phase margin

def two_pole(freq, dc_gain=1e3, first=1e2, second=1e5):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_phase_margin_two_pole():
    freq = np.logspace(0, 8, 801)
    gain = two_pole(freq)
    fine = np.logspace(0, 8, 200001)
    crossing = fine[np.argmin(np.abs(np.abs(two_pole(fine)) - 1))]
    expected = 180 + np.degrees(np.angle(two_pole(crossing)))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.2)
    assert 40 < expected < 60


def test_phase_margin_unwraps_from_low_frequency():
    freq = np.logspace(0, 8, 801)
    gain = two_pole(freq) / (1 + 1j * freq / 3e4) ** 2
    assert measure.phase_margin(freq, gain) < 0


@pytest.mark.parametrize("phases, expected", [((-135, -110), 45), ((-110, -135), 70)])
def test_phase_margin_first_crossing(phases, expected):
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    magnitude = np.array([10.0, 0.1, 10.0, 0.1, 0.1])
    phase = np.radians([phases[0], phases[0], phases[1], phases[1], phases[1]])
    assert measure.phase_margin(freq, magnitude * np.exp(1j * phase)) == pytest.approx(expected)


@pytest.mark.parametrize("freq, gain", [
    (np.array([1.0, 10.0]), np.array([0.5, 0.1])),
    (np.array([1.0, 10.0]), np.array([10.0, 5.0])),
    (np.array([1.0, 10.0]), np.array([10.0])),
    (np.array([1.0, np.nan]), np.array([10.0, 0.1])),
    (np.array([10.0, 1.0]), np.array([10.0, 0.1])),
])
def test_phase_margin_rejects(freq, gain):
    with pytest.raises(ValueError):
        measure.phase_margin(freq, gain)


# settling

def test_settle_pct_exponential():
    t = np.linspace(0, 10, 10001)
    v = 1 - np.exp(-t)
    expected = 100 * (np.exp(-3) - np.exp(-10)) / (1 - np.exp(-10))
    assert measure.settle_pct(t, v, 0, 3, 10) == pytest.approx(expected, rel=1e-6)
    assert measure.settle_pct(t, -v, 0, 3, 10) == pytest.approx(expected, rel=1e-6)
    assert measure.settle_pct(t, v, 0, 1, 10) == pytest.approx(100 * (np.exp(-1) - np.exp(-10)) / (1 - np.exp(-10)), rel=1e-6)


def test_settle_pct_rejects_flat():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.settle_pct(t, np.ones_like(t), 0, 0.5, 1)


# command line

def run_cli(capsys, argv):
    status = measure.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_cli_converter(capsys):
    status, out, _ = run_cli(capsys, ["converter", case("tran_ok.txt"), "--t0", "0", "--t1", "3e-6", "--rms", "0.1"])
    assert status == 0
    assert out.strip() == "reading_error_pct = 100"


def test_cli_margin_complex(capsys):
    status, out, _ = run_cli(capsys, ["margin", case("ac_complex.txt"), "--re", "t", "--im", "t"])
    assert status == 0
    name, value = out.split("=")
    assert name.strip() == "pm_deg"
    assert float(value) == pytest.approx(90)


def test_cli_missing_file(capsys):
    status, out, err = run_cli(capsys, ["settle", case("absent.txt"), "--col", "y",
                                        "--t-start", "0", "--t-end", "1", "--t-final", "2"])
    assert status != 0
    assert out == ""
    assert "missing file" in err


def test_phase_margin_right_half_plane_pole_reads_negative():
    freq = np.logspace(1, 9, 801)
    s = 1j * freq
    gain = 1000 / ((1 - s / 1e3) * (1 + s / 1e7))
    margin = measure.phase_margin(freq, gain)
    assert -100 < margin < -90


def test_phase_margin_wraps_only_above_180():
    freq = np.logspace(1, 9, 801)
    s = 1j * freq
    gain = 1e4 / ((1 + s / 1e2) * (1 + s / 3e6))
    assert 70 < measure.phase_margin(freq, gain) < 75


def test_window_charge_of_cumulative_record():
    t = np.linspace(0, 1e-3, 11)
    q = 2e-12 * t / 1e-3 + 5e-12
    assert measure.window_charge(t, q, 0.25e-3, 0.75e-3) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        measure.window_charge(t, q, 0.75e-3, 0.25e-3)
    with pytest.raises(ValueError):
        measure.window_charge(t, q, 0, 2e-3)


def test_reading_from_cumulative_charges_matches_currents():
    t = np.linspace(0, 1e-3, 2001)
    i_dac = 3e-9 * np.ones_like(t)
    i_ref = 1.2e-9 * np.ones_like(t)
    y = 0.1 * np.ones_like(t)
    from_currents = measure.reading(t, i_dac, i_ref, y, 0.1e-3, 0.9e-3)
    from_charges = measure.reading(t, i_dac * t, i_ref * t, y, 0.1e-3, 0.9e-3, cumulative=True)
    assert from_charges == pytest.approx(from_currents)
    assert from_charges == pytest.approx(0.1 * np.sqrt(2.5))
    swapped = measure.reading(t, i_ref * t, i_dac * t, y, 0.1e-3, 0.9e-3, cumulative=True)
    assert swapped == pytest.approx(0.1 / np.sqrt(2.5))


def test_drive_ratio_from_cumulative_charges():
    period = 1e-6
    t = np.linspace(0, 8e-6, 8001)
    packet = np.where(np.floor(t / period) % 2 == 0, 1.0, -1.0)
    q_dac = np.cumsum(np.r_[0, np.diff(t)] * np.abs(packet)) * 1e-6
    q_ref = np.zeros_like(t)
    assert measure.drive_ratio(t, q_dac, q_ref, 0, period, 8, cumulative=True) == pytest.approx(1.0, abs=1e-3)
    alternating = np.cumsum(np.r_[0, np.diff(t)] * packet) * 1e-6
    assert abs(measure.drive_ratio(t, alternating, q_ref, 0, period, 8, cumulative=True)) < 1e-2


# divider density

PERIOD = 1 / 256e3
DENSITY = ["--period", str(PERIOD), "--cycles", "8"]


def density_args(*words, t0=2.5 * PERIOD):
    return measure.parser().parse_args(["density", *words, "--t0", str(t0), *DENSITY])


def test_density_samples_the_bits_as_used():
    args = density_args(case("bits_three_quarters.txt"), case("bits_quarter.txt"), "--ideal", "0.5", "-0.5")
    assert args.run(args) == ("density_error", pytest.approx(0.0))


def test_density_error_takes_the_worst_in_both_orders():
    args = density_args(case("bits_three_quarters.txt"), case("bits_quarter.txt"), "--ideal", "0.25", "-0.5")
    assert args.run(args)[1] == pytest.approx(0.25)
    args = density_args(case("bits_quarter.txt"), case("bits_three_quarters.txt"), "--ideal", "-0.5", "0.25")
    assert args.run(args)[1] == pytest.approx(0.25)


def test_density_with_a_swapped_sign_reads_large():
    args = density_args(case("bits_three_quarters.txt"), "--ideal", "-0.5")
    assert args.run(args)[1] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["tran_nan.txt", "tran_text.txt", "absent.txt", "tran_ok.txt"])
def test_density_rejects_bad_records(name):
    args = density_args(case(name), "--ideal", "0.5")
    with pytest.raises(ValueError):
        args.run(args)


def test_density_window_outside_the_record_fails():
    args = density_args(case("bits_quarter.txt"), "--ideal", "-0.5", t0=8 * PERIOD)
    with pytest.raises(ValueError):
        args.run(args)


def test_density_needs_one_ideal_a_record():
    args = density_args(case("bits_three_quarters.txt"), case("bits_quarter.txt"), "--ideal", "0.5")
    with pytest.raises(ValueError):
        args.run(args)


def test_density_counts_decisions_against_the_adder():
    adders = ["--adder", "v(cmpap)", "v(cmpan)", "v(cmpbp)", "v(cmpbn)"]
    args = density_args(case("bits_checked.txt"), "--ideal", "0.5", *adders, "--label", "pos")
    assert args.run(args) == ("density_error", pytest.approx(0.0))


def test_density_prints_the_wrong_decisions(capsys):
    adders = ["--adder", "v(cmpap)", "v(cmpan)", "v(cmpbp)", "v(cmpbn)"]
    args = density_args(case("bits_checked.txt"), "--ideal", "0.5", *adders, "--label", "pos")
    args.run(args)
    printed = capsys.readouterr().out
    # one decision of copy A goes against 20 mV; copy B's against 1 mV is under the 2 mV margin
    assert "wrong_decisions_pos = 1" in printed
    args = density_args(case("bits_checked.txt"), "--ideal", "0.5", *adders, "--label", "pos", "--margin", "0.0005")
    args.run(args)
    assert "wrong_decisions_pos = 2" in capsys.readouterr().out


def test_density_needs_four_adder_columns():
    args = density_args(case("bits_checked.txt"), "--ideal", "0.5", "--adder", "v(cmpap)", "v(cmpan)")
    with pytest.raises(ValueError):
        args.run(args)


# packets

def test_reference_packet_main_and_dither_plates():
    # 1 pF of main plates and 0.2 pF of dither plate at y = 0.1 V; the dither plate leaves with y less its adder swing
    charge = measure.reference_packet(0.1, 1e-12, 0.2e-12, np.array([1.0, -1.0]), np.array([0.02, 0.02]))
    assert charge == pytest.approx([0.1e-12 + 0.2e-12 * 0.08, 0.1e-12 + 0.2e-12 * 0.12])


def test_phase_samples_follow_the_decisions():
    signs, adders = measure.phase_samples(0.0, 4e-6, 2, 1e-8)
    first, second = measure.decision_samples(0.0, 4e-6, 2)
    assert signs[0] == pytest.approx(first + 2e-6)
    assert adders[1] == pytest.approx(second + 3e-6 - 1e-8)


# divider core

CORE = ["--y", "0.1", "--x", "0.1", "--t0", str(0.5 * PERIOD), "--cycles", "4"]


def core_args(zero="core_zero.txt", ypoint="core_y.txt", xpoint="core_x.txt"):
    return measure.parser().parse_args(["core", case(zero), case(ypoint), case(xpoint), *CORE,
                                        "--dac", case("core_dac.spice")])


def test_core_reads_each_copy_and_the_worse_gain_error(capsys):
    args = core_args()
    name, value = args.run(args)
    printed = capsys.readouterr().out
    # copy A: 1.2 pF at K_eff 5.2, 124.8 units; copy B: 1.25 pF at 4.8, 120 units; 119 DAC units
    for line in ("cl_eff_a_ff = 1200", "cl_eff_b_ff = 1250", "ratio_a = 5.2", "ratio_b = 4.8",
                 "balance_units = 122.4", "c_unit_ff = 50", "cm_units = 119", "copy_split_pct = 4.08163"):
        assert line in printed
    assert name == "core_gain_error_pct"
    assert value == pytest.approx(50 * (119 / 124.8 - 1))


def test_core_zero_point_takes_out_the_injection():
    args = core_args()
    charges = [measure.copy_charges(measure.read_wrdata(path, ["time", "q_ref", "q_vg1", "v(p1)", "v(p2)",
                                                               "v(p1d)", "v(p2d)", "v(vdd)"]), args)
               for path in (case("core_zero.txt"), case("core_y.txt"), case("core_x.txt"))]
    assert charges[0]["a"] == pytest.approx((3e-15, 1e-15))
    assert charges[0]["b"] == pytest.approx((-2e-15, 4e-15))
    assert measure.core_copy(*(record["b"] for record in charges), 0.1, 0.1) == pytest.approx((1.25e-12, 4.8))


def test_core_with_the_reference_adding_fails():
    args = core_args(ypoint="core_adding.txt")
    with pytest.raises(ValueError, match="does not subtract"):
        args.run(args)


def test_core_with_the_points_swapped_fails():
    args = core_args(ypoint="core_x.txt", xpoint="core_y.txt")
    with pytest.raises(ValueError):
        args.run(args)


def test_core_copy_signs():
    assert measure.core_copy((0, 0), (1.2e-13, -1.04e-13), (0, 2e-14), 0.1, 0.1) == pytest.approx((1.2e-12, 5.2))
    with pytest.raises(ValueError):
        measure.core_copy((0, 0), (-1.2e-13, -1.04e-13), (0, 2e-14), 0.1, 0.1)
    with pytest.raises(ValueError):
        measure.core_copy((0, 0), (1.2e-13, -1.04e-13), (0, 0), 0.1, 0.1)


@pytest.mark.parametrize("balances, expected", [
    ((124.8, 120.0), 50 * (119 / 124.8 - 1)),
    ((120.0, 124.8), 50 * (119 / 124.8 - 1)),
    ((118.0, 119.5), 50 * (119 / 118 - 1)),
    ((119.5, 118.0), 50 * (119 / 118 - 1)),
])
def test_gain_error_takes_the_larger_magnitude_with_its_sign(balances, expected):
    assert measure.gain_error_pct(119, balances) == pytest.approx(expected)


def test_split_pct():
    assert measure.split_pct(1.2, 1.25) == pytest.approx(100 * 0.05 / 1.225)
    assert measure.split_pct(1.25, 1.2) == pytest.approx(100 * 0.05 / 1.225)


def test_dac_units_counted():
    assert measure.dac_units(case("core_dac.spice"), ["cmap", "cman", "cmbp", "cmbn"]) == 119


@pytest.mark.parametrize("name, groups", [
    ("core_dac_uneven.spice", ["cmap", "cman", "cmbp", "cmbn"]),
    ("core_dac.spice", ["cmxp"]),
    ("core_dac.spice", ["ciap"]),
    ("absent.spice", ["cmap"]),
])
def test_dac_units_rejects(name, groups):
    with pytest.raises(ValueError):
        measure.dac_units(case(name), groups)


@pytest.mark.parametrize("words", [
    ("core_no_vg.txt", "core_y.txt", "core_x.txt", "core_dac.spice"),
    ("core_zero.txt", "absent.txt", "core_x.txt", "core_dac.spice"),
    ("core_zero.txt", "core_y.txt", "core_x.txt", "absent.spice"),
    ("core_zero.txt", "core_y.txt", "tran_ok.txt", "core_dac.spice"),
])
def test_cli_core_fails_on_missing_input(capsys, words):
    zero, ypoint, xpoint, dac = (case(word) for word in words)
    status, out, err = run_cli(capsys, ["core", zero, ypoint, xpoint, *CORE, "--dac", dac])
    assert status != 0
    assert "core_gain_error_pct" not in out
    assert err


def test_core_needs_the_counted_cycles_in_the_record():
    args = measure.parser().parse_args(["core", case("core_zero.txt"), case("core_y.txt"), case("core_x.txt"),
                                        "--y", "0.1", "--x", "0.1", "--t0", str(0.5 * PERIOD), "--cycles", "6",
                                        "--dac", case("core_dac.spice")])
    with pytest.raises(ValueError):
        args.run(args)
