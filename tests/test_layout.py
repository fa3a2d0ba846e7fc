import importlib.util
from pathlib import Path

import gdstk
import pytest

from crivo.layout import cell, core, primitives
from crivo.layout.primitives import Box, Drawing, Finger, RuleError
from crivo.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("layout_digest", ROOT / "tests/cases/layout_digest.py")
layout_digest = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_digest)


def build(tmp_path, **changes):
    sizes = load_sizes(ROOT / "design" / "crivo_core.toml")
    for group, size in changes.items():
        sizes[group]["nfet"].update(size)
    netlist = tmp_path / "crivo_core.spice"
    netlist.write_text(render("crivo_core.spice.j2", sizes, "design/crivo_core.toml"))
    return core.build_core(netlist)


@pytest.fixture(scope="module")
def layout(core_netlist):
    return core.build_core(core_netlist)


def draw_fet(width, length):
    finger = Finger("M0", "d", "g", "s", width, length)
    primitives.mos(Drawing("fet"), "nfet", [finger], 0, 0)


def draw_ring(width):
    primitives.guard_ring(Drawing("ring"), "substrate", Box(0, 0, 2000, 2000), "VSS", width)


def draw_pin(width):
    primitives.pin(Drawing("pin"), "met2", Box(0, 0, 1000, width), "A")


def draw_tap(length):
    primitives.tap(Drawing("tap"), "well", Box(0, 0, length, 250), "VDD")


# REFUSALS


@pytest.mark.parametrize(
    "draw, rule",
    [
        (lambda: draw_fet(415, 500), "difftap.2"),
        (lambda: draw_fet(420, 495), "poly.13"),
        (lambda: draw_ring(245), "licon.5a"),
        (lambda: draw_pin(135), "m2.1"),
        (lambda: draw_tap(405), "licon.7"),
    ],
)
def test_dimension_under_minimum_is_refused(draw, rule):
    with pytest.raises(RuleError, match=rule):
        draw()


def test_via_stack_reaches_met3():
    drawing = Drawing("stack")
    primitives.via_stack(drawing, 0, 0, "poly", "met3")
    layers = {(polygon.layer, polygon.datatype) for polygon in drawing.cell.polygons}
    assert {primitives.LAYERS[cut] for cut in ("licon", "mcon", "via", "via2", "met3")} <= layers


# STUBS


def test_doubled_strip_keeps_the_stub_pitch():
    fingers = [Finger("M0", "s", "g", "d", 500, 500), Finger("M1", "d", "g", "s", 500, 500)]
    chain = primitives.mos(Drawing("pair"), "nfet", fingers, 0, 0, doubled={1})
    xs = sorted(item.x for item in chain.strips + chain.gates)
    assert len(xs) == 6
    assert min(after - before for before, after in zip(xs, xs[1:])) >= primitives.STUB_PITCH


# GRID


def test_core_is_on_grid(layout):
    points = [point for polygon in layout.cell.polygons for point in polygon.points]
    points += [label.origin for label in layout.cell.labels]
    off = [point for point in points for value in point if abs(value * 1000 / 5 - round(value * 1000 / 5)) > 1e-6]
    assert not off


# THICK-OXIDE MARKER


def marker_boxes(drawn):
    return [polygon.bounding_box() for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["hvi"]]


def test_marker_encloses_every_diffusion_and_tap(layout):
    [((left, bottom), (right, top))] = marker_boxes(layout.cell)
    least = min(
        min(x0 - left, y0 - bottom, right - x1, top - y1)
        for polygon in layout.cell.polygons
        if (polygon.layer, polygon.datatype) in (primitives.LAYERS["diff"], primitives.LAYERS["tap"])
        for (x0, y0), (x1, y1) in [polygon.bounding_box()]
    )
    assert least >= 0.18 - 1e-9


def tap_near_edge(margin_um):
    """A tap whose implant reaches margin_um past its right edge."""
    drawn = gdstk.Cell("edge")
    drawn.add(gdstk.rectangle((0, 0), (1, 1), *primitives.LAYERS["tap"]))
    drawn.add(gdstk.rectangle((-0.5, -0.5), (1 + margin_um, 1.5), *primitives.LAYERS["psdm"]))
    return drawn


@pytest.mark.parametrize("margin, right", [(0.125, 1180), (0.175, 1180), (0.185, 1185)])
def test_marker_grows_only_where_a_tap_is_too_near(margin, right):
    assert cell.thick_oxide_marker(tap_near_edge(margin)) == Box(-500, -500, right, 1500)


# GUARD RINGS


def rectangle(box):
    x0, y0, x1, y1 = box.as_um()
    return gdstk.rectangle((x0, y0), (x1, y1))


def enclosed(cell, outer):
    """Regions inside outer that the taps cut off from its edge."""
    taps = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["tap"]]
    x0, y0, x1, y1 = outer.as_um()
    inside = []
    for piece in gdstk.boolean(rectangle(outer), taps, "not"):
        (left, bottom), (right, top) = piece.bounding_box()
        if min(left - x0, bottom - y0, x1 - right, y1 - top) > 1e-6:
            inside.append(piece)
    return inside


def test_rings_close_around_their_devices(layout):
    for name, placed in layout.groups.items():
        holes = enclosed(layout.cell, placed.ring.outer)
        assert len(holes) == 1, name
        diffs = [rectangle(chain.diff) for chain in placed.chains]
        assert not gdstk.boolean(diffs, holes, "not"), name


def test_ring_check_sees_a_break():
    drawing = Drawing("ring")
    ring = primitives.guard_ring(drawing, "substrate", Box(0, 0, 2000, 2000), "VSS")
    taps = [polygon for polygon in drawing.cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["tap"]]
    drawing.cell.remove(taps[0])
    assert not enclosed(drawing.cell, ring.outer)


# SIZES


def test_generator_follows_sizes(tmp_path, layout):
    changed = build(tmp_path, pair={"width": 1.5, "fingers": 8}, pair_dummy={"width": 1.5})
    before = {chain.diff.height for chain in layout.groups["pair"].chains}
    after = {chain.diff.height for chain in changed.groups["pair"].chains}
    assert before == {3000} and after == {1500}
    assert len(changed.groups["pair"].instances) == 18


def test_two_finger_pair_routes(tmp_path):
    changed = build(tmp_path, pair={"width": 1.5, "length": 1.0, "fingers": 2}, pair_dummy={"width": 1.5, "length": 1.0})
    assert len(changed.groups["pair"].instances) == 6


# DIGEST


def test_core_keeps_its_committed_shapes(layout):
    committed = layout_digest.read(layout_digest.FIXTURE)
    drawn = layout_digest.digest(layout.cell)
    differ = sorted(layer for layer in set(committed) | set(drawn) if committed.get(layer) != drawn.get(layer))
    assert not differ, f"shapes differ on {', '.join(differ)}"


def test_digest_names_the_layer_that_moved(layout):
    cell = layout.cell.copy("moved")
    via = next(polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["via"])
    via.translate(0.005, 0)
    committed = layout_digest.digest(layout.cell)
    drawn = layout_digest.digest(cell)
    assert [layer for layer in committed if committed[layer] != drawn[layer]] == ["polygons %d/%d" % primitives.LAYERS["via"]]


@pytest.mark.parametrize("text", ["", "labels 69/5 9 abc\n", "# Written by hand\n"])
def test_garbled_digest_is_refused(tmp_path, text):
    path = tmp_path / "shapes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        layout_digest.read(path)
