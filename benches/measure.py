"""Measurements on ngspice wrdata output for the converter benches."""
import argparse
import math
import os
import sys

import numpy as np


def read_wrdata(path, names):
    """Columns of a wrdata file by name; a name written twice (complex vector) comes back complex."""
    if not os.path.isfile(path):
        raise ValueError(f"missing file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"empty file {path}")

    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(cell) for cell in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise ValueError(f"non-numeric value in {path}: {error}") from None
    if data.ndim != 2 or len(data) < 2:
        raise ValueError(f"fewer than 2 rows in {path}")
    if data.shape[1] != len(header):
        raise ValueError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"non-finite value in {path}")

    columns = {}
    for name in names:
        where = [index for index, column in enumerate(header) if column == name.lower()]
        if not where:
            raise ValueError(f"no column {name} in {path}")
        if len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            columns[name] = data[:, where[0]]
    return columns


def interpolate(t, i, at):
    return float(np.interp(at, t, i))


def charge(t, i, t0, t1):
    """Trapezoidal integral of i over [t0, t1], interpolating at the ends."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t1 < t0 or t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] outside the record [{t[0]}, {t[-1]}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([interpolate(t, i, t0)], i[inside], [interpolate(t, i, t1)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def mean_value(t, v, t0, t1):
    return charge(t, v, t0, t1) / (t1 - t0)


def implied_rms(y_mean, q_dac, q_ref):
    """Output the loop settles to: y_mean*sqrt(q_dac/q_ref)."""
    if q_ref == 0 or not q_dac / q_ref > 0:
        raise ValueError(f"charge ratio {q_dac}/{q_ref} is not positive")
    return y_mean * math.sqrt(q_dac / q_ref)


def window_charge(t, q, t0, t1):
    """Charge over [t0, t1] from a cumulative charge record, interpolating at the ends."""
    t = np.asarray(t, dtype=float)
    if t1 < t0 or t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] outside the record [{t[0]}, {t[-1]}]")
    return interpolate(t, q, t1) - interpolate(t, q, t0)


def measured(cumulative):
    """Window charge from a current record, or from a cumulative charge record."""
    return window_charge if cumulative else charge


def reading(t, i_dac, i_ref, y, t0, t1, cumulative=False):
    """Implied rms over [t0, t1] from the differential DAC and reference currents (or charges) and output."""
    take = measured(cumulative)
    return implied_rms(mean_value(t, y, t0, t1), take(t, i_dac, t0, t1), take(t, i_ref, t0, t1))


def drive_ratio(t, i_dac, i_ref, t0, period, cycles, cumulative=False):
    """Net charge into C_avg over the cycles per sum of abs(per-cycle DAC packet)."""
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive period")
    take = measured(cumulative)
    bounds = t0 + period * np.arange(cycles + 1)
    packets = np.array([take(t, i_dac, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])])
    drawn = take(t, i_ref, bounds[0], bounds[-1])
    total = np.abs(packets).sum()
    if total == 0:
        raise ValueError("no DAC charge in the window")
    return float((packets.sum() - drawn) / total)


def phase_margin(freq, loop_gain):
    """180 + arg(T) in degrees at the first |T| = 1 crossing."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise ValueError("frequency and loop gain must be 1-D of equal length, at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise ValueError("non-finite frequency or loop gain")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("zero loop gain")

    phase = np.unwrap(np.angle(gain))
    level = np.log(magnitude)
    below = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if level[0] <= 0 or not len(below):
        raise ValueError("|T| does not cross 1 from above")

    k = below[0]
    share = level[k] / (level[k] - level[k + 1])
    crossing = np.log(freq[k]) + share * (np.log(freq[k + 1]) - np.log(freq[k]))
    angle = phase[k] + (crossing - np.log(freq[k])) / (np.log(freq[k + 1]) - np.log(freq[k])) * (phase[k + 1] - phase[k])
    # wrap into (-180, 180], so a phase that rises through a right-half-plane pole reads as negative margin
    margin = 180 + np.degrees(angle)
    return float(margin - 360 * np.ceil((margin - 180) / 360))


def settle_pct(t, v, t_start, t_end, t_final):
    """Remaining step at t_end in % of the whole step from t_start to t_final."""
    start, end, final = (interpolate(t, v, at) for at in (t_start, t_end, t_final))
    if final == start:
        raise ValueError("no step between t_start and t_final")
    return 100 * abs(end - final) / abs(final - start)


