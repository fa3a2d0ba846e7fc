from pathlib import Path

import pytest

from crivo import staircase
from crivo.staircase import StaircaseError, bracket, decisions

ROOT = Path(__file__).resolve().parents[1]


def ngspice_output(levels):
    lines = []
    for index, (outp, outn) in enumerate(levels):
        lines += [f"outp_{index}             =  {outp}", f"outn_{index}             =  {outn}"]
    return "\n".join(lines)


# BRACKET


def test_bracket_of_a_positive_offset():
    assert bracket({1.0: -1, -1.0: -1, 1.5: 1, -1.5: -1}) == (1.0, 1.5)


def test_bracket_ignores_the_order_of_inputs():
    first = {0.5: 1, -0.5: -1, 0.25: -1, -0.25: -1}
    second = dict(reversed(list(first.items())))
    assert bracket(first) == bracket(second) == (0.25, 0.5)


def test_bracket_open_above_and_below():
    assert bracket({3.0: -1, -3.0: -1}) == (3.0, None)
    assert bracket({3.0: 1, -3.0: 1}) == (None, -3.0)


def test_bracket_just_inside_the_window():
    assert bracket({3.0: 1, -3.0: -1, 2.0: -1, -2.0: -1}) == (2.0, 3.0)


def test_sign_changing_twice_fails():
    with pytest.raises(StaircaseError, match="more than once"):
        bracket({1.0: -1, 0.5: 1, -0.5: -1, -1.0: 1})


# READING NGSPICE


def test_decisions_read_both_outputs():
    output = ngspice_output([(3.3, 1e-9), (2e-9, 3.3), (3.0, 0.3)])
    assert decisions(output, [0.5, -0.5, 0.25], 3.3) == {0.5: 1, -0.5: -1, 0.25: 1}


def test_missing_measurement_fails():
    output = ngspice_output([(3.3, 1e-9)])
    with pytest.raises(StaircaseError, match="no outp_1"):
        decisions(output, [0.5, -0.5], 3.3)


def test_garbled_measurement_fails():
    output = ngspice_output([(3.3, "nan(x")])
    with pytest.raises(StaircaseError, match="outn_0 reads"):
        decisions(output, [0.5], 3.3)


@pytest.mark.parametrize("levels", [(3.3, 3.3), (0.0, 0.0), (2.9, 0.1), (3.2, 0.4)])
def test_both_outputs_alike_is_no_decision(levels):
    with pytest.raises(StaircaseError, match="no decision"):
        decisions(ngspice_output([levels]), [0.5], 3.3)


# INPUTS


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StaircaseError, match="no netlist file"):
        staircase.measure(tmp_path / "none.spice", "tt_27", 1.65, work=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(StaircaseError, match="no corner nokit_27"):
        staircase.measure(ROOT / "tests/cases/not_crivo_core.spice", "nokit_27", 1.65, work=tmp_path)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(StaircaseError, match="ngspice failed"):
        staircase.measure(ROOT / "tests/cases/not_crivo_core.spice", "tt_27", 1.65, steps=(0.5,), work=tmp_path)


@pytest.mark.parametrize("steps", [(0.5, 0.0), (-1.0,)])
def test_steps_must_be_positive(steps):
    with pytest.raises(StaircaseError, match="not positive"):
        staircase.sequence(steps)


# ON THE SCHEMATIC


def test_schematic_offset_within_half_a_millivolt(tmp_path, core_netlist):
    low, high = staircase.measure(core_netlist, "tt_27", 1.65, steps=(1.0, 0.5), work=tmp_path)
    assert low is not None and high is not None
    assert -0.5 <= low < high <= 0.5


def test_known_offset_is_bracketed(tmp_path, core_netlist):
    # A 0.75 mV source in series with INP gives a known offset of +0.75 mV,
    # which catches a swapped sense or a factor of two
    core = core_netlist.read_text()
    shifted = core.replace(".subckt crivo_core ", ".subckt crivo_core_inner ").replace(".ends crivo_core", ".ends crivo_core_inner")
    shifted += "\n.subckt crivo_core VDD VSS INP INN CLK OUTP OUTN\nVshift INP inner 0.75m\nXinner VDD VSS inner INN CLK OUTP OUTN crivo_core_inner\n.ends crivo_core\n"
    netlist = tmp_path / "shifted.spice"
    netlist.write_text(shifted)
    assert staircase.measure(netlist, "tt_27", 1.65, steps=(1.0, 0.5), work=tmp_path) == (0.5, 1.0)
