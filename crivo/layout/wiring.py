import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np
from scipy import ndimage
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from crivo.layout.primitives import LAYERS

# LAYERS

# Conductors from the bottom, and the cut that joins each to the one above.
# Diffusion carries no current between nets here, since one diffusion holds
# a device's source and drain, but it is a plate under the layers above.
CONDUCTORS = ("poly", "li", "met1", "met2", "met3")
CUTS = {"licon": ("poly", "li"), "mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3")}
PLATES = ("diff",) + CONDUCTORS
ACTIVE = ("diff", "tap")
SUPPLIES = ("VDD", "VSS")

NUMBERS = {number: name for name, number in LAYERS.items()}
LABELLED = {LAYERS[name][0]: name for name in CONDUCTORS}

# Magic's names for our layers in the kit's extract section
MAGIC_CONDUCTORS = {"*poly": "poly", "allli": "li", "allm1": "met1", "allm2": "met2", "allm3": "met3"}
MAGIC_PLATES = {"allactivenonfet": "diff", "allactive": "diff", "allpolynonres": "poly", **{name: layer for name, layer in MAGIC_CONDUCTORS.items() if layer != "poly"}}
KIT_FILE = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
STYLE = "ngspice"

# Magic spreads an edge's fringe over the ground beside it, the part within
# a distance d being 2/pi atan(k d). k is this factor times the area value in
# aF/um2 of the layer over ground, or of the pair of layers over a plate.
FRINGE_FACTOR = 0.02
ATTO = 1e-18


class WiringError(ValueError):
    pass


# KIT VALUES


@dataclass(frozen=True)
class Technology:
    """Magic's nominal extraction values, in aF/um2, aF/um and um."""

    path: Path
    areacap: dict
    perimeter: dict
    sidewall: dict
    overlap: dict
    sideoverlap: dict
    halo: float


def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WiringError("PDK_ROOT is not set, so the kit's Magic tech file cannot be found")
    return Path(root) / KIT_FILE


def style_lines(path):
    """Numbered lines of the extract section's ngspice style that hold for its nominal variant ()."""
    try:
        text = path.read_text()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None
    lines, section, style, active = [], False, False, True
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            style = words[1:2] == [STYLE]
            active = True
        elif words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = names == ["*"] or "()" in names
        elif style and active:
            lines.append((number, words))
    if not section:
        raise WiringError(f"{path}: no extract section")
    if not lines:
        raise WiringError(f"{path}: no extract style {STYLE}")
    return lines


# Counts of the words after each keyword that we read
RULES = {"defaultareacap": (3, 5), "defaultperimeter": (3, 5), "defaultsidewall": (3, 4), "defaultoverlap": (5,), "defaultsideoverlap": (5,),
         "units": (1,), "sidehalo": (1,)}


def read_technology(path=None):
    path = Path(path) if path is not None else kit_file()
    values = {"areacap": {}, "perimeter": {}, "sidewall": {}, "overlap": {}, "sideoverlap": {}}
    units, halo = None, None
    for line, words in style_lines(path):
        keyword, arguments = words[0], words[1:]
        if keyword not in RULES:
            continue
        if len(arguments) not in RULES[keyword]:
            raise WiringError(f"{path}, line {line}: {keyword} takes {' or '.join(map(str, RULES[keyword]))} words, not {len(arguments)}")

        def value(word):
            try:
                return float(word)
            except ValueError:
                raise WiringError(f"{path}, line {line}: {word} is not a number") from None

        if keyword == "units":
            units = arguments[0]
        elif keyword == "sidehalo":
            halo = value(arguments[0])
        elif arguments[0] not in MAGIC_CONDUCTORS:
            continue
        elif keyword in ("defaultareacap", "defaultperimeter") and len(arguments) == 3:
            values[keyword[len("default"):]][MAGIC_CONDUCTORS[arguments[0]]] = value(arguments[2])
        elif keyword == "defaultsidewall":
            offset = value(arguments[3]) if len(arguments) > 3 else 0.0
            values["sidewall"][MAGIC_CONDUCTORS[arguments[0]]] = (value(arguments[2]), offset)
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            near, far = MAGIC_CONDUCTORS[arguments[0]], MAGIC_PLATES.get(arguments[2])
            if far is not None and far != near:
                values[keyword[len("default"):]][(near, far)] = value(arguments[4])
    if units != "microns":
        raise WiringError(f"{path}: extract style {STYLE} is not in units of microns")
    if halo is None:
        raise WiringError(f"{path}: extract style {STYLE} has no sidehalo")

    missing = []
    for kind in ("areacap", "perimeter", "sidewall"):
        missing += [f"{kind} of {layer}" for layer in CONDUCTORS if layer not in values[kind]]
    for upper in CONDUCTORS[1:]:
        for lower in PLATES[: PLATES.index(upper)]:
            missing += [f"{kind} of {upper} over {lower}" for kind in ("overlap", "sideoverlap") if (upper, lower) not in values[kind]]
            if lower != "diff" and (lower, upper) not in values["sideoverlap"]:
                missing.append(f"sideoverlap of {lower} under {upper}")
    if missing:
        raise WiringError(f"{path}: no {', '.join(missing)} in extract style {STYLE}")
    return Technology(path, halo=halo, **values)