def converter_command(args):
    columns = read_wrdata(run_file(args.file), ["time", args.dac, args.ref, args.out])
    value = reading(columns["time"], columns[args.dac], columns[args.ref], columns[args.out], args.t0, args.t1,
                    args.cumulative)
    return "reading_error_pct", 100 * (value - args.rms) / args.rms


def startup_command(args):
    ratios = []
    for path in args.file:
        columns = read_wrdata(run_file(path), ["time", args.dac, args.ref])
        ratios.append(drive_ratio(columns["time"], columns[args.dac], columns[args.ref],
                                  args.t0, args.period, args.cycles, args.cumulative))
    return "drive_ratio", min(ratios)


def settle_command(args):
    errors = []
    for path in args.file:
        columns = read_wrdata(run_file(path), ["time", args.col])
        errors.append(settle_pct(columns["time"], columns[args.col], args.t_start, args.t_end, args.t_final))
    return "settle_pct", max(errors)


def decision_samples(t0, period, cycles):
    """Times at which the bits are used, d1 in the middle of the next p2 and d2 in the middle of the next p1.

    Copy A decides a quarter period before its d1 sample (end of p1), copy B before its d2 sample (end of p2)."""
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive period")
    start = t0 + period * np.arange(cycles)
    return start + 0.25 * period, start + 0.75 * period


def bits_at(t, d, supply, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"samples from {times.min()} to {times.max()} outside the record [{t[0]}, {t[-1]}]")
    return np.interp(times, t, d) > np.interp(times, t, supply) / 2


def sampled_density(t, d1, d2, supply, t0, period, cycles):
    """Mean of the bits as used."""
    first, second = decision_samples(t0, period, cycles)
    bits = np.concatenate((bits_at(t, d1, supply, first), bits_at(t, d2, supply, second)))
    return float(np.mean(np.where(bits, 1.0, -1.0)))


def wrong_decisions(t, d1, d2, supply, adders, t0, period, cycles, margin, lead):
    """Decisions whose bit goes against its adder's sign by more than margin, the adder read lead before the edge."""
    count = 0
    for bits, positive, negative, sampled in zip((d1, d2), adders[0::2], adders[1::2],
                                                 decision_samples(t0, period, cycles)):
        edge = sampled - 0.25 * period - lead
        if edge.min() < t[0]:
            raise ValueError(f"adder sample at {edge.min()} before the record starts at {t[0]}")
        difference = np.interp(edge, t, positive) - np.interp(edge, t, negative)
        count += int(np.sum((np.abs(difference) > margin) & ((difference > 0) != bits_at(t, bits, supply, sampled))))
    return count


def record_labels(files, values, what, labels):
    """Names of the records' figures, one record for each value; 1, 2, ... when none are given."""
    if len(files) != len(values):
        raise ValueError(f"{len(files)} records for {len(values)} {what}")
    labels = labels or [str(index + 1) for index in range(len(files))]
    if len(labels) != len(files):
        raise ValueError(f"{len(labels)} labels for {len(files)} records")
    return labels


def density_command(args):
    labels = record_labels(args.file, args.ideal, "ideal densities", args.label)
    adders = args.adder or []
    if len(adders) not in (0, 4):
        raise ValueError(f"--adder takes four columns (A+, A-, B+, B-), not {len(adders)}")
    errors = []
    for path, ideal, label in zip(args.file, args.ideal, labels):
        columns = read_wrdata(run_file(path), ["time", args.d1, args.d2, args.supply, *adders])
        density = sampled_density(columns["time"], columns[args.d1], columns[args.d2], columns[args.supply],
                                  args.t0, args.period, args.cycles)
        print(f"density_{label} = {density:.6g}")
        if adders:
            wrong = wrong_decisions(columns["time"], columns[args.d1], columns[args.d2], columns[args.supply],
                                    [columns[name] for name in adders], args.t0, args.period, args.cycles,
                                    args.margin, args.lead)
            print(f"wrong_decisions_{label} = {wrong}")
        errors.append(abs(density - ideal))
    return "density_error", max(errors)


def phase_samples(t0, period, cycles, lead):
    """Times for the reference transfers that reach the pins in the packet window.

    Copy A's reference and dither plates take their charge in the p1 after each d1 sample, copy B's in the
    p2 after each d2 sample; the dither's sign is read in the middle of that phase, the adder lead before
    its end, before the comparator's edge."""
    first, second = decision_samples(t0, period, cycles)
    signs = (first + 0.5 * period, second + 0.5 * period)
    adders = (first + 0.75 * period - lead, second + 0.75 * period - lead)
    return signs, adders


