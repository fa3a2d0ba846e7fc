import importlib.util
import math
from pathlib import Path

import gdstk
import pytest

from crivo.layout import core, wiring
from crivo.layout.primitives import LAYERS, Box, Drawing, Terminal, centred
from crivo.layout.wiring import WiringError

ROOT = Path(__file__).resolve().parents[1]

# char/ is not a package, so the script is loaded from its file
SPEC = importlib.util.spec_from_file_location("wiring_compare", ROOT / "char/wiring_compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

ATTO = 1e-18


# A TECH FILE OF ROUND VALUES

CONDUCTOR_NAMES = {"poly": "*poly active", "li": "allli locali", "met1": "allm1 metal1", "met2": "allm2 metal2", "met3": "allm3 metal3"}
PLATE_NAMES = {"diff": "allactivenonfet active", "poly": "allpolynonres active", **{layer: name for layer, name in CONDUCTOR_NAMES.items() if layer != "poly"}}
AREA = {"poly": 100, "li": 40, "met1": 10, "met2": 5, "met3": 4}
PERIMETER = {"poly": 50, "li": 40, "met1": 20, "met2": 10, "met3": 8}
SIDEWALL = {"met1": "30 0.5"}
OVERLAP = {("met2", "met1"): 100}
SIDEOVERLAP = {("met2", "met1"): 40, ("met1", "met2"): 30}


def tech_text():
    lines = ["tech", " format 35", "end", "", "extract", " style ngspice variants (),(hrlc)", " units microns", " sidehalo 8"]
    for layer, name in CONDUCTOR_NAMES.items():
        lines += [f" defaultareacap {name} {AREA[layer]}", f" defaultperimeter {name} {PERIMETER[layer]}", f" defaultsidewall {name} {SIDEWALL.get(layer, '10 0.2')}"]
    order = list(PLATE_NAMES)
    for upper in list(CONDUCTOR_NAMES)[1:]:
        for lower in order[: order.index(upper)]:
            lines.append(f" defaultoverlap {CONDUCTOR_NAMES[upper]} {PLATE_NAMES[lower]} {OVERLAP.get((upper, lower), 50)}")
            lines.append(f" defaultsideoverlap {CONDUCTOR_NAMES[upper]} {PLATE_NAMES[lower]} {SIDEOVERLAP.get((upper, lower), 20)}")
            if lower != "diff":
                lines.append(f" defaultsideoverlap {CONDUCTOR_NAMES[lower]} {PLATE_NAMES[upper]} {SIDEOVERLAP.get((lower, upper), 20)}")

    # Values of another corner, which must not be taken
    lines += ["variants (hrlc)", " defaultareacap allm1 metal1 999", " defaultsidewall allm1 metal1 999 0.5", "variants *", "end"]
    return "\n".join(lines) + "\n"


def write_tech(tmp_path, text=None):
    path = tmp_path / "test.tech"
    path.write_text(tech_text() if text is None else text)
    return path


def without(prefix):
    return "\n".join(line for line in tech_text().splitlines() if not line.strip().startswith(prefix)) + "\n"


@pytest.fixture
def tech(tmp_path):
    return wiring.read_technology(write_tech(tmp_path))


# HAND-DRAWN NETS
# Net A: two overlapping met1 rectangles, an L of 16 um2 and 28 um, and a via
# to a met2 wire of 12 um2 and 26 um, 2 um2 of it over A's own met1. Net B: a
# met1 bar 1 um above A's lower arm and 2 um left of its upright.


def hand_drawn(extra=()):
    drawing = Drawing("hand")
    shapes = [
        ("met1", Box(0, 0, 10000, 1000)),
        ("met1", Box(8000, 0, 10000, 4000)),
        ("via", centred(9000, 3500, 150, 150)),
        ("met2", Box(8000, 3000, 20000, 4000)),
        ("met1", Box(0, 2000, 6000, 3000)),
    ]
    for layer, box in shapes + list(extra):
        drawing.rect(layer, box)
    drawing.text("met1", 1000, 500, "A")
    return drawing


TERMINAL_B = Terminal(3000, 2200, 2800, "B")


def share(factor, distance):
    """Part of an edge's fringe within the distance, 2/pi atan(0.02 C d) by hand."""
    return 2 / math.pi * math.atan(0.02 * factor * distance)


# Sidewall 30 aF/um over the gap plus 0.5 um: 6 um at 1 um, 1 um at 2 um
COUPLING_AB = 30 * 6 / 1.5 + 30 * 1 / 2.5

# A's met1 has 16 um2 over nothing. Of its 28 um of edge, 6 um face B at
# 1 um and 1 um faces B at 2 um, and keep only the fringe within that gap.
# A's met2 has 10 um2 over nothing, and 2 um of its lower edge stand over A's
# own met1 for 3 um, which takes that much of the fringe from the substrate.
GROUND_A = 16 * 10 + 20 * (21 + 6 * share(10, 1) + share(10, 2)) + 10 * 5 + 10 * (26 - 2 * share(5, 3))
GROUND_B = 6 * 10 + 20 * (7 + 6 * share(10, 1) + share(10, 2))


def test_hand_drawn_areas_and_perimeters(tech):
    result = wiring.extract(hand_drawn(), [TERMINAL_B], tech)
    assert result.nets == ["A", "B"]
    assert result.layers["A"] == {"met1": pytest.approx((16, 28)), "met2": pytest.approx((12, 26))}
    assert result.layers["B"] == {"met1": pytest.approx((6, 14))}


def test_hand_drawn_capacitance(tech):
    result = wiring.extract(hand_drawn(), [TERMINAL_B], tech)
    assert result.ground["A"] == pytest.approx(GROUND_A * ATTO, rel=1e-9)
    assert result.ground["B"] == pytest.approx(GROUND_B * ATTO, rel=1e-9)
    assert result.coupling[("A", "B")] == result.coupling[("B", "A")] == pytest.approx(COUPLING_AB * ATTO, rel=1e-9)
    totals = wiring.net_capacitance(hand_drawn(), [TERMINAL_B], tech)
    assert totals == {"A": pytest.approx((GROUND_A + COUPLING_AB) * ATTO, rel=1e-9), "B": pytest.approx((GROUND_B + COUPLING_AB) * ATTO, rel=1e-9)}


def test_supply_coupling_counts_as_ground(tech):
    terminal = Terminal(3000, 2200, 2800, "VSS")
    result = wiring.extract(hand_drawn(), [terminal], tech)
    assert result.supplies("A") == pytest.approx((GROUND_A + COUPLING_AB) * ATTO, rel=1e-9)
    assert result.signals("A") == 0


def test_gate_is_left_out_of_its_poly(tech):
    # A poly line 1 um x 5 um across a diffusion 2 um high leaves two ends
    # of 1 and 2 um2, edged by 3 and 5 um, the gate's two sides not counted
    drawing = Drawing("gate")
    drawing.rect("poly", Box(0, 0, 1000, 5000))
    drawing.rect("diff", Box(-1000, 1000, 2000, 3000))
    drawing.text("poly", 500, 4500, "G")
    result = wiring.extract(drawing, [], tech)
    assert result.layers["G"] == {"poly": pytest.approx((3, 8))}
    assert result.ground["G"] == pytest.approx((3 * 100 + 8 * 50) * ATTO, rel=1e-9)


def test_diffusion_does_not_join_source_and_drain(tech):
    drawing = Drawing("strip")
    drawing.rect("diff", Box(0, 0, 3000, 1000))
    for x, net in ((500, "S"), (2500, "D")):
        drawing.rect("licon", centred(x, 500, 170, 170))
        drawing.rect("li", centred(x, 500, 170, 600))
        drawing.text("li", x, 500, net)
    result = wiring.extract(drawing, [], tech)
    assert result.nets == ["D", "S"]
    assert result.ground["D"] == pytest.approx(result.ground["S"], rel=1e-9)


# NAMES


def test_unnamed_conductor_fails(tech):
    drawing = hand_drawn([("met1", Box(30000, 0, 31000, 1000))])
    with pytest.raises(WiringError, match="1 conductor groups touch no terminal or label: met1 at 30.000, 0.000 um"):
        wiring.extract(drawing, [TERMINAL_B], tech)


def test_two_names_on_one_group_fail(tech):
    with pytest.raises(WiringError, match="A and B are joined"):
        wiring.extract(hand_drawn(), [Terminal(9000, 1500, 2500, "B")], tech)


def test_terminal_on_nothing_fails(tech):
    with pytest.raises(WiringError, match="stands on no met1"):
        wiring.extract(hand_drawn(), [TERMINAL_B, Terminal(50000, 0, 100, "C")], tech)


def test_shape_that_is_not_a_rectangle_fails(tech):
    drawing = hand_drawn()
    drawing.cell.add(gdstk.Polygon([(40, 0), (42, 0), (42, 2), (41, 2), (41, 1), (40, 1)], *LAYERS["met1"]))
    with pytest.raises(WiringError, match="not a rectangle"):
        wiring.extract(drawing, [TERMINAL_B], tech)


def test_cell_with_references_fails(tech):
    drawing = hand_drawn()
    drawing.cell.add(gdstk.Reference(gdstk.Cell("inner")))
    with pytest.raises(WiringError, match="references"):
        wiring.extract(drawing, [TERMINAL_B], tech)


# KIT VALUES


def test_kit_gives_nominal_values():
    tech = wiring.read_technology()
    assert tech.areacap["met1"] == 25.78
    assert tech.perimeter["met2"] == 37.76
    assert tech.sidewall["met1"] == (44, 0.25)
    assert tech.overlap[("met2", "met1")] == 133.86
    assert tech.sideoverlap[("li", "poly")] == 51.85
    assert tech.halo == 8


def test_other_variant_is_left_out(tech):
    assert tech.areacap["met1"] == 10
    assert tech.sidewall["met1"] == (30, 0.5)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(WiringError, match="nokit"):
        wiring.read_technology(tmp_path / "nokit" / "sky130A.tech")


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(WiringError, match="nokit"):
        wiring.net_capacitance(hand_drawn(), [TERMINAL_B])


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WiringError, match="PDK_ROOT is not set"):
        wiring.read_technology()