# SHAPES AND NETS


class Shapes:
    def __init__(self, layers, boxes):
        self.layers, self.boxes = np.array(layers, dtype=object), boxes
        self.indices = {layer: np.nonzero(self.layers == layer)[0] for layer in LAYERS}

    def on(self, layer):
        return self.indices[layer]


def cell_of(drawing):
    return drawing if isinstance(drawing, gdstk.Cell) else drawing.cell


def read_shapes(cell):
    """Rectangles in nm on the drawing purpose of our layers. Pins repeat their metal and are left out."""
    if cell.references:
        raise WiringError(f"{cell.name} holds references, and the wiring is read from a flat cell only")
    polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) in NUMBERS]
    if not any(NUMBERS[(polygon.layer, polygon.datatype)] in CONDUCTORS for polygon in polygons):
        raise WiringError(f"{cell.name} holds no conductor")
    layers = [NUMBERS[(polygon.layer, polygon.datatype)] for polygon in polygons]
    odd = [polygon for polygon in polygons if polygon.size != 4]
    corners = np.array([polygon.points for polygon in polygons if polygon.size == 4]).reshape(-1, 4, 2)
    low, high = corners.min(axis=1), corners.max(axis=1)
    on_edges = ((corners == low[:, None, :]) | (corners == high[:, None, :])).all(axis=(1, 2))
    distinct = (corners[:, 0] != corners[:, 2]).all(axis=1) & (corners[:, 1] != corners[:, 3]).all(axis=1)
    if odd or not (on_edges & distinct).all():
        shape = odd[0] if odd else [polygon for polygon in polygons if polygon.size == 4][int(np.argmin(on_edges & distinct))]
        (x, y), _ = shape.bounding_box()
        raise WiringError(f"a {NUMBERS[(shape.layer, shape.datatype)]} shape at {x:.3f}, {y:.3f} um is not a rectangle")
    boxes = np.rint(np.concatenate([low, high], axis=1) * 1000).astype(np.int64)
    return Shapes(layers, boxes)


def terminals_of(drawing):
    """The generator's terminals, from the groups of a layout that build returned."""
    result = []
    for placed in getattr(drawing, "groups", {}).values():
        for chain in placed.chains:
            result += chain.strips + chain.gates
        result += placed.ring.ties
    return result


def touching(shapes, first, second, overlap):
    """Pairs of shapes from two index lists that overlap, or with overlap False also abut."""
    a, b = shapes.boxes[first], shapes.boxes[second]
    wide = np.minimum(a[:, None, 2], b[None, :, 2]) - np.maximum(a[:, None, 0], b[None, :, 0])
    high = np.minimum(a[:, None, 3], b[None, :, 3]) - np.maximum(a[:, None, 1], b[None, :, 1])
    if overlap:
        meet = (wide > 0) & (high > 0)
    else:
        meet = (wide >= 0) & (high >= 0) & ((wide > 0) | (high > 0))
    i, k = np.nonzero(meet)
    return first[i], second[k]


