import re

import pytest

from crivo import netlist

SIZES = "tests/cases/crivo_core_sizes.toml"


def render_text(text, tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return netlist.render("crivo_core.spice.j2", netlist.load_sizes(path), "sizes.toml")


def test_committed_sizes_render():
    text = netlist.render("crivo_core.spice.j2", netlist.load_sizes(SIZES), SIZES)
    assert ".subckt crivo_core VDD VSS INP INN CLK OUTP OUTN" in text
    pair = [line for line in text.splitlines() if re.match(r"XM[12]_\d ", line)]
    assert len(pair) == 8


def test_size_change_reaches_netlist(tmp_path):
    text = open(SIZES).read().replace(
        "[pair]\nnfet = {width = 1.0, length = 2.0", "[pair]\nnfet = {width = 1.5, length = 2.0")
    assert "width = 1.5" in text
    rendered = render_text(text, tmp_path)
    assert "XM1_0 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.500 l=2.000" in rendered


def test_missing_group_fails(tmp_path):
    text = open(SIZES).read().replace("[switch]", "[switches]")
    with pytest.raises(Exception, match="switch"):
        render_text(text, tmp_path)


@pytest.mark.parametrize("garbled, message", [
    ("width = \"wide\"", "not a number"),
    ("width = nan", "not a number"),
    ("width = 0.415", "under 0.42"),
    ("length = 0.495", "under 0.5"),
    ("fingers = 0", "fingers"),
    ("fingers = 1.5", "fingers"),
])
def test_garbled_size_fails(tmp_path, garbled, message):
    key = garbled.split(" = ")[0]
    line = "[switch]\nnfet = {width = 1.0, length = 0.5, fingers = 1}"
    fields = {"width": "width = 1.0", "length": "length = 0.5", "fingers": "fingers = 1"}
    bad = line.replace(fields[key], garbled)
    text = open(SIZES).read()
    assert line in text
    with pytest.raises(netlist.SizeError, match=message):
        render_text(text.replace(line, bad), tmp_path)


def test_missing_key_fails(tmp_path):
    line = "[switch]\nnfet = {width = 1.0, length = 0.5, fingers = 1}"
    text = open(SIZES).read().replace(line, "[switch]\nnfet = {width = 1.0, fingers = 1}")
    with pytest.raises(netlist.SizeError, match="length is missing"):
        render_text(text, tmp_path)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(netlist.SizeError):
        render_text("[switch\nnfet = {", tmp_path)