@pytest.mark.parametrize(
    "line, message",
    [
        ("defaultareacap allm1", "areacap of met1"),
        ("defaultperimeter *poly", "perimeter of poly"),
        ("defaultsidewall allm2", "sidewall of met2"),
        ("defaultoverlap allm2 metal2 allm1", "overlap of met2 over met1"),
        ("defaultsideoverlap allli locali allactivenonfet", "sideoverlap of li over diff"),
        ("defaultsideoverlap allm1 metal1 allm2", "sideoverlap of met1 under met2"),
        ("sidehalo", "no sidehalo"),
        ("units", "not in units of microns"),
    ],
)
def test_tech_without_a_needed_value_fails(tmp_path, line, message):
    with pytest.raises(WiringError, match=message):
        wiring.read_technology(write_tech(tmp_path, without(line)))


def test_value_of_another_variant_only_fails(tmp_path):
    text = without("defaultareacap allm2").replace("variants *", "defaultareacap allm2 metal2 5\nvariants *")
    with pytest.raises(WiringError, match="areacap of met2"):
        wiring.read_technology(write_tech(tmp_path, text))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("defaultareacap allm1 metal1 10", "defaultareacap allm1 metal1 1O", "1O is not a number"),
        ("defaultsidewall allm1 metal1 30 0.5", "defaultsidewall allm1 metal1", "takes 3 or 4 words"),
        ("extract\n", "extrakt\n", "no extract section"),
        ("style ngspice", "style spice", "no extract style ngspice"),
    ],
)
def test_garbled_tech_fails(tmp_path, old, new, message):
    text = tech_text()
    assert old in text
    with pytest.raises(WiringError, match=message):
        wiring.read_technology(write_tech(tmp_path, text.replace(old, new, 1)))


