import subprocess

import pytest

from fielo import logic

TB = ["checks", "failures"]


def test_figures_from_a_finished_log():
    log = "FAIL at 3.0 us: settle\nchecks = 5009\nfailures = 1\nlogic_tb.sv:422: $finish called at 4874080804 (1ps)\n"
    assert logic.figures(log, TB) == {"checks": 5009, "failures": 1}


def test_a_log_without_the_figures_fails():
    with pytest.raises(logic.LogicError, match="no figure checks, failures"):
        logic.figures("logic_tb: stopped at the time limit of 20000 us\n", TB)
    with pytest.raises(logic.LogicError, match="no figure failures"):
        logic.figures("checks = 60\n", TB)


def test_a_figure_that_is_not_a_whole_number_fails():
    for value in ["", "x", "3.5", "12 checks"]:
        with pytest.raises(logic.LogicError, match="not a whole number"):
            logic.figures(f"checks = 60\nfailures = {value}\n", TB)


def test_a_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures("x_outputs = 0\nx_outputs = 0\n", ["x_outputs"])


def test_other_lines_and_names_are_left_alone():
    log = "samples = 57\n  x_outputs = 0  \nx_outputs_before = 3\n"
    assert logic.figures(log, ["x_outputs"]) == {"x_outputs": 0}


def test_main_prints_no_figure_when_the_bench_fails(tmp_path, monkeypatch, capsys):
    def crashed(bench, workdir, timeout):
        raise logic.LogicError("vvp exited 1")

    monkeypatch.setattr(logic, "run", crashed)
    assert logic.main(["tb", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""

    def slow(bench, workdir, timeout):
        raise subprocess.TimeoutExpired("vvp", timeout)

    monkeypatch.setattr(logic, "run", slow)
    assert logic.main(["reset", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        logic.main(["tb"])
