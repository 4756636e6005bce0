"""Writes the divider core records in this folder (generated files, rerun this script to remake them).

Each record holds 6 cycles at 100 points a cycle in ngspice's wrdata layout: p1 and p1d in the first half of
each cycle, p2 and p2d in the second, with gaps between them. The reference charge of copy A arrives while
p1d is high and copy B's while p2d is high; int1's charge of copy A while p2 is high and copy B's while p1
is high. Copy A: cL_eff 1.2 pF, 0.2 pF of input, K_eff 5.2; copy B: 1.25 pF, 0.21 pF, 4.8; a unit of 50 fF,
so the balances are 124.8 and 120 units. The zero record holds only each copy's charge injection.
core_adding.txt is a y record whose reference adds to int1's charge, as with the steering's sign swapped.
"""
import pathlib

PERIOD = 1 / 256e3
POINTS = 100
CYCLES = 6
VDD = 1.8
UNIT = 50e-15
HERE = pathlib.Path(__file__).resolve().parent

# copy: (cL_eff, input charge per volt of x, K_eff, reference injection, int1 injection)
COPIES = {"a": (1.2e-12, 0.2e-12, 5.2, 3e-15, 1e-15), "b": (1.25e-12, 0.21e-12, 4.8, -2e-15, 4e-15)}
# phase: (rise, fall) in fractions of a cycle
PHASES = {"p1": (0.02, 0.47), "p1d": (0.03, 0.48), "p2": (0.52, 0.97), "p2d": (0.53, 0.98)}


def packets(y, x, steering):
    """Charge per transfer from the reference pins and into int1, by copy."""
    out = {}
    for copy, (c_load, c_in, ratio, ref_zero, vg_zero) in COPIES.items():
        out[copy] = (ref_zero + c_load * y, vg_zero + c_in * (x - steering * ratio * y))
    return out


def cumulative(share, packet):
    """Charge of a meter that takes packet, spread evenly, over [start, stop) of each cycle."""
    start, stop = share
    values = []
    for row in range(POINTS * CYCLES):
        cycle, within = divmod(row, POINTS)
        done = min(max((within / POINTS - start) / (stop - start), 0.0), 1.0)
        values.append(packet * (cycle + done))
    return values


def record(name, y, x, steering=1, names=("q_ref", "q_vg1")):
    charge = packets(y, x, steering)
    columns = {
        "q_ref": [a + b for a, b in zip(cumulative(PHASES["p1d"], charge["a"][0]),
                                        cumulative(PHASES["p2d"], charge["b"][0]))],
        "q_vg1": [a + b for a, b in zip(cumulative(PHASES["p2"], charge["a"][1]),
                                        cumulative(PHASES["p1"], charge["b"][1]))],
        "q_cu": [UNIT * min(row / POINTS / 0.25, 1.0) for row in range(POINTS * CYCLES)],
    }
    for phase, (rise, fall) in PHASES.items():
        columns[f"v({phase})"] = [VDD if rise <= (row % POINTS) / POINTS < fall else 0.0
                                  for row in range(POINTS * CYCLES)]
    columns["v(vdd)"] = [VDD] * (POINTS * CYCLES)
    order = ["q_ref", "q_vg1", "q_cu", "v(p1)", "v(p2)", "v(p1d)", "v(p2d)", "v(vdd)"]
    lines = [" " + " ".join(["time", *names, *order[2:]])]
    for row in range(POINTS * CYCLES):
        cells = [row * PERIOD / POINTS] + [columns[column][row] for column in order]
        lines.append(" " + " ".join(f"{value:.10e}" for value in cells))
    (HERE / name).write_text("\n".join(lines) + "\n")


def dac(name, counts):
    """A DAC netlist with the given unit count in each copy and side, and a wire and an IDCT square besides."""
    lines = ["* Multiplying DAC stand-in", ".subckt dac inp inn"]
    for group, count in counts.items():
        lines += [f"x{group}{index} {group}l {group}r sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for index in range(count)]
        lines.append(f"cw{group}l {group}l vss 20f")
    lines += ["xciap0 iapr iapl sky130_fd_pr__cap_mim_m3_1 w=25 l=25", ".ends"]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    record("core_zero.txt", 0.0, 0.0)
    record("core_y.txt", 0.1, 0.0)
    record("core_x.txt", 0.0, 0.1)
    record("core_adding.txt", 0.1, 0.0, steering=-1)
    record("core_no_vg.txt", 0.1, 0.0, names=("q_ref", "q_vg2"))
    dac("core_dac.spice", {"cmap": 119, "cman": 119, "cmbp": 119, "cmbn": 119})
    dac("core_dac_uneven.spice", {"cmap": 119, "cman": 119, "cmbp": 118, "cmbn": 119})


if __name__ == "__main__":
    main()