def connect(shapes):
    """Connected group of each shape. A cut joins the conductors that it overlaps."""
    pairs = [touching(shapes, shapes.on(layer), shapes.on(layer), False) for layer in CONDUCTORS]
    for cut, ends in CUTS.items():
        pairs += [touching(shapes, shapes.on(cut), shapes.on(end), True) for end in ends]
    first = np.concatenate([pair[0] for pair in pairs])
    second = np.concatenate([pair[1] for pair in pairs])
    count = len(shapes.layers)
    graph = coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
    return connected_components(graph, directed=False)[1]


def where(shapes, index):
    x0, y0, _, _ = shapes.boxes[index]
    return f"{shapes.layers[index]} at {x0 / 1000:.3f}, {y0 / 1000:.3f} um"


def name_groups(shapes, groups, points):
    """Net of each conductor group from the (layer, x, y, net) points that stand on it."""
    names = {}
    for layer, x, y, net in points:
        candidates = shapes.on(layer)
        boxes = shapes.boxes[candidates]
        found = candidates[(boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3])]
        if not len(found):
            raise WiringError(f"{net}: a terminal at {x / 1000:.3f}, {y / 1000:.3f} um stands on no {layer}")
        group = groups[found[0]]
        if names.setdefault(group, net) != net:
            first, second = sorted((names[group], net))
            raise WiringError(f"{first} and {second} are joined, {net} at the {where(shapes, found[0])}")
    conductors = [index for index in range(len(groups)) if shapes.layers[index] in CONDUCTORS]
    unnamed = {}
    for index in conductors:
        if groups[index] not in names:
            unnamed.setdefault(groups[index], index)
    if unnamed:
        listed = "; ".join(where(shapes, index) for index in unnamed.values())
        raise WiringError(f"{len(unnamed)} conductor groups touch no terminal or label: {listed}")
    return names


