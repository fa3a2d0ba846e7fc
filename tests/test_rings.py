import gdstk
import pytest

from crivo import guard_rings as rings
from crivo.layout import core, primitives
from crivo.layout.primitives import Box, Drawing, Finger, guard_ring, mos, nm, pin, via_stack

TABLE = """
[[ring]]
cell = "cell"
name = "pair"
tap = "{tap}"
net = "VSS"
devices = {devices}
"""

LICON = primitives.LAYERS["licon"]


def table(tmp_path, tap="substrate", devices=("M1", "M2")):
    path = tmp_path / "rings.toml"
    listed = "[" + ", ".join(f'"{device}"' for device in devices) + "]"
    path.write_text(TABLE.format(tap=tap, devices=listed))
    return path


def draw(tmp_path, kind="substrate", clearance=nm(0.37), label="VSS", outsider=False, change=None):
    """Two nfets in a ring tied through met1 and met2 to a labelled pin."""
    drawing = Drawing("cell")
    fingers = [Finger("M1_0", "a", "inp", "tail", 1000, 500), Finger("M2_0", "tail", "inn", "b", 1000, 500)]
    chain = mos(drawing, "nfet", fingers, 0, 0)
    inner = Box(chain.diff.x0 - clearance, chain.diff.y0 - clearance, chain.diff.x1 + clearance, chain.extent.y1 + 500)
    ring = guard_ring(drawing, kind, inner, "VSS")
    if label:
        tie = ring.ties[0]
        y = (tie.bottom + tie.top) // 2
        via_stack(drawing, tie.x, y, "met1", "met2")
        pin(drawing, "met2", Box(tie.x - 500, y - 150, tie.x + 500, y + 150), label)
    if outsider:
        mos(drawing, "nfet", [Finger("M3_0", "c", "g", "d", 1000, 500)], ring.outer.x1 + 2000, 0)
    if change:
        change(drawing.cell, ring)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    folder = tmp_path / "gds"
    folder.mkdir()
    library.write_gds(folder / "cell.gds")
    return folder


def run(tmp_path, folder, **options):
    lines, passed = rings.check(table(tmp_path, **options), folder)
    return "\n".join(lines), passed


def failure(tmp_path, folder, **options):
    text, passed = run(tmp_path, folder, **options)
    assert not passed
    assert text.startswith("ring pair (cell): ")
    return text


def top_contacts(cell, ring):
    cuts = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LICON and polygon.bounding_box()[0][1] * 1000 > ring.inner.y1]
    return sorted(cuts, key=lambda polygon: polygon.bounding_box()[0][0])


# GOOD RING


def test_good_ring_passes(tmp_path):
    text, passed = run(tmp_path, draw(tmp_path))
    assert passed, text
    assert text == "ring pair (cell): pass"


def test_committed_core_passes(tmp_path, core_netlist):
    folder = tmp_path / "gds"
    folder.mkdir()
    core.build_core(core_netlist).library.write_gds(folder / "crivo_core.gds")
    lines, passed = rings.check(rings.RING_TABLE, folder)
    assert passed, lines
    assert len(lines) == 6


# FAULTS


def test_gap_in_one_side_fails(tmp_path):
    def cut(cell, ring):
        taps = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["tap"]]
        for polygon in taps:
            cell.remove(polygon)
        middle = (ring.inner.y0 + ring.inner.y1) / 2000
        slot = gdstk.rectangle((ring.outer.x0 / 1000 - 1, middle - 0.1), (ring.inner.x0 / 1000, middle + 0.1))
        cell.add(*gdstk.boolean(taps, slot, "not", layer=primitives.LAYERS["tap"][0], datatype=primitives.LAYERS["tap"][1]))

    text = failure(tmp_path, draw(tmp_path, change=cut))
    assert "is open" in text


def test_ring_deleted_fails(tmp_path):
    def delete(cell, ring):
        for polygon in [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["tap"]]:
            cell.remove(polygon)

    assert "no tap ring encloses M1, M2" in failure(tmp_path, draw(tmp_path, change=delete))


@pytest.mark.parametrize("drawn, named", [("well", "substrate"), ("substrate", "well")])
def test_wrong_tap_kind_fails(tmp_path, drawn, named):
    text = failure(tmp_path, draw(tmp_path, kind=drawn), tap=named)
    assert "not all under" in text


