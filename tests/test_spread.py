"""Tests of the spread over the corners."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spread  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def case(name):
    return os.path.join(HERE, "cases", name)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # included files are named from the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)


def test_corner_names_follow_the_include():
    assert spread.corner_names(case("spread_config.toml")) == CORNERS


def test_row_values_of_one_row():
    assert spread.row_values(case("spread_values.csv"), "balance") == {"tt": 150, "ss_cold": 145, "ff_hot": 157.5}


def test_spread_greatest_less_least_in_both_orders():
    values = {"tt": 150.0, "ss_cold": 145.0, "ff_hot": 157.5}
    width, share = spread.spread(values, CORNERS)
    assert width == pytest.approx(12.5)
    assert share == pytest.approx(100 * 12.5 / 150.833333)
    assert spread.spread(values, CORNERS[::-1]) == pytest.approx((width, share))


def test_spread_fails_on_a_missing_corner():
    with pytest.raises(ValueError, match="ff_hot"):
        spread.spread(spread.row_values(case("spread_partial.csv"), "balance"), CORNERS)


@pytest.mark.parametrize("name", ["spread_garbled.csv", "spread_twice.csv", "spread_columns.csv", "absent.csv"])
def test_row_values_rejects(name):
    with pytest.raises(ValueError):
        spread.row_values(case(name), "balance")


def test_cli_prints_each_corner_and_the_spread(capsys):
    status = spread.main(["x", "balance", "--config", case("spread_config.toml"), "--table", case("spread_values.csv")])
    out = capsys.readouterr().out
    assert status == 0
    assert "balance_ss_cold = 145" in out
    assert "balance_spread = 12.5" in out


@pytest.mark.parametrize("config, table", [
    ("spread_config.toml", "spread_partial.csv"),
    ("spread_config.toml", "absent.csv"),
    ("absent.toml", "spread_values.csv"),
    ("spread_config.toml", "spread_values.csv:nosuch"),
])
def test_cli_fails_without_every_corner(capsys, config, table):
    table, _, row = table.partition(":")
    status = spread.main(["x", row or "balance", "--config", case(config), "--table", case(table)])
    captured = capsys.readouterr()
    assert status != 0
    assert "spread" not in captured.out
    assert captured.err
