"""Writes the divider bit records in this folder (generated files, rerun this script to remake them).

Each record holds 12 cycles at 20 points a cycle in ngspice's wrdata layout: d1 takes copy A's bit m at
(m + 0.5) T, d2 takes copy B's bit m at m T, so benches/measure.py density samples d1 in the middle of p2
and d2 in the middle of p1. bits_checked.txt adds the two adders' nodes: they agree in sign with every bit,
except one of copy A's decisions, which goes against 20 mV, and one of copy B's, against 1 mV only.
"""
import pathlib

PERIOD = 1 / 256e3
POINTS = 20
CYCLES = 12
VDD = 1.8
VCM = 0.9
HERE = pathlib.Path(__file__).resolve().parent


def levels(bits_a, bits_b):
    """d1 and d2 at every point, low before the first decision of copy A."""
    d1, d2 = [], []
    for row in range(POINTS * CYCLES):
        d1.append(VDD * bits_a[(row - POINTS // 2) // POINTS] if row >= POINTS // 2 else 0.0)
        d2.append(VDD * bits_b[row // POINTS])
    return d1, d2


def adders(bits_a, bits_b, against_a, against_b):
    """Adder nodes a decision takes: the sign of each bit, 20 mV, except the listed decisions."""
    nodes = []
    for row in range(POINTS * CYCLES):
        # copy A tracks for the decision at (m + 0.5) T, copy B for the one at (m + 1) T
        m_a = row // POINTS if row % POINTS < POINTS // 2 else row // POINTS + 1
        m_b = row // POINTS + 1
        values = []
        for m, bits, against in ((m_a, bits_a, against_a), (m_b, bits_b, against_b)):
            bit = bits[m] if m < CYCLES else 0
            sign = 1.0 if bit else -1.0
            if m in against:
                sign = -sign * against[m]
            else:
                sign *= 0.02
            values.extend((VCM + sign / 2, VCM - sign / 2))
        nodes.append(values)
    return nodes


def write(name, names, columns):
    lines = [" " + " ".join(names)]
    for row in range(POINTS * CYCLES):
        cells = [row * PERIOD / POINTS] + [column[row] for column in columns]
        lines.append(" " + " ".join(f"{value:.10e}" for value in cells))
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    plain = ["time", "v(d1)", "v(d2)", "v(vdd)"]
    supply = [VDD] * (POINTS * CYCLES)
    for name, bits_a, bits_b in (("bits_quarter.txt", [1, 0, 0, 0] * 3, [0, 0, 0, 1] * 3),
                                 ("bits_three_quarters.txt", [1, 1, 1, 0] * 3, [1, 1, 0, 1] * 3)):
        d1, d2 = levels(bits_a, bits_b)
        write(name, plain, [d1, d2, supply])

    bits_a, bits_b = [1, 1, 1, 0] * 3, [1, 1, 0, 1] * 3
    d1, d2 = levels(bits_a, bits_b)
    nodes = adders(bits_a, bits_b, {5: 0.02}, {7: 0.001})
    write("bits_checked.txt", plain + ["v(cmpap)", "v(cmpan)", "v(cmpbp)", "v(cmpbn)"],
          [d1, d2, supply] + [[row[index] for row in nodes] for index in range(4)])


if __name__ == "__main__":
    main()
