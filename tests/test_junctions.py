import json
import math
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from crivo import junctions, netlist
from crivo.junctions import JunctionError
from crivo.layout import cell, core, primitives, reading
from crivo.layout.primitives import Drawing, Finger
from crivo.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import junction_extraction  # noqa: E402

DESIGN = ROOT / "design" / "crivo_core.toml"


def core_netlist(tmp_path, text=None, **changes):
    sizes = load_sizes(DESIGN)
    for group, kinds in changes.items():
        for kind, size in kinds.items():
            sizes[group][kind].update(size)
    path = tmp_path / "crivo_core.spice"
    path.write_text(text if text is not None else render("crivo_core.spice.j2", sizes, "test"))
    return path


def strips_of(layout):
    """Diffusion outside the gates, as drawn."""
    diff = [polygon for polygon in layout.cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["diff"]]
    poly = [polygon for polygon in layout.cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["poly"]]
    return gdstk.boolean(diff, poly, "not")


# STRIPS BY HAND


def test_two_fingers_share_their_drain():
    # 1 um wide, 0.5 um long: strips of a contact and its gate clearance,
    # 0.17 + 2 x 0.055, widened to 0.30 so that a stub keeps its pitch from
    # the gate's stub, 2 x 0.40 - 0.5
    fingers = [Finger("M0", "s", "g", "d", 1000, 500), Finger("M1", "d", "g", "s", 1000, 500)]
    chain = primitives.mos(Drawing("two"), "nfet", fingers, 0, 0)
    assert chain.strip_widths == [300, 300, 300]
    outer, shared = (300 * 1000, 2 * (300 + 1000)), (300 * 1000 / 2, (300 + 1000))
    assert primitives.chain_junctions(chain) == [(outer, shared), (shared, outer)]


def test_given_widths_reach_the_junctions():
    fingers = [Finger("M0", "s", "g", "d", 1000, 500), Finger("M1", "d", "g", "s", 1000, 500)]
    chain = primitives.mos(Drawing("wide"), "nfet", fingers, 0, 0, widths=[400, 700, 300])
    assert primitives.chain_junctions(chain) == [((400_000, 2800), (350_000, 1700)), ((350_000, 1700), (300_000, 2600))]


def test_pair_fingers_by_hand(tmp_path):
    # A working strip of the pair is doubled: two contact columns a stub
    # pitch apart, 0.40 + 0.17 + 2 x 0.055 = 0.68 um, on 3 um fingers. The
    # strip between a finger and its dummy is a single column, 0.28 um.
    found = core.core_junctions(core_netlist(tmp_path))
    assert found["XM1_1"] == cell.Junction(1.02, 3.68, 1.02, 3.68)
    outer = [found[f"XM1_{index}"] for index in (0, 3)]
    assert outer == [cell.Junction(1.02, 3.68, 0.42, 3.28)] * 2
    assert found["XMd1"] == cell.Junction(0.42, 3.28, 0.84, 6.56)


def test_inverter_by_hand(tmp_path):
    # Single fingers of 2 um and 1 um, each between two end strips of 0.3 um
    path = core_netlist(tmp_path, output={"nfet": {"width": 2.0, "length": 0.5}, "pfet": {"width": 1.0, "length": 0.5}})
    found = core.core_junctions(path)
    assert found["XMopn"] == cell.Junction(0.6, 4.6, 0.6, 4.6)
    assert found["XMopp"] == cell.Junction(0.3, 2.6, 0.3, 2.6)


def test_stacked_strip_widened_by_the_row_below(tmp_path):
    # M7 (0.8 um) and M3 (1.0 um) share a 0.28 um strip, so their gate
    # centres stand 0.4 + 0.28 + 0.5 = 1.18 um apart. M5 (0.6 um) and M9
    # (0.5 um) above keep those centres, so their shared drain is
    # 1.18 - 0.3 - 0.25 = 0.63 um wide on 2 um fingers.
    path = core_netlist(
        tmp_path,
        latch={"nfet": {"width": 1.5, "length": 0.8}, "pfet": {"width": 2.0, "length": 0.6}},
        switch={"nfet": {"width": 1.5, "length": 1.0}},
        reset={"pfet": {"width": 2.0, "length": 0.5}},
    )
    found = core.core_junctions(path)
    assert found["XM5"].drain_area == pytest.approx(0.63)
    assert found["XM5"].drain_perimeter == pytest.approx(2.63)
    assert found["XM9"].drain_area == pytest.approx(0.63)
    assert found["XM7"].drain_area == pytest.approx(0.21)
    assert found["XM7"].drain_perimeter == pytest.approx(1.78)


