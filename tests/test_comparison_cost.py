import os
import subprocess

import pytest

from crivo.spice import library_section

SCRIPT = "char/comparison_cost.sh"


def run(*args, environment=None):
    return subprocess.run(["bash", SCRIPT, *args], capture_output=True, text=True, env={**os.environ, **(environment or {})})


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


def test_deck_holds_the_tt_section_in_place_of_the_placeholder(tmp_path):
    result = run("tests/cases/not_crivo_core.spice", "1", str(tmp_path))
    assert "ngspice failed" in result.stderr
    lines = (tmp_path / "deck_0.sp").read_text().splitlines()
    section = library_section("tt")
    start = lines.index(section[0])
    assert lines[start:start + len(section)] == section
    assert not any(line.lower().startswith(".lib") or "@MODELS@" in line for line in lines)


def test_missing_pdk_root_fails_before_ngspice(tmp_path):
    result = run("tests/cases/not_crivo_core.spice", "1", str(tmp_path), environment={"PDK_ROOT": ""})
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert "no model lines of section tt" in result.stderr
    assert not (tmp_path / "deck_0.sp").exists()