# THE CORE


@pytest.fixture(scope="module")
def core_layout(core_netlist):
    return core.build_core(core_netlist)


def test_core_twins_match(core_layout):
    totals = wiring.net_capacitance(core_layout)
    assert set(compare.SWITCHING) <= set(totals)
    for first, second in (("pre_minus", "pre_plus"), ("latch_minus", "latch_plus"), ("OUTP", "OUTN")):
        assert totals[first] > 1e-15
        assert totals[first] == pytest.approx(totals[second], rel=0.01)


def test_core_layout_check(core_layout, tmp_path):
    written = tmp_path / "core.gds"
    core_layout.library.write_gds(written)
    compare.check_layout(core_layout, written)
    core_layout.cell.add(gdstk.rectangle((0, 0), (1, 1), *LAYERS["met3"]))
    try:
        with pytest.raises(compare.CompareError, match="1 shapes more, 0 fewer"):
            compare.check_layout(core_layout, written)
    finally:
        core_layout.cell.remove(core_layout.cell.polygons[-1])


# COMPARISON WITH MAGIC

EXTRACTED = """* crivo_core, extracted by Magic
.subckt crivo_core VDD VSS CLK
X0 a__label1xt0 b c VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Cw0 a__label1xt0 b__a_n1_2n3 1e-15
Cw1 a__label1xt0 a__label1xn4 5e-15
Cw2 a VSS__label0xn1 2e-15
Cw3 b VDD 3e-16
.ends crivo_core
"""