# STRIPS AS DRAWN


@pytest.mark.parametrize("changes", [
    {},
    {"pair": {"nfet": {"width": 2.0, "length": 2.0, "fingers": 8}}, "pair_dummy": {"nfet": {"width": 2.0, "length": 2.0}}},
    {"latch": {"nfet": {"length": 0.8}, "pfet": {"width": 2.0, "length": 0.6}}, "switch": {"nfet": {"length": 1.0}}, "reset": {"pfet": {"width": 2.0}}},
], ids=["design", "pair_8", "widened"])
def test_shared_strips_counted_once(tmp_path, changes):
    path = core_netlist(tmp_path, **changes)
    found = core.core_junctions(path)
    drawn = strips_of(core.build_core(path))
    area = sum(item.drain_area + item.source_area for item in found.values())
    perimeter = sum(item.drain_perimeter + item.source_perimeter for item in found.values())
    assert area == pytest.approx(sum(piece.area() for piece in drawn), abs=1e-6)
    assert perimeter == pytest.approx(sum(piece.perimeter() for piece in drawn), abs=1e-6)


def test_every_instance_has_a_junction(tmp_path):
    path = core_netlist(tmp_path)
    names = [line.split()[0] for line in path.read_text().splitlines() if line.startswith("X")]
    assert sorted(core.core_junctions(path)) == sorted(names)


def test_layout_ignores_junctions(tmp_path):
    sizes = load_sizes(DESIGN)
    plain = tmp_path / "plain.spice"
    plain.write_text(render("crivo_core.spice.j2", sizes, "test"))
    carried = tmp_path / "carried.spice"
    carried.write_text(netlist.render_cell("crivo_core", sizes, "test"))
    shapes = [sorted((polygon.layer, polygon.datatype, polygon.points.round(4).tobytes()) for polygon in core.build_core(path).cell.polygons)
              for path in (plain, carried)]
    assert shapes[0] == shapes[1]


# BAD NETLISTS


def test_missing_device_fails(tmp_path):
    text = "\n".join(line for line in core_netlist(tmp_path).read_text().splitlines() if not line.startswith("XMeq "))
    with pytest.raises(ValueError, match="Meq"):
        core.core_junctions(core_netlist(tmp_path, text))


@pytest.mark.parametrize("garbled", ["w=wide", "l=", "x=1.000"])
def test_garbled_size_fails(tmp_path, garbled):
    text = core_netlist(tmp_path).read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMt1 "))
    field = "w=1.500" if garbled.startswith(("w", "x")) else "l=1.000"
    assert field in line
    with pytest.raises(ValueError, match="XMt1"):
        core.core_junctions(core_netlist(tmp_path, text.replace(line, line.replace(field, garbled))))


# RENDERED NETLISTS


def test_core_devices_carry_junctions():
    sizes = netlist.merge_sizes([DESIGN, ROOT / "design" / "crivo_trim.toml"])
    text = netlist.render_cell("crivo_core", sizes, "test")
    assert "XM1_0 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250 ad=1.02 as=0.42 pd=3.68 ps=3.28" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices and all(" ad=" in line for line in devices)

    tile = netlist.render_cell("crivo_tile", sizes, "test")
    carried = {line.split()[0] for line in tile.splitlines() if " ad=" in line}
    assert carried == {line.split()[0] for line in devices}
    assert any(line.startswith("XMhminus0 ") and " ad=" not in line for line in tile.splitlines())


def test_reference_carries_no_junctions():
    text = netlist.render_cell("crivo_ref", load_sizes(ROOT / "design" / "crivo_ref.toml"), "test")
    assert " ad=" not in text


def test_junction_lost_in_rendering_fails(monkeypatch):
    sizes = load_sizes(DESIGN)
    found = netlist.junctions_for_sizes(sizes)
    found.pop("XM3")
    monkeypatch.setattr(netlist, "junctions_for_sizes", lambda sizes: found)
    with pytest.raises(ValueError, match="XM3"):
        netlist.render_cell("crivo_core", sizes, "test")


# CAPACITANCE COEFFICIENTS


