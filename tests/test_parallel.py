"""Tests of the split bench runner."""
import argparse
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import parallel  # noqa: E402

DECK = """Title of the deck
.include top/trms.spice
.param fs=256k rms=0.01
.param ratio=0.5 y=0.2
vin in 0 {rms}
.control
tran 100n 1m
.endc
.end
"""


# variants

def test_variant_parses_name_and_pairs():
    assert parallel.variant("200:rms=0.2,y=0.1") == ("200", [["rms", "0.2"], ["y", "0.1"]])


@pytest.mark.parametrize("text", ["200", ":rms=0.2", "200:rms", "200:=0.2", "200:rms="])
def test_variant_rejects_garbled(text):
    with pytest.raises(argparse.ArgumentTypeError):
        parallel.variant(text)


# parameters

def test_set_parameter_changes_one_value_only():
    deck = parallel.set_parameter(DECK, "rms", "0.2")
    assert ".param fs=256k rms=0.2" in deck
    assert "{rms}" in deck
    assert ".param ratio=0.5 y=0.2" in deck


def test_set_parameter_on_a_later_line():
    deck = parallel.set_parameter(DECK, "ratio", "-0.5")
    assert ".param ratio=-0.5 y=0.2" in deck


@pytest.mark.parametrize("name", ["level", "s"])
def test_set_parameter_missing_fails(name):
    with pytest.raises(ValueError):
        parallel.set_parameter(DECK, name, "1")


def test_set_parameter_twice_fails():
    with pytest.raises(ValueError):
        parallel.set_parameter(DECK + ".param rms=0.3\n", "rms", "1")


# run decks

def test_localise_makes_includes_absolute():
    title, body = parallel.localise(DECK)
    assert title == "Title of the deck"
    include = body[0].split()[1]
    assert os.path.isabs(include) and include.endswith(os.path.join("top", "trms.spice"))


def test_failure_lines_are_found():
    log = "Circuit: x\nError: no such vector y\npower_uw = 3.6e+02\n"
    assert parallel.failed(log) == ["Error: no such vector y"]
    assert parallel.failed("power_uw = 3.6e+02\n") == []
    assert parallel.failed("doAnalyses: TRAN:  Timestep too small\n")