def reference_packet(y, c_ref, c_dither, sign, adder):
    """Ideal differential charge of one copy's phase: main plates at y, dither plate at y less its adder's swing.

    The plates leave the pins with y and the adder as they stand at the phase's end."""
    return c_ref * y + c_dither * (y - sign * adder)


def ideal_reference(columns, args, c_unit):
    """Ideal reference charge of both copies over the window, the dither plates at their adders' measured swing."""
    t = columns["time"]
    supply = columns[args.supply]
    c_ref = args.ref_units * c_unit + args.ctop
    total = 0.0
    for times, at, on, off, high, low in zip(*phase_samples(args.t0, args.period, args.cycles, args.lead),
                                             args.dither[0::2], args.dither[1::2], args.adder[0::2], args.adder[1::2]):
        sign = bits_at(t, columns[on], supply, times).astype(float) - bits_at(t, columns[off], supply, times)
        swing = np.interp(at, t, columns[high] - columns[low])
        y = np.interp(at, t, columns[args.y])
        total += float(np.sum(reference_packet(y, c_ref, args.dither_units * c_unit, sign, swing)))
    return total


def packet_errors(columns, args, x):
    """Relative errors of the DAC and reference charges against the ideal packets, with the bit sum.

    Each decision's ideal DAC packet is x times the DAC units, signed by the bit as used, raised by the IDCT
    set's pin-side plate (cpb over CI); each phase's reference packet is ideal_reference's."""
    t = columns["time"]
    supply = columns[args.supply]
    # the meters start empty at time zero, which the record may leave out
    c_unit = columns[args.unit][-1] / args.cap_volts
    c_idct = args.idct_units * columns[args.idct][-1] / args.cap_volts
    t1 = args.t0 + (args.cycles + 0.25) * args.period
    if t1 + 0.25 * args.period > t[-1]:
        raise ValueError(f"record ends at {t[-1]}, before the last phase at {t1 + 0.25 * args.period}")
    start = args.t0 + 0.25 * args.period
    inside = (t >= start) & (t <= t1)
    if np.any(columns[args.rect][inside] > supply[inside] / 2):
        raise ValueError("rectifier mode in the packet window")

    first, second = decision_samples(args.t0, args.period, args.cycles)
    bits = np.concatenate((bits_at(t, columns[args.d1], supply, first), bits_at(t, columns[args.d2], supply, second)))
    bit_sum = float(np.sum(np.where(bits, 1.0, -1.0)))
    q_dac_ideal = args.dac_units * c_unit * (1 + args.cpb / c_idct) * x * bit_sum

    q_ref_ideal = ideal_reference(columns, args, c_unit)
    q_dac = window_charge(t, columns[args.dac], start, t1)
    q_ref = window_charge(t, columns[args.ref], start, t1)
    return q_dac / q_dac_ideal - 1, q_ref / q_ref_ideal - 1, bit_sum, c_unit, c_idct


def packets_command(args):
    labels = record_labels(args.file, args.x, "inputs", args.label)
    if args.dac_units is None:
        args.dac_units = dac_units(args.dac_netlist, DAC_GROUPS)
    names = ["time", args.dac, args.ref, args.y, args.unit, args.idct, args.d1, args.d2, args.supply, args.rect,
             *args.dither, *args.adder]
    dac_errors, ref_errors = [], []
    for path, x, label in zip(args.file, args.x, labels):
        e_dac, e_ref, bit_sum, c_unit, c_idct = packet_errors(read_wrdata(run_file(path), names), args, x)
        print(f"bits_{label} = {bit_sum:.6g}")
        print(f"e_dac_pct_{label} = {100 * e_dac:.6g}")
        print(f"e_ref_pct_{label} = {100 * e_ref:.6g}")
        print(f"reading_share_pct_{label} = {50 * (e_dac - e_ref):.6g}")
        dac_errors.append(e_dac)
        ref_errors.append(e_ref)
    print(f"c_unit_ff = {1e15 * c_unit:.6g}")
    print(f"c_idct_pf = {1e12 * c_idct:.6g}")
    print(f"decisions = {2 * args.cycles}")
    print(f"e_dac_pct = {100 * np.mean(dac_errors):.6g}")
    print(f"e_ref_pct = {100 * np.mean(ref_errors):.6g}")
    return "reading_share_pct", 50 * (np.mean(dac_errors) - np.mean(ref_errors))


