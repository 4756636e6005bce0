"""Loop coefficients of the drawn core."""
import argparse
import os
import re
import sys
from collections import Counter, defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import loop  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "signoff", "divider_sc", "netlists", "divider_sc.spice")
INT1_LOADS = os.path.join(ROOT, "benches", "ota_int1_loads.inc")
MIM = "sky130_fd_pr__cap_mim_m3_1"
COPIES = ("a", "b")
SIDES = ("p", "n")
CHOSEN = loop.LoopParameters()     # the chosen loop of the crest grid
# the integrating capacitor each side's input charges: vg1p's is o1n to vg1p, and so on
INTEGRATING = {"int1": {"p": ("o1n", "vg1p"), "n": ("o1p", "vg1n")},
               "int2": {"p": ("o2n", "vg2p"), "n": ("o2p", "vg2n")}}
ADDER = ("wx", "w1", "w2", "dither")
INT1_RANGE = (0.85, 1.0)
INT2_RANGE = (1.0, 1.0)
ADDER_TOLERANCE = 0.03
PRINTED = 0.0005                       # ranges hold to the printed precision
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?f?", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse(path):
    """MIM units per (top, bottom) net pair and parasitic C in farads per unordered net pair."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no extracted netlist at {path}")
    lines = []
    for raw in open(path).read().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    units, coupling = Counter(), defaultdict(float)
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        kind = tokens[0][0].lower()
        if kind == "x" and MIM in tokens:
            size = dict(t.split("=", 1) for t in tokens if "=" in t)
            if (float(size.get("w", "nan")), float(size.get("l", "nan"))) != (5.0, 5.0):
                raise ValueError(f"not a 5 um unit: {line}")
            units[(tokens[1], tokens[2])] += 1
        elif kind == "c":
            if len(tokens) < 4:
                raise ValueError(f"garbled capacitor line: {line}")
            if tokens[1] != tokens[2]:
                coupling[frozenset(tokens[1:3])] += number(tokens[3])
    if not units:
        raise ValueError(f"no {MIM} instances in {path}")
    if not coupling:
        raise ValueError(f"no parasitic capacitance in {path}: not an extraction")
    return units, coupling


def branch(units, coupling, top, bottom):
    """Units of the MIMs from top to bottom plus the parasitic C between the two nets, in Cu."""
    count = units.get((top, bottom), 0)
    if not count:
        raise LookupError(f"no MIM units from {top} to {bottom}")
    return count + coupling.get(frozenset((top, bottom)), 0.0) / loop.UNIT


def adder(units, coupling, copy, side):
    """Weights wx, w1, w2, dither and the node's remaining parasitic of one adder, in Cu.

    The node is cmpXY and aXYg, which the nr switch joins outside rectifier mode. A weight is its plate's
    units plus the C from the plate to either net of the node; the parasitic is every other C on the node.
    """
    comparator, node = f"cmp{copy}{side}", f"a{copy}{side}g"
    nets = {comparator, node}
    plates = {"wx": (f"a{copy}x{side}", comparator), "w1": (f"a{copy}v{side}", node),
              "w2": (f"a{copy}w{side}", node), "dither": (f"a{copy}d{side}", node)}
    weights = {}
    for name, (plate, onto) in plates.items():
        count = units.get((plate, onto), 0) or units.get((onto, plate), 0)   # x: the node is the top plate
        if not count:
            raise LookupError(f"no MIM units from {plate} to {onto}")
        weights[name] = count + sum(coupling.get(frozenset((plate, n)), 0.0) for n in nets) / loop.UNIT
    own = {plate for plate, _ in plates.values()}
    weights["parasitic"] = sum(value for pair, value in coupling.items()
                               if len(pair & nets) == 1 and not pair & own) / loop.UNIT
    return weights


def coefficients(units, coupling):
    """Every branch in Cu and every ratio to the chosen loop's, keyed by (copy, side).

    A branch is its MIM units plus the parasitic C between its two nets over loop.UNIT (53 fF; the kit's
    typical model gives 53.3 fF for a 5 um unit). The ratios are int1's and int2's coefficients (input
    over integrating) and each adder weight's share of wx + w1 + w2 + Cd, each over the chosen loop's.
    Magic also puts about 2.2 fF between the plates of every unit (its met4 pad's fringe onto its own
    bottom plate), so every branch reads about 4 % over its units; the ratios carry it alike.
    """
    drawn = {}
    for copy in COPIES:
        for side in SIDES:
            key = copy + side
            values = {
                "int1_input": branch(units, coupling, f"s1{key}l", f"s1{key}r"),
                "int1_reference": branch(units, coupling, f"r1{key}t", f"r1{key}b"),
                "int1_integrating": branch(units, coupling, *INTEGRATING["int1"][side]),
                "int2_input": branch(units, coupling, f"s2{key}l", f"s2{key}r"),
                "int2_integrating": branch(units, coupling, *INTEGRATING["int2"][side]),
                **adder(units, coupling, copy, side),
            }
            drawn[(copy, side)] = values
    # the reference takes either side's integrating capacitor by the bit: their mean
    int1_mean = sum(drawn[(c, s)]["int1_integrating"] for c in COPIES for s in SIDES) / 4
    chosen = CHOSEN.copies[0]
    weights = {"wx": CHOSEN.wx, "w1": CHOSEN.w1, "w2": CHOSEN.w2, "dither": chosen.dither}
    for values in drawn.values():
        values["a1 input"] = (values["int1_input"] / values["int1_integrating"]) / (
            chosen.int1_input / CHOSEN.int1_integrating)
        values["a1 reference"] = (values["int1_reference"] / int1_mean) / (
            chosen.int1_reference / CHOSEN.int1_integrating)
        values["a2"] = (values["int2_input"] / values["int2_integrating"]) / (
            chosen.int2_input / CHOSEN.int2_integrating)
        total = sum(values[name] for name in ADDER)
        for name in ADDER:
            values[f"{name} share"] = (values[name] / total) / (weights[name] / sum(weights.values()))
    return drawn


def outside(drawn):
    """Every ratio outside the range the bit-true loop was run over (doc/loop_choice.rst, sensitivity):
    int1's 0.85 to 1.0, int2's the chosen value alone, the adder shares within 3 %."""
    ranges = {"a1 input": INT1_RANGE, "a1 reference": INT1_RANGE, "a2": INT2_RANGE,
              **{f"{name} share": (1 - ADDER_TOLERANCE, 1 + ADDER_TOLERANCE) for name in ADDER}}
    found = []
    for (copy, side), values in drawn.items():
        for name, (low, high) in ranges.items():
            if not low - PRINTED <= values[name] <= high + PRINTED:
                found.append(f"{name} of {copy}{side}: {values[name]:.3f} of the chosen loop's, "
                             f"outside {low:g} to {high:g}")
    return found


ROWS = [("int1 input (s1)", "int1_input", "int1_input"), ("int1 reference (r1)", "int1_reference", "int1_reference"),
        ("int1 integrating", "int1_integrating", "int1_integrating"), ("int2 input (s2)", "int2_input", "int2_input"),
        ("int2 integrating", "int2_integrating", "int2_integrating"), ("adder wx", "wx", "wx"), ("adder w1", "w1", "w1"),
        ("adder w2", "w2", "w2"), ("adder Cd", "dither", "dither"), ("adder node parasitic", "parasitic", None),
        ("int1 a1 / loop", "a1 input", None), ("int1 reference / loop", "a1 reference", None),
        ("int2 a2 / loop", "a2", None), ("wx share / loop", "wx share", None),
        ("w1 share / loop", "w1 share", None), ("w2 share / loop", "w2 share", None),
        ("Cd share / loop", "dither share", None)]


def chosen_value(field):
    if field is None:
        return ""
    copy = CHOSEN.copies[0]
    return f"{getattr(copy, field) if hasattr(copy, field) else getattr(CHOSEN, field):g}"


def table(drawn):
    keys = [(c, s) for c in COPIES for s in SIDES]
    lines = [f"{'branch, Cu of ' + format(loop.UNIT * 1e15, 'g') + ' fF':<28}{'loop':>10}"
             + "".join(f"{c + s:>9}" for c, s in keys)]
    for label, name, field in ROWS:
        lines.append(f"{label:<28}{chosen_value(field):>10}" + "".join(f"{drawn[k][name]:9.3f}" for k in keys))
    return "\n".join(lines)


def means(drawn):
    """LoopParameters fields from the drawn loop: the p and n sides' mean, adders over both copies."""
    def mean(name, copies=COPIES):
        values = [drawn[(c, s)][name] for c in copies for s in SIDES]
        return sum(values) / len(values)
    shared = {"int1_integrating": mean("int1_integrating"), "int2_integrating": mean("int2_integrating"),
              "wx": mean("wx"), "w1": mean("w1"), "w2": mean("w2"), "adder_parasitic": mean("parasitic")}
    copies = {c: {name: mean(name, (c,)) for name in ("int1_input", "int1_reference", "int2_input", "dither")}
              for c in COPIES}
    return shared, copies