def linear_law(bias):
    return 0.8e-15 / (1 + bias) ** 0.3, 0.09e-15 / (1 + bias) ** 0.05, 0.05e-15 / (1 + bias) ** 0.7


def synthetic_capacitances(law, bias, check_error=0.0):
    area, perimeter, gate_edge = law(bias)
    found = {name: junctions.combine(size, area, perimeter, gate_edge) for name, size in junctions.PROBES.items()}
    found["check"] = found["check"] * (1 + check_error)
    return found


def test_coefficients_come_back():
    bias = np.linspace(0, 3.3, 5)
    got = junctions.coefficients("nfet", synthetic_capacitances(linear_law, bias), "synthetic")
    for value, wanted in zip(got, linear_law(bias)):
        assert np.allclose(value, wanted, rtol=1e-9)


@pytest.mark.parametrize("error", [0.011, -0.011])
def test_check_finger_off_the_coefficients_fails(error):
    bias = np.linspace(0, 3.3, 5)
    with pytest.raises(JunctionError, match="check finger"):
        junctions.coefficients("nfet", synthetic_capacitances(linear_law, bias, error), "synthetic")


def test_check_finger_inside_the_tolerance_passes():
    bias = np.linspace(0, 3.3, 5)
    junctions.coefficients("pfet", synthetic_capacitances(linear_law, bias, 0.009), "synthetic")


def test_deck_sweeps_both_kinds_to_vdd():
    corner = {"name": "tt_27", "process": "tt", "temp": 27, "vdd": 3.3}
    text = junctions.deck(corner)
    assert "dc Vnfet 0 3.3 0.165" in text and "dc Vpfet 0 -3.3 -0.165" in text
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5 ") == len(junctions.PROBES)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(Exception, match="nokit"):
        junctions.build("nokit", tmp_path / "junctions_nokit.json")


# READER


def junction_file(path, change=None):
    curve = {
        "reverse_v": [0.0, 1.0, 2.0],
        "area_f_per_um2": [0.8e-15, 0.6e-15, 0.5e-15],
        "perimeter_f_per_um": [0.09e-15, 0.08e-15, 0.075e-15],
        "gate_edge_f_per_um": [0.05e-15, 0.02e-15, 0.01e-15],
    }
    data = {"format": 1, "corners": {"tt_27": {"nfet": json.loads(json.dumps(curve)), "pfet": json.loads(json.dumps(curve))}}}
    if change:
        change(data)
    path.write_text(json.dumps(data))
    return path


def test_reader_interpolates_by_hand(tmp_path):
    path = junction_file(tmp_path / "junctions.json")
    # At 0.5 V: 0.7 fF/um2, 0.085 fF/um and 0.035 fF/um
    value = junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.5, path)
    assert value == pytest.approx(1.0 * 0.7e-15 + 2.5 * 0.085e-15 + 1.5 * 0.035e-15, rel=1e-12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(JunctionError, match="no junction file"):
        junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.5, tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"format": 1}', '{"format": 2, "corners": {}}'])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "junctions.json"
    path.write_text(text)
    with pytest.raises(JunctionError):
        junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.5, path)


def set_value(name, index, value):
    def change(data):
        data["corners"]["tt_27"]["pfet"][name][index] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_value("area_f_per_um2", 2, 0.9e-15), "rises"),
    (set_value("gate_edge_f_per_um", 0, -0.05e-15), "not positive"),
    (set_value("perimeter_f_per_um", 1, "x"), "not a list of numbers"),
    (set_value("reverse_v", 1, 3.0), "reverse_v"),
    (lambda data: data["corners"]["tt_27"]["pfet"]["area_f_per_um2"].pop(), "values"),
    (lambda data: data["corners"]["tt_27"].pop("pfet"), "expected a table"),
])
def test_bad_curve_fails(tmp_path, change, message):
    path = junction_file(tmp_path / "junctions.json", change)
    with pytest.raises(JunctionError, match=message):
        junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.5, path)


def test_nan_fails(tmp_path):
    path = junction_file(tmp_path / "junctions.json")
    path.write_text(path.read_text().replace("0.6e-15", "NaN", 1).replace("6e-16", "NaN", 1))
    with pytest.raises(JunctionError, match="NaN"):
        junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.5, path)


