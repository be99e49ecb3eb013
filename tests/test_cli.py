import pytest

from conftest import CASES
from pare.cases import load_case
from pare.check import CaseFigures, NodeFigures, worst_line
from pare.cli import main as pare_main

COMMANDS = ["check", "elmore", "reduce", "cases", "characterise"]


# HELP

def test_help_exits_zero(capsys):
    with pytest.raises(SystemExit) as done:
        pare_main(["--help"])
    assert done.value.code == 0
    out = capsys.readouterr().out
    assert all(command in out for command in COMMANDS)


@pytest.mark.parametrize("command", COMMANDS)
def test_help_of_each_command_exits_zero(command, capsys):
    with pytest.raises(SystemExit) as done:
        pare_main([command, "--help"])
    assert done.value.code == 0
    assert f"usage: pare {command}" in capsys.readouterr().out


# MAIN JOB

def run(arguments, tmp_path):
    return pare_main(["check", str(CASES / "ladder3.toml"), str(CASES / "branch3.toml"), "--workers", "1",
                      "--run-root", str(tmp_path)] + arguments)


def test_main_job_prints_a_line_per_net_and_the_worst(capsys, tmp_path):
    assert run([], tmp_path) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert lines[0].split() == ["net", "nodes", "sinks", "elmore_ns", "delay_ns", "delay_err_%", "elmore_err_%",
                                "monotone", "bound"]
    ladder = lines[1].split()
    assert ladder[:5] == ["ladder3", "3", "1", "6.000000", "4.502750"] and ladder[-2:] == ["pass", "pass"]
    assert lines[2].split()[:3] == ["branch3", "3", "2"]
    assert "ngspice_moment_ns" not in captured.out
    assert lines[-2] == "2 nets, 0 refused, 0 with a refusal or a failed proof"
    assert lines[-1].startswith("worst net branch3: 50% delay ")
    assert captured.err.splitlines() == ["ngspice: 1 of 2 nets", "ngspice: 2 of 2 nets"]


def test_main_job_prints_every_node_when_asked(capsys, tmp_path):
    assert run(["--nodes"], tmp_path) == 0
    out = capsys.readouterr().out
    assert out.count("ngspice_moment_ns") == 2 and "ld:A" in out and "ld2:A" in out
    assert run(["--net", "branch3"], tmp_path) == 0
    out = capsys.readouterr().out
    assert out.count("ngspice_moment_ns") == 1 and "ladder3" not in out and "ld2:A" in out
    assert run(["--net", "nonet"], tmp_path) == 2
    assert "no case named nonet" in capsys.readouterr().err


def figures(case, delay, ngspice_delay):
    node = NodeFigures("n", 2.0, 2.0, delay, ngspice_delay, 2.0)
    return CaseFigures(load_case(CASES / f"{case}.toml"), [node], size=1)


def test_worst_net_in_both_orders():
    first, second = figures("ladder3", 1.0, 1.0), figures("branch3", 1.1, 1.0)
    assert worst_line([first, second]).startswith("worst net branch3: 50% delay 1.00e+01%")
    assert worst_line([second, first]).startswith("worst net branch3")
    assert worst_line([]) == "no net was compared with ngspice"
