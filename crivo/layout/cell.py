from dataclasses import dataclass

import gdstk

from crivo.layout.placement import bridge_implants, check_coverage, draw_wells, layout_groups
from crivo.layout import rules
from crivo.layout.primitives import LAYERS, Box, Drawing, chain_junctions, nm
from crivo.layout.routing import plan_routes, route


@dataclass(frozen=True)
class Floorplan:
    """A cell's groups, rows, stacks and channels, which the placer and the router draw.

    Rows run from the bottom, with a channel of met2 tracks below each row and
    one above the top row. Stacks pair a lower and an upper group of
    neighbouring rows whose fingers stand in the same columns. Columns names
    two nets whose strips in the second row's centre group, the lower of a
    stack, stand straight over strips of the same nets in the bottom row's
    centre group. Labelled nets get a pin beside the ports; supplies take no
    symmetric span over the centre groups. Wide gives a track width in nm by net.
    """

    cell: str
    groups: tuple
    rows: tuple
    channels: tuple
    stacks: tuple = ()
    columns: tuple = ()
    labelled: tuple = ()
    supplies: tuple = ()
    wide: tuple = ()


@dataclass
class Layout:
    library: gdstk.Library
    cell: gdstk.Cell
    groups: dict
    tracks: dict


def build(netlist, floorplan):
    drawing = Drawing(netlist.name)
    rows = layout_groups(netlist, floorplan)
    groups = [group for row in rows for group in row]
    check_coverage(netlist, groups)
    stubs, plans = plan_routes(groups, floorplan)
    tracks = route(drawing, netlist, groups, stubs, plans, floorplan)
    for group in groups:
        for polygon in group.cell.polygons:
            drawing.cell.add(polygon)
        for label in group.cell.labels:
            drawing.cell.add(label)
    for row in rows:
        bridge_implants(drawing, row)
    draw_wells(drawing, rows)

    # One thick-oxide marker over the whole tile, so no device straddles its edge
    drawing.rect("hvi", thick_oxide_marker(drawing.cell))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return Layout(library, drawing.cell, {group.group.name: group for group in groups}, tracks)


def thick_oxide_marker(cell):
    """The tile's bounding box, grown where a diffusion or tap lies nearer its edge than difftap.22 allows."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    marker = Box(nm(x0), nm(y0), nm(x1), nm(y1))
    enclosure = nm(rules.DIFFTAP_22)
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) in (LAYERS["diff"], LAYERS["tap"]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            marker = marker.union(Box(nm(x0), nm(y0), nm(x1), nm(y1)).grow(enclosure))
    return marker


# JUNCTIONS


@dataclass(frozen=True)
class Junction:
    """Drain and source junction of one instance, areas in um2 and perimeters in um."""

    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


def junctions(netlist, floorplan):
    """The junction of every instance, by its netlist name, from the strips that the placement draws.

    Placement alone sets the strips, so the routing, about half of build's
    time, is left out. A strip shared by two fingers is counted once, split
    between them as primitives.chain_junctions says.
    """
    groups = [group for row in layout_groups(netlist, floorplan) for group in row]
    check_coverage(netlist, groups)
    return placed_junctions(netlist, groups)


def placed_junctions(netlist, groups):
    """The junction of every instance from groups already placed, as build leaves them in its Layout."""
    instances = {item.name: item for fingers in netlist.devices.values() for item in fingers}
    result = {}
    for placed in groups:
        for chain in placed.chains:
            for finger, (left, right) in zip(chain.fingers, chain_junctions(chain)):
                item = instances[finger.name]
                if (finger.left, finger.right) == (item.drain, item.source):
                    drain, source = left, right
                elif (finger.left, finger.right) == (item.source, item.drain):
                    drain, source = right, left
                else:
                    raise ValueError(f"{item.name} stands between {finger.left} and {finger.right}, not its drain and source")
                result["X" + item.name] = Junction(drain[0] / 1e6, drain[1] / 1e3, source[0] / 1e6, source[1] / 1e3)
    return result
