"""Tests of the main job's reading of signoff sim."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import main_job  # noqa: E402

CASES = os.path.join(HERE, "cases")


def output(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read().splitlines()


def test_figures_of_the_converter_line():
    values = main_job.wanted(main_job.figures(output("signoff_sim_converter.txt"), "converter", "tt"),
                             main_job.FIGURES)
    assert values == {"reading_error_pct": -0.45721, "power_uw": 407.32}


@pytest.mark.parametrize("name", ["signoff_sim_post_failed.txt", "signoff_sim_ngspice_failed.txt"])
def test_failed_run_gives_no_figures(name):
    with pytest.raises(ValueError):
        main_job.figures(output(name), "converter", "tt")


def test_missing_figure_fails():
    values = main_job.figures(output("signoff_sim_no_power.txt"), "converter", "tt")
    with pytest.raises(ValueError, match="power_uw"):
        main_job.wanted(values, main_job.FIGURES)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        main_job.wanted({"reading_error_pct": "-0.4", "power_uw": "40x"}, main_job.FIGURES)


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_other_corner_or_no_line_fails(corner):
    with pytest.raises(ValueError):
        main_job.figures(output("signoff_sim_converter.txt"), "converter", corner)


def run_main(monkeypatch, capsys, tmp_path, status, name, folder=True):
    monkeypatch.setattr(main_job, "simulate", lambda command: (status, output(name)))
    if folder:
        (tmp_path / "spec" / "converter" / "tt").mkdir(parents=True)
    code = main_job.main(["--out", str(tmp_path)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_main_ends_with_figures_and_folder(monkeypatch, capsys, tmp_path):
    # the agreement row has no figure yet, so signoff sim exits 1 though the converter ran
    code, lines, _ = run_main(monkeypatch, capsys, tmp_path, 1, "signoff_sim_converter.txt")
    assert code == 0
    assert "minutes" in lines[1]
    assert lines[-3:] == ["reading_error_pct = -0.45721", "power_uw = 407.32",
                          f"run folder: {tmp_path / 'spec' / 'converter' / 'tt'}"]


@pytest.mark.parametrize("status, name, folder", [
    (1, "signoff_sim_post_failed.txt", True),
    (1, "signoff_sim_ngspice_failed.txt", True),
    (1, "signoff_sim_no_power.txt", True),
    (2, "signoff_sim_converter.txt", True),
    (1, "signoff_sim_converter.txt", False),
])
def test_main_fails(monkeypatch, capsys, tmp_path, status, name, folder):
    code, lines, err = run_main(monkeypatch, capsys, tmp_path, status, name, folder)
    assert code != 0
    assert "failed" in err
    assert not any(line.startswith("run folder") for line in lines)


def test_main_fails_without_signoff(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main_job.main(["--out", str(tmp_path)]) != 0
    assert "did not start" in capsys.readouterr().err
