import subprocess

import pytest

SCRIPT = "char/comparison_cost.sh"


def run(*args):
    return subprocess.run(["bash", SCRIPT, *args], capture_output=True, text=True)


def test_missing_netlist_fails():
    result = run("tests/cases/no_such_netlist.spice")
    assert result.returncode != 0
    assert "no netlist file" in result.stderr


@pytest.mark.parametrize("count", ["0", "ten", "-3"])
def test_bad_count_fails(count):
    result = run("tests/cases/not_crivo_core.spice", count)
    assert result.returncode != 0
    assert "whole number" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    result = run("tests/cases/not_crivo_core.spice", "1", str(tmp_path))
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "comparison_s" not in result.stdout