def zero_crossings(t, v, rising):
    """Times at which v crosses zero, rising or falling, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > 0
    where = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = v[where] / (v[where] - v[where + 1])
    return t[where] + share * (t[where + 1] - t[where])


def quiet_bounds(t, phase, other, supply, after, count):
    """Middles of the non-overlap gaps before the first count rises of phase after the time given.

    A gap runs from the other phase's delayed fall to this phase's rise, when no switch of the core conducts."""
    half = np.asarray(supply, dtype=float) / 2
    rises = zero_crossings(t, np.asarray(phase) - half, True)
    falls = zero_crossings(t, np.asarray(other) - half, False)
    rises = rises[rises > after][:count]
    if len(rises) < count:
        raise ValueError(f"{len(rises)} phase rises after {after}, not {count}")
    bounds = []
    for rise in rises:
        before = falls[falls < rise]
        if not len(before):
            raise ValueError(f"no fall of the other phase before the rise at {rise}")
        bounds.append((before[-1] + rise) / 2)
    return np.array(bounds)


def core_halves(columns, args):
    """Bounds of the half cycles: first[k] to second[k] holds p1, second[k] to first[k + 1] holds p2."""
    t = columns["time"]
    supply = columns[args.supply]
    first = quiet_bounds(t, columns[args.p1], columns[args.p2d], supply, args.t0, args.cycles + 1)
    second = quiet_bounds(t, columns[args.p2], columns[args.p1d], supply, first[0], args.cycles)
    if np.any(second <= first[:-1]) or np.any(second >= first[1:]):
        raise ValueError("the p2 gaps do not alternate with the p1 gaps")
    return first, second


def half_charges(t, q, first, second):
    """Mean charge of a cumulative record in the p1 halves and in the p2 halves."""
    at = lambda times: np.interp(times, t, q)
    return float(np.mean(at(second) - at(first[:-1]))), float(np.mean(at(first[1:]) - at(second)))


def copy_charges(columns, args):
    """Charge per transfer of each copy: copy A samples y in p1 and transfers in p2, copy B the reverse.

    Each value is (charge from the reference pins while the copy samples, charge into int1 while it transfers)."""
    first, second = core_halves(columns, args)
    t = columns["time"]
    ref_p1, ref_p2 = half_charges(t, columns[args.ref], first, second)
    vg_p1, vg_p2 = half_charges(t, columns[args.vg], first, second)
    return {"a": (ref_p1, vg_p2), "b": (ref_p2, vg_p1)}


def core_copy(zero, ypoint, xpoint, y, x):
    """cL_eff and K_eff of one copy from its (reference, int1) charges at zero, y alone and x alone.

    With the copy steered to d = 1 the reference takes charge out of int1 that the input puts in, so K_eff
    is minus the ratio of int1's charge per volt of y to its charge per volt of x."""
    if y == 0 or x == 0:
        raise ValueError("the y and x points must differ from zero")
    c_load = (ypoint[0] - zero[0]) / y
    per_y = (ypoint[1] - zero[1]) / y
    per_x = (xpoint[1] - zero[1]) / x
    if not c_load > 0:
        raise ValueError(f"reference pins take {c_load} C/V: wrong sign or no charge")
    if per_x == 0 or not -per_y / per_x > 0:
        raise ValueError(f"int1 takes {per_y} C/V of y and {per_x} C/V of x: the reference does not subtract")
    return c_load, -per_y / per_x


def gain_error_pct(units, balances):
    """Reading error in % that each balance K_eff*cL_eff/Cu sets against the DAC's units; the worst, sign kept."""
    errors = [50 * (units / balance - 1) for balance in balances]
    return max(errors, key=abs)


def split_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


DAC_GROUPS = ["cmap", "cman", "cmbp", "cmbn"]


def dac_units(path, groups):
    """Unit MIM capacitors in each group of instances (name prefix); every group must hold the same count."""
    if not os.path.isfile(path):
        raise ValueError(f"missing file {path}")
    counts = dict.fromkeys(groups, 0)
    with open(path) as handle:
        for line in handle:
            words = line.lower().split()
            for group in groups:
                if words and words[0].startswith("x" + group) and words[0][len(group) + 1:].isdigit():
                    if words[3:6] != ["sky130_fd_pr__cap_mim_m3_1", "w=5", "l=5"]:
                        raise ValueError(f"{words[0]} in {path} is not a 5 x 5 um MIM unit")
                    counts[group] += 1
    if len(set(counts.values())) != 1 or not counts[groups[0]]:
        raise ValueError(f"unit counts {counts} in {path} are not one positive count")
    return counts[groups[0]]


