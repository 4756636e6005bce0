"""Tests of the drawn core's loop coefficients."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import coefficients  # noqa: E402
import loop  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "core_extracted.spice")
KEYS = [(c, s) for c in "ab" for s in "pn"]


def variant(tmp_path, old, new=None):
    """The case with the line that holds old replaced by new (or dropped)."""
    lines = open(CASE).read().splitlines()
    hits = [i for i, line in enumerate(lines) if old in line]
    assert len(hits) == 1, old
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = lines[hits[0]].replace(old, new)
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(tmp_path, netlist, capsys):
    status = coefficients.main(["--netlist", netlist, "--output", str(tmp_path / "core.toml"),
                                "--int1-loads", str(tmp_path / "loads.inc")])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def test_known_answer():
    drawn = coefficients.coefficients(*coefficients.parse(CASE))
    for key in KEYS:
        values = drawn[key]
        assert values["int1_input"] == pytest.approx(2.0)
        assert values["int1_reference"] == pytest.approx(10.0)
        assert values["int1_integrating"] == pytest.approx(18.0)
        assert values["int2_input"] == pytest.approx(2.0)
        assert values["int2_integrating"] == pytest.approx(11.0)
        assert [values[n] for n in ("wx", "w1", "w2", "dither")] == pytest.approx([3.0, 17.0, 46.0, 4.0])
        assert values["parasitic"] == pytest.approx(2.0)
        assert values["a1 input"] == pytest.approx(17 / 18)
        assert values["a1 reference"] == pytest.approx(17 / 18)
        assert values["a2"] == pytest.approx(1.0)
    assert coefficients.outside(drawn) == []


def test_case_passes_and_writes_the_drawn_core(tmp_path, capsys):
    status, text = run(tmp_path, CASE, capsys)
    assert status == 0, text
    first = (tmp_path / "core.toml").read_text().splitlines()[0]
    assert "layout/coefficients.py generated" in first and "extraction of the drawn core" in first
    params = loop.drawn_core(tmp_path / "core.toml")
    assert (params.int1_integrating, params.int2_integrating) == pytest.approx((18.0, 11.0))
    assert (params.wx, params.w1, params.w2, params.adder_parasitic) == pytest.approx((3.0, 17.0, 46.0, 2.0))
    for copy in params.copies:
        assert (copy.int1_input, copy.int1_reference, copy.int2_input, copy.dither) == pytest.approx((2, 10, 2, 4))
        assert copy.dac == loop.Copy().dac


def test_one_side_outside_is_named(tmp_path, capsys):
    # int1's p side over 24 Cu: 0.71 of the schematic's on copies A and B of that side alone
    status, text = run(tmp_path, variant(tmp_path, "o1n vg1p 9.01e-13", "o1n vg1p 1.219e-12"), capsys)
    assert status == 1
    assert "a1 input of ap" in text and "a1 input of bp" in text
    assert "a1 input of an" not in text and "a1 input of bn" not in text


def test_a_weight_high_by_five_percent_is_named(tmp_path, capsys):
    # abdp's plate to its node 10.6 fF more: Cd 4.2 Cu on copy B's p side
    status, text = run(tmp_path, variant(tmp_path, "abdp abpg 159f", "abdp abpg 169.6f"), capsys)
    assert status == 1
    assert "dither share of bp" in text
    assert "dither share of ap" not in text and "dither share of bn" not in text


def test_int2_off_the_schematic_is_named(tmp_path, capsys):
    status, text = run(tmp_path, variant(tmp_path, "o2p vg2n 0.53p", "o2p vg2n 0.6p"), capsys)
    assert status == 1
    assert "a2 of an" in text and "a2 of bn" in text and "a2 of ap" not in text


def test_missing_branch_fails(tmp_path, capsys):
    status, text = run(tmp_path, variant(tmp_path, "X27 s2bnl s2bnr"), capsys)
    assert status != 0
    assert "s2bnl to s2bnr" in text
    assert not (tmp_path / "core.toml").exists()


def test_missing_netlist_fails(tmp_path, capsys):
    status, text = run(tmp_path, str(tmp_path / "absent.spice"), capsys)
    assert status != 0 and "no extracted netlist" in text


def test_netlist_without_parasitics_fails(tmp_path):
    lines = [line for line in open(CASE).read().splitlines() if not line.startswith("C")]
    path = tmp_path / "bare.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not an extraction"):
        coefficients.parse(str(path))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="not a capacitance"):
        coefficients.parse(variant(tmp_path, "aavp aapg 848f", "aavp aapg 848x"))


def test_drawn_core_needs_every_field(tmp_path, capsys):
    run(tmp_path, CASE, capsys)
    path = tmp_path / "core.toml"
    path.write_text(path.read_text().replace("wx = 3.0000\n", ""))
    with pytest.raises(ValueError, match="loop"):
        loop.drawn_core(path)


def test_committed_drawn_core_loads():
    params = loop.drawn_core()
    assert params.int1_integrating > loop.LoopParameters().int1_integrating


def test_int1_loads_split_the_four_nodes_from_the_rest():
    units, coupling = coefficients.parse(CASE)
    text = coefficients.int1_loads(coupling, CASE)
    values = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("cx")}
    across = coupling[frozenset(("vg1p", "o1n"))] * 1e15
    rest = sum(v for pair, v in coupling.items() if "vg1p" in pair and not pair <= {"vg1p", "vg1n", "o1p", "o1n"})
    assert values["cxvgpon"] == f"{across:.2f}f"
    assert values["cxvgp"] == f"{rest * 1e15:.2f}f"


def test_int1_loads_need_parasitics_on_each_node():
    with pytest.raises(ValueError):
        coefficients.int1_loads({frozenset(("vg1p", "o1n")): 1e-15}, CASE)