@pytest.mark.parametrize("arguments, message", [
    (("ss_27", "nfet", 1.0, 4.0, 1.5, 0.5), "no corner ss_27"),
    (("tt_27", "nokit", 1.0, 4.0, 1.5, 0.5), "unknown device kind"),
    (("tt_27", "nfet", 1.0, 4.0, 1.5, 2.01), "outside"),
    (("tt_27", "nfet", 1.0, 4.0, 1.5, -0.01), "outside"),
    (("tt_27", "nfet", 1.0, 1.4, 1.5, 0.5), "under the width"),
    (("tt_27", "nfet", float("nan"), 4.0, 1.5, 0.5), "area"),
    (("tt_27", "nfet", -1.0, 4.0, 1.5, 0.5), "area"),
])
def test_bad_question_fails(tmp_path, arguments, message):
    path = junction_file(tmp_path / "junctions.json")
    with pytest.raises(JunctionError, match=message):
        junctions.junction_cap(*arguments, path)


def test_reader_sees_a_rewritten_file(tmp_path):
    path = junction_file(tmp_path / "junctions.json")
    before = junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.0, path)
    junction_file(path, lambda data: data["corners"]["tt_27"]["nfet"]["area_f_per_um2"].__setitem__(0, 1.6e-15))
    assert junctions.junction_cap("tt_27", "nfet", 1.0, 4.0, 1.5, 0.0, path) == pytest.approx(before + 0.8e-15)


# MEASURED AGAINST THE MODEL CARD


def card(unit_cap, coefficient, temperature, bias=0.0, built_in=None, slope=None, grading=None):
    """A junction coefficient of the kit's BSIM4 card at a temperature and reverse bias, tnom 30 C."""
    value = unit_cap * (1 + coefficient * (temperature - 30))
    if bias:
        value /= (1 + bias / (built_in - slope * (temperature - 30))) ** grading
    return value


# nhv_model and phv_model of the kit's combined library. Its corner
# parameters scale all three nfet caps by sw_nsd_pw_cj / 1.35e-3 (1.55e-3 at
# ss, 1.13e-3 at ff), set the pfet's area cap to sw_psd_nw_cj and scale its
# sidewalls by sw_psd_nw_cj / 7.3802e-4. Units F/um2 and F/um.
MEASURED = ROOT / junctions.JUNCTIONS
NFET = {"area": 8.310e-4 * 1e-12, "tcj": 6.7434e-4, "pb": 0.72468, "tpb": 1.344e-3, "mj": 0.295,
        "perimeter": 8.643094e-11 * 1e-6, "tcjsw": 2.493e-4, "gate_edge": 5.47776e-11 * 1e-6}
PFET = {"area": 7.408e-4 * 1e-12, "tcj": 9.6e-4, "pb": 0.6587, "tpb": 1.671e-3, "mj": 0.33956,
        "perimeter": 9.960545e-11 * 1e-6, "tcjsw": 3e-5, "gate_edge": 1.47314e-10 * 1e-6}


@pytest.mark.parametrize("corner, kind, parameters, area_scale, sidewall_scale", [
    ("tt_27", "nfet", NFET, 1.0, 1.0),
    ("ss_27", "nfet", NFET, 1.55 / 1.35, 1.55 / 1.35),
    ("ff_27", "nfet", NFET, 1.13 / 1.35, 1.13 / 1.35),
    ("tt_27", "pfet", PFET, 1.0, 7.408 / 7.3802),
])
def test_measured_junctions_match_the_card(corner, kind, parameters, area_scale, sidewall_scale):
    area, perimeter, gate_edge = junctions.coefficients_at(corner, kind, 0.0, MEASURED)
    assert area == pytest.approx(area_scale * card(parameters["area"], parameters["tcj"], 27), rel=0.005)
    assert perimeter == pytest.approx(sidewall_scale * card(parameters["perimeter"], parameters["tcjsw"], 27), rel=0.005)
    assert gate_edge == pytest.approx(sidewall_scale * parameters["gate_edge"], rel=0.005)

    reverse = card(area_scale * parameters["area"], parameters["tcj"], 27, 3.3, parameters["pb"], parameters["tpb"], parameters["mj"])
    assert junctions.coefficients_at(corner, kind, 3.3, MEASURED)[0] == pytest.approx(reverse, rel=0.005)


def test_the_file_holds_every_corner():
    data = junctions.load(MEASURED)
    assert sorted(data["corners"]) == sorted(["tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"])
    assert all(math.isclose(data["corners"][name]["nfet"]["reverse_v"][-1], 3.3) for name in data["corners"])