def core_command(args):
    names = ["time", args.ref, args.vg, args.unit, args.p1, args.p2, args.p1d, args.p2d, args.supply]
    zero, ypoint, xpoint = (read_wrdata(run_file(path), names) for path in (args.zero, args.ypoint, args.xpoint))
    units = dac_units(args.dac, args.dac_groups)
    # the meters start empty at time zero, which the record may leave out
    c_unit = zero[args.unit][-1] / args.cap_volts
    if not c_unit > 0:
        raise ValueError(f"unit capacitor reads {c_unit} F")
    charges = [copy_charges(record, args) for record in (zero, ypoint, xpoint)]
    loads, balances = [], []
    for copy in ("a", "b"):
        c_load, ratio = core_copy(*(record[copy] for record in charges), args.y, args.x)
        loads.append(c_load)
        balances.append(ratio * c_load / c_unit)
        print(f"cl_eff_{copy}_ff = {1e15 * c_load:.6g}")
        print(f"ratio_{copy} = {ratio:.6g}")
        print(f"balance_units_{copy} = {balances[-1]:.6g}")
    print(f"c_unit_ff = {1e15 * c_unit:.6g}")
    print(f"cm_units = {units}")
    print(f"balance_units = {np.mean(balances):.6g}")
    print(f"copy_split_pct = {split_pct(*loads):.6g}")
    return "core_gain_error_pct", gain_error_pct(units, balances)


def margin_command(args):
    margins = []
    for path in args.file:
        columns = read_wrdata(run_file(path), ["frequency", args.re, args.im])
        real = np.real(columns[args.re])
        imaginary = columns[args.im]
        imaginary = np.imag(imaginary) if np.iscomplexobj(imaginary) else imaginary
        margins.append(phase_margin(columns["frequency"], real + 1j * imaginary))
    return "pm_deg", min(margins)


