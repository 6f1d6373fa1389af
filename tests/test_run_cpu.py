import pathlib

import pytest

from icefield import run_cpu

PROC = pathlib.Path(__file__).parent / "cases" / "run_cpu" / "proc"


def test_stat_fields():
    assert run_cpu.read_stat(PROC, 100) == ("ngspice", 90, 32500)


def test_name_with_spaces_and_parentheses():
    assert run_cpu.read_stat(PROC, 400) == ("a (b) c", 1, 9)


def test_walks_up_through_the_shell():
    assert run_cpu.simulator_seconds(PROC, pid=200, ticks=100) == pytest.approx(325.0)


def test_own_parent_when_called_directly():
    assert run_cpu.simulator_seconds(PROC, pid=100, ticks=100) == pytest.approx(325.0)


def test_no_simulator_among_the_callers():
    with pytest.raises(LookupError):
        run_cpu.simulator_seconds(PROC, pid=500, ticks=100)