def points_of(cell, terminals):
    points = [("met1", item.x, (item.bottom + item.top) // 2, item.net) for item in terminals]
    for label in cell.labels:
        if label.layer in LABELLED:
            x, y = label.origin
            points.append((LABELLED[label.layer], round(x * 1000), round(y * 1000), label.text))
    return points


# RASTER


class Raster:
    """Each layer's net on a grid of every conductor and diffusion edge, -1 where empty."""

    def __init__(self, shapes, nets_of_shapes):
        used = np.isin(shapes.layers, CONDUCTORS + ACTIVE)
        self.xs = np.unique(shapes.boxes[used][:, [0, 2]])
        self.ys = np.unique(shapes.boxes[used][:, [1, 3]])
        self.shapes, self.nets = shapes, nets_of_shapes
        self.labels = {layer: self.paint(layer) for layer in CONDUCTORS}
        active = np.zeros(self.size, bool)
        for layer in ACTIVE:
            active |= self.paint(layer, 0) >= 0

        # Poly over diffusion is a gate, whose capacitance the device model holds
        whole = self.labels["poly"]
        gate = (whole >= 0) & active
        self.labels["whole poly"] = whole
        self.labels["poly"] = np.where(gate, -1, whole)
        self.labels["diff"] = self.diffusion(active & ~gate, whole)

    @property
    def size(self):
        return (len(self.ys) - 1, len(self.xs) - 1)

    def paint(self, layer, value=None):
        result = np.full(self.size, -1, np.int16)
        indices = self.shapes.on(layer)
        boxes = self.shapes.boxes[indices]
        columns = np.searchsorted(self.xs, boxes[:, [0, 2]])
        rows = np.searchsorted(self.ys, boxes[:, [1, 3]])
        for index, (i0, i1), (j0, j1) in zip(indices, columns, rows):
            result[j0:j1, i0:i1] = self.nets[index] if value is None else value
        return result

    def diffusion(self, mask, poly):
        """Each source or drain strip and tap, under the net of the li that its contacts reach."""
        pieces, count = ndimage.label(mask)
        owner = np.full(count + 1, -1)
        indices = self.shapes.on("licon")
        boxes = self.shapes.boxes[indices]
        rows = np.searchsorted(self.ys, (boxes[:, 1] + boxes[:, 3]) / 2) - 1
        columns = np.searchsorted(self.xs, (boxes[:, 0] + boxes[:, 2]) / 2) - 1
        inside = (rows >= 0) & (rows < self.size[0]) & (columns >= 0) & (columns < self.size[1])
        indices, rows, columns = indices[inside], rows[inside], columns[inside]
        piece = pieces[rows, columns]
        on_diffusion = (piece > 0) & (poly[rows, columns] < 0)
        owner[piece[on_diffusion]] = self.nets[indices[on_diffusion]]
        result = owner[pieces]
        result[pieces == 0] = -1
        return result


# CAPACITANCE


@dataclass
class Wiring:
    """Wiring capacitance of each net of a drawing, in F.

    Ground is capacitance to the substrate and wells. Coupling is keyed by
    both orders of each pair of nets. Layers gives each net's area in um2
    and perimeter in um on each conductor, poly without its gates, and parts
    its ground capacitance by layer, area and fringe apart.
    """

    nets: list
    ground: dict
    coupling: dict
    layers: dict
    parts: dict = field(default_factory=dict)

    def to(self, net, others):
        return sum(value for (first, second), value in self.coupling.items() if first == net and second in others)

    def supplies(self, net):
        """Ground and coupling to VDD and VSS."""
        return self.ground[net] + self.to(net, SUPPLIES)

    def signals(self, net):
        return self.to(net, [other for other in self.nets if other not in SUPPLIES])

    def total(self, net):
        return self.supplies(net) + self.signals(net)


def fringe(factor, distance):
    return (2 / math.pi) * np.arctan(factor * distance)


class Calculation:
    """Magic's rules on the raster: area, overlap, fringe with its halo, and sidewall."""

    def __init__(self, raster, technology, count):
        self.raster, self.tech, self.count = raster, technology, count
        self.ground = {layer: np.zeros(count) for layer in CONDUCTORS}
        self.fringes = {layer: np.zeros(count) for layer in CONDUCTORS}
        self.areas = {layer: np.zeros(count) for layer in CONDUCTORS}
        self.perimeters = {layer: np.zeros(count) for layer in CONDUCTORS}
        self.coupling = np.zeros((count, count))

        # Values of each pair of plates, by index into PLATES
        self.codes = {layer: code for code, layer in enumerate(PLATES)}
        size = len(PLATES)
        self.overlap = np.zeros((size, size))
        self.sideoverlap = np.zeros((size, size))
        for (near, far), value in technology.overlap.items():
            self.overlap[self.codes[near], self.codes[far]] = self.overlap[self.codes[far], self.codes[near]] = value
        for (near, far), value in technology.sideoverlap.items():
            self.sideoverlap[self.codes[near], self.codes[far]] = value

    def plates(self, layer, direction):
        """Net and plate code of the nearest conductor below or above layer in each cell."""
        labels = self.raster.labels

        # Poly and diffusion lie in one plane of Magic's, so neither is over the other
        names = PLATES[1 : PLATES.index(layer)][::-1] if direction < 0 else PLATES[PLATES.index(layer) + 1 :]
        if direction < 0 and layer != "poly":
            names += ("diff",)
        nets = np.full(self.raster.size, -1, np.int16)
        codes = np.full(self.raster.size, -1, np.int8)
        for name in names:
            plate = labels["whole poly" if name == "poly" else name]
            free = (nets < 0) & (plate >= 0)
            nets[free] = plate[free]
            codes[free] = self.codes[name]
        return nets, codes

    def run(self):
        cells = np.diff(self.raster.ys)[:, None] * np.diff(self.raster.xs)[None, :] * 1e-6
        for layer in CONDUCTORS:
            if (self.raster.labels[layer] >= 0).any():
                self.layer(layer, cells)
        return self

    def layer(self, layer, cells):
        tech, labels = self.tech, self.raster.labels
        own = labels[layer]
        below = self.plates(layer, -1)
        above = self.plates(layer, 1)

        # Area over nothing goes to ground, over another net's plate to that net
        inside = own >= 0
        nets, area, under, code = own[inside], cells[inside], below[0][inside], below[1][inside]
        self.areas[layer] += np.bincount(nets, weights=area, minlength=self.count)
        free = under < 0
        self.ground[layer] += np.bincount(nets[free], weights=area[free] * tech.areacap[layer], minlength=self.count)
        other = ~free & (under != nets)
        np.add.at(self.coupling, (nets[other], under[other]), area[other] * self.overlap[self.codes[layer], code[other]])

        # Edges along rows, then along columns. A gate does not end its poly.
        occupied = labels["whole poly"] if layer == "poly" else own
        arrays = (own, occupied, *below, *above)
        xs, ys = self.raster.xs / 1000, self.raster.ys / 1000
        self.orientation(layer, arrays, xs, np.diff(ys))
        self.orientation(layer, [np.ascontiguousarray(value.T) for value in arrays], ys, np.diff(xs))

    def orientation(self, layer, arrays, along, across):
        own, occupied, below_nets, below_codes, above_nets, above_codes = arrays
        plates = (self.runs(below_nets, below_codes), self.runs(above_nets, above_codes))
        width = own.shape[1]
        filled = occupied >= 0
        spots = np.flatnonzero(filled)
        flat_own = own.ravel()
        for sign in (1, -1):
            cells = own >= 0
            if sign > 0:
                cells[:, :-1] &= ~filled[:, 1:]
            else:
                cells[:, 1:] &= ~filled[:, :-1]
            flat = np.flatnonzero(cells)
            row, column = np.divmod(flat, width)

            # Nearest filled cell of the row beyond the edge
            if sign > 0:
                index = np.searchsorted(spots, flat + 1)
                spot = spots[np.minimum(index, len(spots) - 1)]
                found = (index < len(spots)) & (spot // width == row)
                position = along[column + 1]
                gap = np.where(found, along[spot % width] - position, np.inf)
            else:
                index = np.searchsorted(spots, flat) - 1
                spot = spots[np.maximum(index, 0)]
                found = (index >= 0) & (spot // width == row)
                position = along[column]
                gap = np.where(found, position - along[spot % width + 1], np.inf)
            far = np.where(found, flat_own[spot], -1)
            self.edges(layer, sign, flat_own[flat], row, column, position, gap, far, across[row], plates, along)

    @staticmethod
    def runs(nets, codes):
        """Runs of one plate along each row: keys to search, start, end, net and code."""
        if not (nets >= 0).any():
            return None
        width = nets.shape[1]
        key = nets.astype(np.int32) * (len(PLATES) + 1) + codes
        change = np.ones(key.shape, bool)
        change[:, 1:] = key[:, 1:] != key[:, :-1]
        run_row, run_start = np.nonzero(change)
        run_end = np.append(run_start[1:], width)
        run_end[np.append(run_row[1:] != run_row[:-1], True)] = width
        keys = run_row * (width + 1) + run_start
        return keys, run_start, run_end, nets[run_row, run_start], codes[run_row, run_start], width

    def edges(self, layer, sign, nets, row, column, position, gap, far, length, plates, along):
        """Fringe and sidewall of the edges that face the sign's direction along a row."""
        tech = self.tech
        self.perimeters[layer] += np.bincount(nets, weights=length, minlength=self.count)

        # A neighbour on the layer within the halo takes all fringe beyond it
        near_enough = gap <= tech.halo
        reach = np.minimum(gap, tech.halo)
        ground_factor = FRINGE_FACTOR * tech.areacap[layer]
        grounded = tech.perimeter[layer] * length * np.where(near_enough, fringe(ground_factor, reach), 1.0)

        # Sidewall once a pair, from the edge that faces +
        if sign > 0:
            value, offset = tech.sidewall[layer]
            pair = near_enough & (far >= 0) & (far != nets)
            np.add.at(self.coupling, (nets[pair], far[pair]), value * length[pair] / (gap[pair] + offset))

        # Fringe onto the nearest plate below or above, within the reach
        for runs, lower in zip(plates, (True, False)):
            edge, net, near, far_end, code = self.spans(sign, row, column, position, reach, runs, along)
            if not len(edge):
                continue
            pair = self.overlap[self.codes[layer], code]
            shares = fringe(FRINGE_FACTOR * pair, far_end) - fringe(FRINGE_FACTOR * pair, near)
            other = net != nets[edge]
            values = self.sideoverlap[self.codes[layer], code] * length[edge] * shares
            np.add.at(self.coupling, (nets[edge][other], net[other]), values[other])
            if lower:
                shielded = fringe(ground_factor, far_end) - fringe(ground_factor, near)
                np.subtract.at(grounded, edge, tech.perimeter[layer] * length[edge] * shielded)
        self.fringes[layer] += np.bincount(nets, weights=grounded, minlength=self.count)

    def spans(self, sign, row, column, position, reach, runs, along):
        """Plates that each edge's fringe meets: edge index, net, near and far distance, plate code."""
        if runs is None or not len(row):
            return (np.zeros(0, int),) * 5
        keys, run_start, run_end, run_net, run_code, width = runs
        local = row * (width + 1)

        # Runs from the cell next to the edge out to the reach
        if sign > 0:
            stop = np.searchsorted(along, position + reach, "left")
            first = np.searchsorted(keys, local + column + 1, "right") - 1
            counts = np.where(column + 1 < width, np.searchsorted(keys, local + stop, "left") - first, 0)
        else:
            start = np.maximum(np.searchsorted(along, position - reach, "right") - 1, 0)
            first = np.searchsorted(keys, local + start, "right") - 1
            counts = np.where(column > 0, np.searchsorted(keys, local + column - 1, "right") - first, 0)
        counts = np.maximum(counts, 0)
        edge = np.repeat(np.arange(len(row)), counts)
        run = np.repeat(first, counts) + np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
        net, code = run_net[run], run_code[run]
        if sign > 0:
            near = np.maximum(along[run_start[run]] - position[edge], 0)
            far = np.minimum(along[run_end[run]] - position[edge], reach[edge])
        else:
            near = np.maximum(position[edge] - along[run_end[run]], 0)
            far = np.minimum(position[edge] - along[run_start[run]], reach[edge])
        keep = (net >= 0) & (far > near)
        return edge[keep], net[keep], near[keep], far[keep], code[keep]


def extract(drawing, terminals=None, technology=None):
    """Wiring of every net that the drawing's conductors carry."""
    technology = technology or read_technology()
    cell = cell_of(drawing)
    terminals = terminals_of(drawing) if terminals is None else terminals
    shapes = read_shapes(cell)
    groups = connect(shapes)
    names = name_groups(shapes, groups, points_of(cell, terminals))
    nets = sorted(set(names.values()))
    if len(nets) >= np.iinfo(np.int16).max:
        raise WiringError(f"{len(nets)} nets are more than the raster's labels hold")
    index = {net: number for number, net in enumerate(nets)}
    nets_of_shapes = np.array([index.get(names.get(group), -1) for group in groups], dtype=np.int32)

    calculation = Calculation(Raster(shapes, nets_of_shapes), technology, len(nets)).run()
    coupling = calculation.coupling + calculation.coupling.T
    ground = sum(calculation.ground[layer] + calculation.fringes[layer] for layer in CONDUCTORS)
    parts = {net: {} for net in nets}
    layers = {net: {} for net in nets}
    for layer in CONDUCTORS:
        for number, net in enumerate(nets):
            if calculation.areas[layer][number]:
                layers[net][layer] = (calculation.areas[layer][number], calculation.perimeters[layer][number])
                parts[net][f"{layer} area"] = calculation.ground[layer][number] * ATTO
                parts[net][f"{layer} fringe"] = calculation.fringes[layer][number] * ATTO
    return Wiring(
        nets,
        {net: ground[number] * ATTO for number, net in enumerate(nets)},
        {(first, second): coupling[i, k] * ATTO for i, first in enumerate(nets) for k, second in enumerate(nets) if coupling[i, k]},
        layers,
        parts,
    )


def net_capacitance(drawing, terminals=None, technology=None):
    """Wiring capacitance of each net in F, coupling to any other net counted as to ground."""
    wiring = extract(drawing, terminals, technology)
    return {net: wiring.total(net) for net in wiring.nets}