# EXTRACTION COMPARISON


EXT_LINE = ('device msubckt sky130_fd_pr__nfet_g5v0d10v5 1532 446 1533 447 l=250 w=600 "label1x" "label1x" 500 0 '
            '"a_n2418_1994#" 600 16800,656 "label1x" 600 33600,1312')


def test_extraction_line_reads_in_um(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text(f"{junction_extraction.SCALE}\n{EXT_LINE}\n")
    model, x, y, terminals = junction_extraction.read_extraction(path)[0]
    assert (x, y) == pytest.approx((7.66, 2.23))
    assert terminals[0][0] == "a_n2418_1994"
    assert terminals[0][1:] == pytest.approx((0.42, 3.28))
    assert terminals[1][1:] == pytest.approx((0.84, 6.56))


@pytest.mark.parametrize("text", [
    EXT_LINE,
    f"{junction_extraction.SCALE}\n{EXT_LINE.replace('16800,656', '16800')}",
    f"{junction_extraction.SCALE}\n{EXT_LINE.rsplit(' ', 3)[0]}",
    f"{junction_extraction.SCALE}\n",
])
def test_garbled_extraction_fails(tmp_path, text):
    path = tmp_path / "flat.ext"
    path.write_text(text + "\n")
    with pytest.raises(junction_extraction.ExtractionError):
        junction_extraction.read_extraction(path)


def synthetic_extraction(tmp_path, path, change=0.0):
    """A Magic-like extraction of our own junctions, one value moved by CHANGE um2."""
    netlist_of = reading.read_netlist(path, "crivo_core")
    found = core.junctions(netlist_of)
    gates = junction_extraction.gate_corners(core.build_core(path))
    instances = {"X" + item.name: item for fingers in netlist_of.devices.values() for item in fingers}
    lines, names = [junction_extraction.SCALE], []
    for name, (x0, _, y0, _) in gates.items():
        item, junction = instances[name], found[name]
        area = round(junction.drain_area / 0.005**2 + (change / 0.005**2 if name == "XM1_1" else 0))
        lines.append(
            f'device msubckt m {round(x0 / 0.005)} {round(y0 / 0.005)} 0 0 l=1 w=1 "sub" "g" 1 0 '
            f'"{item.drain}_node#" 1 {area},{round(junction.drain_perimeter / 0.005)} '
            f'"{item.source}_node#" 1 {round(junction.source_area / 0.005**2)},{round(junction.source_perimeter / 0.005)}'
        )
        names += [f"{item.drain}__{item.drain}_nodet1", f"{item.source}__{item.source}_nodet1"]
    (tmp_path / "flat.ext").write_text("\n".join(lines) + "\n")
    (tmp_path / "named.spice").write_text(" ".join(names) + "\n")


@pytest.mark.parametrize("change, code", [(0.0, 0), (0.01, 1), (-0.01, 1)])
def test_extraction_comparison_sees_a_difference(tmp_path, capsys, change, code):
    path = core_netlist(tmp_path)
    synthetic_extraction(tmp_path, path, change)
    assert junction_extraction.main([str(path), "--extraction", str(tmp_path / "flat.ext"), "--named", str(tmp_path / "named.spice")]) == code
    assert f"differing = {code}" in capsys.readouterr().out


# MERGED FILE


def corner_parts(tmp_path, names):
    parts = []
    curve = json.loads(junction_file(tmp_path / "curve.json").read_text())["corners"]["tt_27"]
    for name in names:
        part = tmp_path / f"junctions_{name}.json"
        part.write_text(json.dumps({"corner": name, **curve}))
        parts.append(part)
    return parts


CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125")


def test_merge_takes_every_corner(tmp_path):
    output = junctions.merge(corner_parts(tmp_path, CORNERS), tmp_path / "junctions.json")
    assert sorted(junctions.load(output)["corners"]) == sorted(CORNERS)


@pytest.mark.parametrize("names", [CORNERS[:-1], CORNERS + ("tt_27",)], ids=["missing", "twice"])
def test_merge_of_wrong_corners_fails(tmp_path, names):
    parts = corner_parts(tmp_path, names)
    if len(names) > len(CORNERS):
        parts[-1] = tmp_path / "again.json"
        parts[-1].write_text((tmp_path / "junctions_tt_27.json").read_text())
    with pytest.raises(JunctionError, match="corner"):
        junctions.merge(parts, tmp_path / "junctions.json")