def toml_text(drawn, netlist):
    shared, copies = means(drawn)
    lines = ["# layout/coefficients.py generated this file from the extraction of the drawn core; do not edit",
             f"# {os.path.relpath(netlist, ROOT)}: units plus parasitic across the plates over "
             f"{loop.UNIT * 1e15:g} fF, means of the p and n sides", "", "[loop]"]
    lines += [f"{name} = {value:.4f}" for name, value in shared.items()]
    for c in COPIES:
        lines += ["", f"[copy.{c}]"] + [f"{name} = {value:.4f}" for name, value in copies[c].items()]
    return "\n".join(lines) + "\n"


# int1's nodes in its bench, and the next stage's top plates that sample each bench node (int2's input
# and the adder's v1 plate of each copy)
INT1_NODES = {"vg1p": "vgp", "vg1n": "vgn", "o1p": "op", "o1n": "on"}
NEXT_STAGE = {"lp": (("s2anl", "s2anr"), ("aavp", "aapg")), "ln": (("s2apl", "s2apr"), ("aavn", "aang")),
              "lbp": (("s2bnl", "s2bnr"), ("abvp", "abpg")), "lbn": (("s2bpl", "s2bpr"), ("abvn", "abng"))}


def int1_loads(coupling, netlist):
    """int1 bench include: the extraction's C among int1's four nodes, the rest of each node's C to ground,
    and the C of the next stage's top plates besides the C across their own plates."""
    lines = ["* layout/coefficients.py generated this file from the extraction of the drawn core; do not edit",
             f"* {os.path.relpath(netlist, ROOT)}: C among int1's virtual grounds and outputs, the rest of each",
             "* node's C to ground (the other nets are quiet or ground for the loop gain), and the next stage's",
             "* top-plate C to ground besides the C across its plates"]
    nets = list(INT1_NODES)

    def present(net):
        if not any(net in pair for pair in coupling):
            raise ValueError(f"no parasitic C on {net}")

    for k, a in enumerate(nets):
        present(a)
        for b in nets[k + 1:]:
            value = coupling.get(frozenset((a, b)), 0.0)
            lines.append(f"cx{INT1_NODES[a]}{INT1_NODES[b]} {INT1_NODES[a]} {INT1_NODES[b]} {value * 1e15:.2f}f")
    for a in nets:
        rest = sum(v for pair, v in coupling.items() if a in pair and not pair <= set(nets))
        lines.append(f"cx{INT1_NODES[a]} {INT1_NODES[a]} 0 {rest * 1e15:.2f}f")
    for node, plates in NEXT_STAGE.items():
        total = 0.0
        for top, bottom in plates:
            present(top)
            total += sum(v for pair, v in coupling.items() if top in pair and pair != frozenset((top, bottom)))
        lines.append(f"cx{node} {node} 0 {total * 1e15:.2f}f")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print and check the drawn core's loop coefficients and "
                                                 "write them for loop.drawn_core(); exit 1 on a value outside")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--output", default=loop.CORE_COEFFICIENTS)
    parser.add_argument("--int1-loads", default=INT1_LOADS)
    args = parser.parse_args(argv)
    try:
        units, coupling = parse(args.netlist)
        drawn = coefficients(units, coupling)
        loads = int1_loads(coupling, args.netlist)
    except (OSError, ValueError, LookupError) as error:
        print(f"coefficients: {error}", file=sys.stderr)
        return 2
    print(f"drawn core from {os.path.relpath(args.netlist, ROOT)}: units plus parasitic across the plates over "
          f"{loop.UNIT * 1e15:g} fF")
    print(table(drawn))
    with open(args.output, "w") as handle:
        handle.write(toml_text(drawn, args.netlist))
    print(f"wrote {os.path.relpath(args.output, ROOT)}")
    with open(args.int1_loads, "w") as handle:
        handle.write(loads)
    print(f"wrote {os.path.relpath(args.int1_loads, ROOT)}")
    found = outside(drawn)
    for line in found:
        print(f"OUTSIDE {line}")
    if found:
        print(f"{len(found)} values outside the range the loop was run over")
        return 1
    print("every coefficient inside the range the loop was run over")
    return 0


if __name__ == "__main__":
    sys.exit(main())
