import json
import re
import tomllib
from pathlib import Path

import pytest

from crivo import netlist, reference, sizer

ROOT = Path(__file__).resolve().parents[1]
RECORDED = tomllib.loads((ROOT / "tests/cases/reference_ngspice.toml").read_text())
DESIGN = tomllib.loads((ROOT / "design/crivo_sizer.toml").read_text())
COMMITTED = ROOT / "design/crivo_ref.toml"


def design_with(**changes):
    design = json.loads(json.dumps(DESIGN))
    for key, value in changes.items():
        design["reference"][key] = value
    return design


# RESISTOR


@pytest.mark.parametrize("shape", sorted(RECORDED["resistor_ohm"]))
def test_resistor_matches_ngspice(shape):
    width, length = (float(part) for part in shape.split("x"))
    for temp, ohms in RECORDED["resistor_ohm"][shape].items():
        assert reference.resistance({"width": width, "length": length}, float(temp)) == pytest.approx(ohms, rel=0.002)


def test_body_coefficients_lower_hot_resistance():
    size = {"width": 0.69, "length": 5.25}
    assert reference.resistance(size, 125, body_tc=True) < 0.8 * reference.resistance(size, 125)
    assert reference.resistance(size, -40, body_tc=True) > 1.15 * reference.resistance(size, -40)


def test_length_for_inverts_resistance():
    length = reference.length_for(16e3, 0.69, 27, 0.05)
    assert reference.resistance({"width": 0.69, "length": length}, 27) == pytest.approx(16e3, rel=0.01)


# SPREAD


@pytest.mark.parametrize("values", [{"a": 4.0, "b": 6.0}, {"a": 6.0, "b": 4.0}])
def test_spread_in_both_orders(values):
    assert reference.spread(values) == pytest.approx(1.5)


@pytest.mark.parametrize("values", [{}, {"a": 0.0, "b": 5.0}, {"a": -1.0, "b": 5.0}])
def test_spread_refuses_empty_or_zero(values):
    with pytest.raises(reference.ReferenceError):
        reference.spread(values)


# DESIGN INPUT


def test_committed_design_is_read():
    assert reference.reference_choices(DESIGN, "design")["target_ua"] == 5.0


@pytest.mark.parametrize("key, value, message", [
    ("target_ua", 0, "target_ua"),
    ("target_ua", "five", "target_ua"),
    ("load_v", -0.1, "load_v"),
    ("supply_v", [3.6, 3.0], "supply_v"),
    ("supply_v", [3.0], "supply_v"),
    ("resistor_width", 0.7, "resistor_width"),
    ("longest_resistor", 0, "longest_resistor"),
])
def test_garbled_reference_fails(key, value, message):
    with pytest.raises(reference.ReferenceError, match=message):
        reference.reference_choices(design_with(**{key: value}), "design")


@pytest.mark.parametrize("ratio, fails", [(1, True), (2, False)])
def test_ratio_limit(ratio, fails):
    design = design_with()
    design["search"]["reference"]["ratios"] = [ratio]
    if fails:
        with pytest.raises(reference.ReferenceError, match="ratio"):
            reference.reference_choices(design, "design")
    else:
        reference.reference_choices(design, "design")


def test_missing_section_fails():
    design = design_with()
    del design["reference"]
    with pytest.raises(reference.ReferenceError, match=r"\[reference\]"):
        reference.reference_choices(design, "design")


def test_missing_fixed_size_fails():
    design = design_with()
    del design["fixed"]["startup_sense"]
    with pytest.raises(reference.ReferenceError, match="startup_sense"):
        reference.reference_choices(design, "design")


def test_missing_design_file_fails(tmp_path):
    assert reference.main(["--design", str(tmp_path / "none.toml"), "--output", str(tmp_path / "a.toml"),
                           "--predictions", str(tmp_path / "a.json")]) == 1


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[reference\ntarget_ua = 5")
    assert reference.main(["--design", str(path), "--output", str(tmp_path / "a.toml"),
                           "--predictions", str(tmp_path / "a.json")]) == 1


# RESISTOR LENGTH LIMITS


@pytest.mark.parametrize("length, message", [(0.45, "under 0.5"), (0.5, None)])
def test_resistor_length_limit(length, message):
    size = {"width": 0.69, "length": length}
    if message:
        with pytest.raises(netlist.SizeError, match=message):
            netlist.check_resistor("reference_resistor", size)
    else:
        netlist.check_resistor("reference_resistor", size)


# TEMPLATE


def test_template_renders_only_legal_devices():
    text = netlist.render("crivo_ref.spice.j2", netlist.load_sizes(COMMITTED), str(COMMITTED))
    assert ".subckt crivo_ref VDD VSS IREF" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    for line in devices:
        model = line.split()[5] if "res_xhigh_po" not in line else line.split()[4]
        assert model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__res_xhigh_po"), line
        width = float(re.search(r" w=([\d.]+)", line).group(1))
        length = float(re.search(r" l=([\d.]+)", line).group(1))
        if "res_xhigh_po" in line:
            assert width in netlist.RESISTOR_WIDTHS and length >= netlist.MIN_RESISTOR_LENGTH
        else:
            assert width >= netlist.MIN_WIDTH and length >= netlist.MIN_LENGTH
    assert not any(" m=" in line for line in devices)
    assert any(line.startswith("XMi ") for line in devices)


# PREDICTION AGAINST THE BENCH


@pytest.fixture(scope="module")
def predicted():
    spec = sizer.specification(ROOT / "signoff/comparator.limits.toml")
    corners = sizer.load_corners(spec, ROOT / "build/tables")
    temps = {name: float(spec["corners"][name]["temp"]) for name in corners}
    sizes = netlist.load_sizes(COMMITTED)
    return reference.predict(sizes, corners, temps, DESIGN["reference"])


def test_iref_prediction_matches_bench(predicted):
    for name, measured in RECORDED["iref_ua"].items():
        assert predicted[name]["iref_ua"] == pytest.approx(measured, rel=0.05), name