def parser():
    top = argparse.ArgumentParser(description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    converter = commands.add_parser("converter", help="reading error from the charge records")
    converter.add_argument("file")
    converter.add_argument("--t0", type=float, required=True)
    converter.add_argument("--t1", type=float, required=True)
    converter.add_argument("--rms", type=float, required=True)
    converter.add_argument("--dac", default="i_dac")
    converter.add_argument("--ref", default="i_ref")
    converter.add_argument("--out", default="y")
    converter.add_argument("--cumulative", action="store_true", help="dac and ref columns hold charge, not current")
    converter.set_defaults(run=converter_command)

    startup = commands.add_parser("startup", help="drive ratio from a discharged C_avg")
    startup.add_argument("file", nargs="+")
    startup.add_argument("--t0", type=float, required=True)
    startup.add_argument("--period", type=float, required=True)
    startup.add_argument("--cycles", type=int, required=True)
    startup.add_argument("--dac", default="i_dac")
    startup.add_argument("--ref", default="i_ref")
    startup.add_argument("--cumulative", action="store_true", help="dac and ref columns hold charge, not current")
    startup.set_defaults(run=startup_command)

    settle = commands.add_parser("settle", help="remaining step in percent")
    settle.add_argument("file", nargs="+")
    settle.add_argument("--col", required=True)
    settle.add_argument("--t-start", type=float, required=True)
    settle.add_argument("--t-end", type=float, required=True)
    settle.add_argument("--t-final", type=float, required=True)
    settle.set_defaults(run=settle_command)

    density = commands.add_parser("density", help="worst bit-density error of split divider runs")
    density.add_argument("file", nargs="+", help="wrdata records of the two bits and the supply")
    density.add_argument("--ideal", type=float, nargs="+", required=True)
    density.add_argument("--t0", type=float, required=True, help="start of the first p2 after the first decision")
    density.add_argument("--period", type=float, required=True)
    density.add_argument("--cycles", type=int, required=True)
    density.add_argument("--label", nargs="+", help="names of the printed densities")
    density.add_argument("--d1", default="v(d1)")
    density.add_argument("--d2", default="v(d2)")
    density.add_argument("--supply", default="v(vdd)")
    density.add_argument("--adder", nargs="+", help="adder nodes A+, A-, B+, B-: count the bits against their sign")
    density.add_argument("--margin", type=float, default=0.002, help="adder difference in V below which a bit is not judged")
    density.add_argument("--lead", type=float, default=2e-7, help="time before the deciding edge at which the adder is read")
    density.set_defaults(run=density_command)

    packets = commands.add_parser("packets", help="DAC and reference charge at the pins against the ideal packets")
    packets.add_argument("file", nargs="+", help="wrdata records of one run each, x held at DC")
    packets.add_argument("--x", type=float, nargs="+", required=True, help="differential input of each record")
    packets.add_argument("--t0", type=float, required=True, help="start of the first p2 after the first counted decision")
    packets.add_argument("--period", type=float, required=True)
    packets.add_argument("--cycles", type=int, required=True)
    packets.add_argument("--label", nargs="+", help="names of the printed figures of each record")
    packets.add_argument("--dac", default="q_dac")
    packets.add_argument("--ref", default="q_ref")
    packets.add_argument("--y", default="y", help="differential voltage on the pins")
    packets.add_argument("--unit", default="q_cu", help="charge of one unit capacitor over the record")
    packets.add_argument("--idct", default="q_ci", help="charge of one IDCT square over the record")
    packets.add_argument("--cap-volts", type=float, default=1.0, help="step on the unit and IDCT squares")
    packets.add_argument("--d1", default="v(d)")
    packets.add_argument("--d2", default="v(xdut.d2)")
    packets.add_argument("--supply", default="v(vdd)")
    packets.add_argument("--rect", default="v(xdut.xdivider.rect)")
    packets.add_argument("--dither", nargs=4, default=["v(xdut.xdivider.ditherap)", "v(xdut.xdivider.ditheran)",
                                                      "v(xdut.xdivider.ditherbp)", "v(xdut.xdivider.ditherbn)"],
                         help="dither gates A+, A-, B+, B-")
    packets.add_argument("--adder", nargs=4, default=["v(xdut.xdivider.cmpap)", "v(xdut.xdivider.cmpan)",
                                                     "v(xdut.xdivider.cmpbp)", "v(xdut.xdivider.cmpbn)"],
                         help="adder nodes A+, A-, B+, B-")
    packets.add_argument("--dac-units", type=float, help="multiplying DAC units a side a copy (default: counted)")
    packets.add_argument("--dac-netlist", default="cells/filter_sc.spice", help="netlist whose DAC units are counted")
    packets.add_argument("--ref-units", type=float, default=20, help="reference units a side a copy")
    packets.add_argument("--dither-units", type=float, default=4, help="dither units a side a copy")
    packets.add_argument("--idct-units", type=float, default=6, help="IDCT squares a set")
    packets.add_argument("--ctop", type=float, default=6e-15, help="y-side parasitic of each reference top plate, as cM counts it")
    packets.add_argument("--cpb", type=float, default=25e-15, help="pin-side plate parasitic of each IDCT set, as the budget counts it")
    packets.add_argument("--lead", type=float, default=1e-8, help="time before the phase's end at which the adder is read")
    packets.set_defaults(run=packets_command)

    core = commands.add_parser("core", help="cL_eff and K_eff of the divider core's copies against the DAC's units")
    core.add_argument("zero", help="wrdata record at x = y = 0")
    core.add_argument("ypoint", help="record at y alone")
    core.add_argument("xpoint", help="record at x alone")
    core.add_argument("--y", type=float, required=True, help="differential y of the y record")
    core.add_argument("--x", type=float, required=True, help="differential x of the x record")
    core.add_argument("--t0", type=float, required=True, help="time after which the first counted p1 rises")
    core.add_argument("--cycles", type=int, required=True)
    core.add_argument("--dac", required=True, help="netlist of the multiplying DAC, whose units are counted")
    core.add_argument("--dac-groups", nargs="+", default=DAC_GROUPS,
                      help="instance prefixes of the DAC's copies and sides")
    # columns: charges from the reference pins and into int1's virtual grounds (p less n), the unit, the phases
    for column in ("ref=q_ref", "vg=q_vg1", "unit=q_cu", "p1=v(p1)", "p2=v(p2)", "p1d=v(p1d)", "p2d=v(p2d)",
                   "supply=v(vdd)"):
        name, default = column.split("=")
        core.add_argument("--" + name, default=default)
    core.add_argument("--cap-volts", type=float, default=1.0, help="step on the unit capacitor")
    core.set_defaults(run=core_command)

    margin = commands.add_parser("margin", help="phase margin of an ac loop gain")
    margin.add_argument("file", nargs="+")
    margin.add_argument("--re", required=True)
    margin.add_argument("--im", required=True)
    margin.set_defaults(run=margin_command)
    return top


def run_file(path):
    """A relative path names a file in the run folder when signoff sets one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        name, value = args.run(args)
    except (ValueError, OSError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