def test_substrate_ring_in_nwell_fails(tmp_path):
    def well(cell, ring):
        x0, y0, x1, y1 = ring.outer.as_um()
        cell.add(gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1), *primitives.LAYERS["nwell"]))

    assert "lies in nwell" in failure(tmp_path, draw(tmp_path, change=well))


def test_ring_not_tied_fails(tmp_path):
    assert "tied to no label, not to its net VSS" in failure(tmp_path, draw(tmp_path, label=None))


def test_ring_tied_to_another_net_fails(tmp_path):
    assert "tied to VDD, not to its net VSS" in failure(tmp_path, draw(tmp_path, label="VDD"))


def test_device_left_outside_fails(tmp_path):
    text = failure(tmp_path, draw(tmp_path, outsider=True), devices=("M1", "M2", "M3"))
    assert "M3 is not inside the ring" in text


def test_named_device_not_drawn_fails(tmp_path):
    assert "no gate of M9" in failure(tmp_path, draw(tmp_path), devices=("M1", "M9"))


# LIMITS


@pytest.mark.parametrize("clearance, passes", [(0.37, True), (0.365, False)])
def test_spacing_just_past_the_limit(tmp_path, clearance, passes):
    text, passed = run(tmp_path, draw(tmp_path, clearance=nm(clearance)))
    assert passed == passes, text
    if not passes:
        assert "M1 stands 0.365 um from the tap, under 0.37 um (difftap.15b)" in text


@pytest.mark.parametrize("gap, passes", [(340, True), (345, False)])
def test_contact_gap_just_past_the_limit(tmp_path, gap, passes):
    def spread(cell, ring):
        cuts = top_contacts(cell, ring)
        (_, y0), (first, y1) = cuts[0].bounding_box()
        (last, _), _ = cuts[3].bounding_box()
        cell.remove(cuts[1], cuts[2])
        cell.add(gdstk.rectangle((first + gap / 1000, y0), (last, y1), *LICON))

    text, passed = run(tmp_path, draw(tmp_path, change=spread))
    assert passed == passes, text
    if not passes:
        assert "top side has 0.345 um of tap without a contact" in text


@pytest.mark.parametrize("side", ["left", "right"])
def test_worst_contact_gap_is_named_on_either_end(tmp_path, side):
    def drop(cell, ring):
        cuts = top_contacts(cell, ring)
        cell.remove(cuts[1] if side == "left" else cuts[-2])

    assert "top side has 0.510 um of tap without a contact" in failure(tmp_path, draw(tmp_path, change=drop))


def test_li_break_fails(tmp_path):
    def cut(cell, ring):
        lis = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == primitives.LAYERS["li"]]
        for polygon in lis:
            cell.remove(polygon)
        middle = (ring.inner.y0 + ring.inner.y1) / 2000
        slot = gdstk.rectangle((ring.outer.x0 / 1000 - 1, middle - 0.1), (ring.inner.x0 / 1000, middle + 0.1))
        cell.add(*gdstk.boolean(lis, slot, "not", layer=primitives.LAYERS["li"][0], datatype=primitives.LAYERS["li"][1]))

    assert "li leaves the loop bare" in failure(tmp_path, draw(tmp_path, change=cut))


# INPUTS


def test_missing_gds_fails(tmp_path):
    assert "GDS" in failure(tmp_path, tmp_path / "nowhere")


def test_garbled_gds_fails(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "cell.gds").write_bytes(b"not a stream")
    assert "cannot be read" in failure(tmp_path, folder)


def test_garbled_ring_entry_names_the_ring(tmp_path):
    lines, passed = rings.check(table(tmp_path, tap="diffusion"), draw(tmp_path))
    assert not passed
    assert lines == [f"ring pair in {tmp_path / 'rings.toml'}: tap 'diffusion' is neither substrate nor well"]


def test_unreadable_ring_table_fails(tmp_path):
    path = tmp_path / "rings.toml"
    path.write_text("[[ring]\nname = pair")
    lines, passed = rings.check(path, draw(tmp_path))
    assert not passed
    assert "cannot be read" in lines[0]


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rings, "db", None)
    lines, passed = rings.check(table(tmp_path), draw(tmp_path))
    assert not passed
    assert "klayout module is missing" in lines[0]