def write_extracted(tmp_path, text=EXTRACTED):
    path = tmp_path / "crivo_core.spice"
    path.write_text(text)
    return path


def test_pieces_of_a_net_add_up(tmp_path):
    pairs = compare.read_extracted(write_extracted(tmp_path))
    assert pairs == {("a", "b"): 1e-15, ("b", "a"): 1e-15, ("a", "VSS"): 2e-15, ("VSS", "a"): 2e-15, ("b", "VDD"): 3e-16, ("VDD", "b"): 3e-16}


@pytest.mark.parametrize("line", ["Cw4 a b", "Cw4 a b 1e-15x", "Cw4 a b 1e-15 m=2"])
def test_garbled_capacitor_fails(tmp_path, line):
    with pytest.raises(compare.CompareError, match="not a capacitor"):
        compare.read_extracted(write_extracted(tmp_path, EXTRACTED.replace(".ends", line + "\n.ends")))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="nokit"):
        compare.read_extracted(tmp_path / "nokit" / "crivo_core.spice")


def test_extraction_of_another_cell_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no subcircuit crivo_core"):
        compare.read_extracted(write_extracted(tmp_path, EXTRACTED.replace("crivo_core", "crivo_tile")))


def estimate(nets, ground, coupling=()):
    pairs = {}
    for first, second, value in coupling:
        pairs[(first, second)] = pairs[(second, first)] = value
    return wiring.Wiring(nets, ground, pairs, {net: {} for net in nets})


def test_rows_split_supplies_and_signals(tmp_path):
    pairs = compare.read_extracted(write_extracted(tmp_path))
    ours = estimate(["VSS", "a", "b"], {"VSS": 0.0, "a": 1e-15, "b": 0.0}, [("a", "b", 1.2e-15), ("a", "VSS", 1e-15)])
    (row,) = compare.rows_of(ours, pairs, ["a"])
    assert row["magic_supplies"] == 2e-15 and row["magic_signals"] == 1e-15
    assert row["supplies"] == pytest.approx(2e-15) and row["signals"] == pytest.approx(1.2e-15)
    assert row["ratio"] == pytest.approx(3.2 / 3)


def test_net_missing_on_either_side_fails(tmp_path):
    pairs = compare.read_extracted(write_extracted(tmp_path))
    with pytest.raises(compare.CompareError, match="c: no capacitor in Magic's netlist"):
        compare.rows_of(estimate(["c"], {"c": 1e-15}), pairs, ["c"])
    with pytest.raises(compare.CompareError, match="a: no conductor in the drawing"):
        compare.rows_of(estimate(["b"], {"b": 1e-15}), pairs, ["a"])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_farthest_either_way(order):
    rows = [{"net": "high", "ratio": 1.05}, {"net": "low", "ratio": 0.93}][::order]
    assert compare.worst(rows)["net"] == "low"


@pytest.mark.parametrize(
    "ratio, inside",
    [
        (1 + compare.TOLERANCE - 0.001, True),
        (1 + compare.TOLERANCE + 0.001, False),
        (1 - compare.TOLERANCE + 0.001, True),
        (1 - compare.TOLERANCE - 0.001, False),
    ],
)
def test_tolerance_either_side(ratio, inside):
    assert compare.within({"net": "a", "ratio": ratio}) is inside
