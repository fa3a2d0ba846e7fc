import math
from dataclasses import dataclass

import gdstk

from crivo.layout import rules

# sky130 GDS layers, drawing purpose
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# Kit's text layer, which Magic reads as a comment. A label there names the
# device of each gate for our guard-ring check.
DEVICE_TEXT = (83, 44)

# Lengths below are integer nanometres. Rule values stay in um in rules.py.


def nm(value_um):
    return round(value_um * 1000)


GRID = nm(rules.GRID)


def snap(value):
    return GRID * round(value / GRID)


def snap_up(value, step=GRID):
    return step * math.ceil(value / step)


class RuleError(ValueError):
    pass


def require(value, minimum_um, rule, what):
    if value < nm(minimum_um):
        raise RuleError(f"{rule}: {what} {value / 1000:.3f} um is under {minimum_um} um")


def require_area(value, minimum_um2, rule, what):
    if value < minimum_um2 * 1e6:
        raise RuleError(f"{rule}: {what} {value / 1e6:.5f} um2 is under {minimum_um2} um2")


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def grow(self, horizontal, vertical=None):
        vertical = horizontal if vertical is None else vertical
        return Box(self.x0 - horizontal, self.y0 - vertical, self.x1 + horizontal, self.y1 + vertical)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def as_um(self):
        return (self.x0 / 1000, self.y0 / 1000, self.x1 / 1000, self.y1 / 1000)


def centred(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


@dataclass
class Terminal:
    """A met1 pad that the router extends on a stub to the channel above or below.

    A gate's pad can only go out past its head. A strip's pad can go either
    way, and goes both ways where its net has tracks on both sides of its row.
    """

    x: int
    bottom: int
    top: int
    net: str
    sides: tuple = ("up", "down")
    row: int = None


# Least width of a lone rectangle on each layer
WIDTH_RULES = {
    "nwell": (rules.NWELL_1, "nwell.1"),
    "diff": (rules.DIFFTAP_1, "difftap.1"),
    "tap": (rules.DIFFTAP_1, "difftap.1"),
    "poly": (rules.POLY_1A, "poly.1a"),
    "licon": (rules.LICON_1, "licon.1"),
    "li": (rules.LI_1, "li.1"),
    "mcon": (rules.CT_1, "ct.1"),
    "met1": (rules.M1_1, "m1.1"),
    "via": (rules.VIA_1A, "via.1a"),
    "met2": (rules.M2_1, "m2.1"),
    "via2": (rules.VIA2_1A, "via2.1a"),
    "met3": (rules.M3_1, "m3.1"),
    "hvi": (rules.HVI_1, "hvi.1"),
    "nsdm": (rules.NSD_1, "nsd.1"),
    "psdm": (rules.PSD_1, "psd.1"),
    "npc": (rules.NPC_1, "npc.1"),
    "hvntm": (rules.HVNTM_1, "hvntm.1"),
}


class Drawing:
    """A flat cell. Every rectangle is snapped to the grid and held to its layer's width rule."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, box, purpose=None):
        number, datatype = LAYERS[layer]
        if purpose is not None:
            datatype = purpose
        x0, y0, x1, y1 = (snap(value) for value in (box.x0, box.y0, box.x1, box.y1))
        minimum, rule = WIDTH_RULES[layer]
        require(min(x1 - x0, y1 - y0), minimum, rule, f"{layer} width")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def text(self, layer, x, y, text):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=number, texttype=LABEL_PURPOSE))

    def device(self, x, y, text):
        number, purpose = DEVICE_TEXT
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=number, texttype=purpose))


# PADS

METAL_AREA = {"li": rules.LI_6, "met1": rules.M1_6, "met2": rules.M2_6, "met3": rules.M3_6}


def pad_size(cut, enclosure, enclosure_long, layer):
    """Width and height of a landing pad, lengthened until it clears the layer's area rule."""
    width = nm(cut + 2 * enclosure)
    height = nm(cut + 2 * enclosure_long)
    area = round(METAL_AREA[layer] * 1e6)
    if width * height <= area:
        height = snap_up(area // width + 1, 2 * GRID)
    return width, height


LI_PAD = pad_size(rules.LICON_1, 0, rules.LI_5, "li")
MET1_ON_MCON = pad_size(rules.CT_1, rules.M1_4, rules.M1_5, "met1")
MET1_ON_VIA = pad_size(rules.VIA_1A, rules.VIA_4A, rules.VIA_5A, "met1")
MET2_ON_VIA = pad_size(rules.VIA_1A, rules.M2_4, rules.M2_5, "met2")
MET2_ON_VIA2 = pad_size(rules.VIA2_1A, rules.VIA2_4, rules.VIA2_5, "met2")
MET3_ON_VIA2 = pad_size(rules.VIA2_1A, rules.M3_4, rules.M3_4, "met3")

# Vertical met1 stubs carry a via1 where they meet their track, so they take
# the via's landing width all along
STUB_WIDTH = MET1_ON_VIA[0]
STUB_PITCH = STUB_WIDTH + nm(rules.M1_2)


def pin(drawing, layer, box, text):
    """A labelled pin: metal, its pin shape and a label at its centre."""
    drawing.rect(layer, box)
    drawing.rect(layer, box, purpose=PIN_PURPOSE)
    x, y = box.centre
    drawing.text(layer, x, y, text)


# CONTACTS AND VIAS

STACK = ("poly", "li", "met1", "met2", "met3")


def via_stack(drawing, x, y, bottom, top):
    """Cuts and landing pads from bottom to top, centred on (x, y)."""
    first, last = STACK.index(bottom), STACK.index(top)
    if first >= last:
        raise ValueError(f"no via from {bottom} to {top}")
    for lower in STACK[first:last]:
        if lower == "poly":
            licon = centred(x, y, nm(rules.LICON_1), nm(rules.LICON_1))
            drawing.rect("poly", licon.grow(nm(rules.LICON_8), nm(rules.LICON_8A)))
            drawing.rect("licon", licon)
            drawing.rect("npc", licon.grow(nm(rules.LICON_15)))
            drawing.rect("li", centred(x, y, *LI_PAD))
        elif lower == "li":
            drawing.rect("mcon", centred(x, y, nm(rules.CT_1), nm(rules.CT_1)))
            drawing.rect("li", centred(x, y, *LI_PAD))
            drawing.rect("met1", centred(x, y, *MET1_ON_MCON))
        elif lower == "met1":
            drawing.rect("via", centred(x, y, nm(rules.VIA_1A), nm(rules.VIA_1A)))
            drawing.rect("met1", centred(x, y, *MET1_ON_VIA))
            drawing.rect("met2", centred(x, y, MET2_ON_VIA[1], MET2_ON_VIA[0]))
        else:
            drawing.rect("via2", centred(x, y, nm(rules.VIA2_1A), nm(rules.VIA2_1A)))
            drawing.rect("met2", centred(x, y, *MET2_ON_VIA2))
            drawing.rect("met3", centred(x, y, *MET3_ON_VIA2))


def cut_row(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) // 2)
    if first < start:
        first += GRID
    return [first + index * (size + space) for index in range(count)]


# TRANSISTORS

IMPLANT = {"nfet": "nsdm", "pfet": "psdm"}

# Gate contacts of both kinds sit at one height, so the heads of a row line up
HEAD_GAP = nm(max(rules.LICON_14, rules.LICON_9 + rules.PSD_5A))


@dataclass
class Finger:
    name: str
    left: str
    gate: str
    right: str
    width: int
    length: int


@dataclass
class Chain:
    kind: str
    diff: Box
    extent: Box
    head_top: int
    npc: Box
    strips: list
    gates: list
    centres: list
    fingers: list
    strip_widths: list


def strip_width(lengths, outer, doubled=False):
    """Width of a source or drain strip between gates of the given lengths.

    Each column of contacts keeps a stub pitch from the gate stubs beside it.
    A doubled strip's two columns stand half a stub pitch either side of its
    centre, so between short gates it grows wider than its contacts need.
    """
    width = nm(max(rules.LICON_1 + 2 * rules.LICON_11, rules.POLY_2))
    reach = STUB_PITCH
    if doubled:
        width = max(width, STUB_PITCH + nm(rules.LICON_1 + 2 * rules.LICON_11))
        reach += STUB_PITCH // 2
    for length in lengths:
        width = max(width, 2 * reach - length)
    if outer:
        width = max(width, nm(rules.POLY_7), nm(rules.LICON_1 + 2 * rules.LICON_5A))
    return snap_up(width, 2 * GRID)


def check_finger(finger):
    require(finger.width, rules.DIFFTAP_2, "difftap.2", f"{finger.name} width")
    require(finger.length, rules.POLY_13, "poly.13", f"{finger.name} length")


def mos(drawing, kind, fingers, x, top, wells=True, widths=None, doubled=()):
    """5 V fets on one diffusion, left to right from x, diffusion top at top.

    Neighbouring fingers share the strip between them. Widths, if given, sets
    each strip's width, at least the least one. Strips numbered in doubled get
    two columns of contacts, each with its own pad. With wells, the chain gets its own implant, n-tip
    implant or n-well, and thick-oxide marker; a group of chains draws those
    once for all instead.
    """
    if kind not in IMPLANT:
        raise ValueError(f"unknown device kind {kind}")
    for finger in fingers:
        check_finger(finger)
    width = snap(fingers[0].width)
    if any(snap(finger.width) != width for finger in fingers):
        raise ValueError("fingers on one diffusion must share a width")
    for before, after in zip(fingers, fingers[1:]):
        if before.right != after.left:
            raise ValueError(f"{before.name} and {after.name} share a strip but not a net")

    bottom = top - width
    licon = nm(rules.LICON_1)
    head_bottom = top + HEAD_GAP
    head_top = head_bottom + licon + nm(rules.LICON_8A)
    strips, gates, centres, heads, strip_widths = [], [], [], [], []
    cursor = x
    if widths is not None and len(widths) != len(fingers) + 1:
        raise ValueError(f"{len(fingers)} fingers need {len(fingers) + 1} strip widths")

    def draw_strip(left_length, right_length, net):
        nonlocal cursor
        index = len(centres)
        lengths = [length for length in (left_length, right_length) if length is not None]
        strip = strip_width(lengths, outer=len(lengths) < 2, doubled=index in doubled)
        columns = [0]
        if index in doubled:
            columns = [-STUB_PITCH // 2, STUB_PITCH - STUB_PITCH // 2]
        if widths is not None:
            wanted = widths[index]
            if wanted < strip:
                raise RuleError(f"strip {index} of {fingers[0].name}: {wanted / 1000:.3f} um is under {strip / 1000:.3f} um")
            strip = wanted
        centre = cursor + strip // 2
        centres.append((centre, net))
        rows = cut_row(bottom + nm(rules.LICON_5C), top - nm(rules.LICON_5C), licon, nm(rules.LICON_2))
        for offset in columns:
            x = centre + offset
            for y in rows:
                drawing.rect("licon", Box(x - licon // 2, y, x + licon // 2, y + licon))
            li = Box(x - licon // 2, rows[0] - nm(rules.LI_5), x + licon // 2, rows[-1] + licon + nm(rules.LI_5))
            if li.height < LI_PAD[1]:
                li = centred(x, (li.y0 + li.y1) // 2, *LI_PAD)
            drawing.rect("li", li)
            mcon = nm(rules.CT_1)
            cuts = cut_row(li.y0, li.y1, mcon, nm(rules.CT_2))
            for y in cuts:
                drawing.rect("mcon", Box(x - mcon // 2, y, x + mcon // 2, y + mcon))
            pad = Box(x - STUB_WIDTH // 2, cuts[0] - nm(rules.M1_5), x + STUB_WIDTH // 2, cuts[-1] + mcon + nm(rules.M1_5))
            if pad.height < MET1_ON_MCON[1]:
                pad = centred(x, (pad.y0 + pad.y1) // 2, STUB_WIDTH, MET1_ON_MCON[1])
            drawing.rect("met1", pad)
            strips.append(Terminal(x, pad.y0, pad.y1, net))
        strip_widths.append(strip)
        cursor += strip

    def draw_gate(finger):
        nonlocal cursor
        length = snap(finger.length)
        centre = snap(cursor + length // 2)

        # A long gate takes a row of contacts over its whole length, since each
        # poly contact is some 150 ohm and the input pair's kickback flows
        # through it. A short one narrows to the landing of one contact.
        drawing.rect("poly", Box(cursor, bottom - nm(rules.POLY_8), cursor + length, top + nm(rules.POLY_8)))
        drawing.device(centre, (bottom + top) // 2, finger.name)
        row = cut_row(cursor + nm(rules.LICON_8), cursor + length - nm(rules.LICON_8), licon, nm(rules.LICON_2))
        if len(row) < 2:
            row = [centre - licon // 2]
            neck = min(length, licon + 2 * nm(rules.LICON_8))
            drawing.rect("poly", Box(centre - neck // 2, top, centre - neck // 2 + neck, head_top))
        else:
            drawing.rect("poly", Box(cursor, top, cursor + length, head_top))
        middle = head_bottom + licon // 2
        for left in row:
            drawing.rect("licon", Box(left, head_bottom, left + licon, head_bottom + licon))
        heads.append(Box(row[0], head_bottom, row[-1] + licon, head_bottom + licon))
        drawing.rect("mcon", centred(centre, middle, licon, licon))
        drawing.rect("li", bounding([centred(row[0] + licon // 2, middle, *LI_PAD), centred(row[-1] + licon // 2, middle, *LI_PAD)]))
        pad = centred(centre, middle, STUB_WIDTH, MET1_ON_MCON[1])
        drawing.rect("met1", pad)
        gates.append(Terminal(centre, pad.y0, pad.y1, finger.gate, ("up",)))
        cursor += length

    draw_strip(None, fingers[0].length, fingers[0].left)
    for index, finger in enumerate(fingers):
        draw_gate(finger)
        following = fingers[index + 1].length if index + 1 < len(fingers) else None
        draw_strip(finger.length, following, finger.right)

    diff = Box(x, bottom, cursor, top)
    drawing.rect("diff", diff)
    npc = bounding(heads).grow(nm(rules.LICON_15))
    drawing.rect("npc", npc)
    gate_li_top = head_bottom + licon // 2 + LI_PAD[1] // 2
    extent = Box(x, bottom - nm(rules.POLY_8), cursor, max(head_top, npc.y1, gate_li_top))

    if wells:
        if kind == "nfet":
            implant = diff.grow(nm(rules.NSD_5A))
            drawing.rect("hvntm", diff.grow(nm(rules.HVNTM_3)))
            marker = diff.grow(nm(rules.HVNTM_3))
        else:
            implant = diff.grow(nm(rules.PSD_5A))
            marker = diff.grow(nm(rules.DIFFTAP_17))
            drawing.rect("nwell", marker)
        drawing.rect(IMPLANT[kind], implant)
        marker = bounding([marker, extent])
        drawing.rect("hvi", marker)
        extent = extent.union(marker)
    return Chain(kind, diff, extent, head_top, npc, strips, gates, centres, list(fingers), strip_widths)


def chain_junctions(chain):
    """Area (nm2) and perimeter (nm) of the strips on each side of each finger of a chain.

    A strip between two fingers is split evenly between them, area and
    perimeter both, as Magic's extraction splits it. The perimeter runs round
    the whole strip, gate edges included, as the models' perMod = 1 takes pd
    and ps.
    """
    height = chain.diff.height
    count = len(chain.fingers)
    if len(chain.strip_widths) != count + 1:
        raise ValueError(f"{count} fingers on {len(chain.strip_widths)} strips")
    shares = []
    for index, width in enumerate(chain.strip_widths):
        neighbours = 1 if index in (0, count) else 2
        shares.append((width * height / neighbours, 2 * (width + height) / neighbours))
    return [(shares[index], shares[index + 1]) for index in range(count)]


# TAPS AND GUARD RINGS

TAP_IMPLANT = {"substrate": ("psdm", rules.PSD_5B), "well": ("nsdm", rules.NSD_5B)}
RING_WIDTH = snap_up(nm(max(rules.DIFFTAP_14, rules.LICON_1 + 2 * rules.LICON_5C)), 2 * GRID)


@dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box
    ties: list


def check_tap_kind(kind):
    if kind not in TAP_IMPLANT:
        raise ValueError(f"unknown tap kind {kind}: substrate (P+) or well (N+)")


def tap(drawing, kind, box, net):
    """A lone substrate (P+) or well (N+) tap with its contacts and a met1 pad."""
    check_tap_kind(kind)
    short, long = sorted((box.width, box.height))
    require(short, rules.LICON_1 + 2 * rules.LICON_5A, "licon.5a", "tap width")
    require(long, rules.LICON_1 + 2 * rules.LICON_7, "licon.7", "tap length")
    if kind == "substrate":
        require_area(box.width * box.height, rules.PSD_10B, "psd.10b", "tap area")
    else:
        require_area(box.width * box.height, rules.NSD_10B, "nsd.10b", "tap area")
    implant, enclosure = TAP_IMPLANT[kind]
    drawing.rect("tap", box)
    drawing.rect(implant, box.grow(nm(enclosure)))
    licon = nm(rules.LICON_1)
    x, y = box.centre
    if box.width >= box.height:
        cuts = cut_row(box.x0 + nm(rules.LICON_7), box.x1 - nm(rules.LICON_7), licon, nm(rules.LICON_2))
        for cut in cuts:
            drawing.rect("licon", Box(cut, y - licon // 2, cut + licon, y + licon // 2))
        drawing.rect("li", Box(cuts[0] - nm(rules.LI_5), y - licon // 2, cuts[-1] + licon + nm(rules.LI_5), y + licon // 2))
    else:
        cuts = cut_row(box.y0 + nm(rules.LICON_7), box.y1 - nm(rules.LICON_7), licon, nm(rules.LICON_2))
        for cut in cuts:
            drawing.rect("licon", Box(x - licon // 2, cut, x + licon // 2, cut + licon))
        drawing.rect("li", Box(x - licon // 2, cuts[0] - nm(rules.LI_5), x + licon // 2, cuts[-1] + licon + nm(rules.LI_5)))
    via_stack(drawing, x, y, "li", "met1")
    return Terminal(x, y - MET1_ON_MCON[1] // 2, y + MET1_ON_MCON[1] // 2, net)


def guard_ring(drawing, kind, inner, net, width=RING_WIDTH):
    """A closed tap ring around inner, drawn in tap, licon and li only.

    Met1 may cross it anywhere. It has an mcon at each corner, and the router
    extends the pads on the side that faces the net's track.
    """
    check_tap_kind(kind)
    require(width, rules.DIFFTAP_1, "difftap.1", "ring width")
    require(width, rules.LICON_1 + 2 * rules.LICON_5A, "licon.5a", "ring width")
    width = snap_up(width, 2 * GRID)
    outer = inner.grow(width)
    sides = [
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
    implant, enclosure = TAP_IMPLANT[kind]
    for side in sides:
        drawing.rect("tap", side)
        drawing.rect(implant, side.grow(nm(enclosure)))

    licon = nm(rules.LICON_1)
    half = width // 2
    inset = (width - licon) // 2
    # Side contacts stay a contact space clear of the top and bottom rows
    margin = max(0, nm(rules.LICON_2) - inset)
    for y in (inner.y1 + inset, inner.y0 - width + inset):
        for x in cut_row(inner.x0, inner.x1, licon, nm(rules.LICON_2)):
            drawing.rect("licon", Box(x, y, x + licon, y + licon))
    for x in (inner.x0 - width + inset, inner.x1 + inset):
        for y in cut_row(inner.y0 + margin, inner.y1 - margin, licon, nm(rules.LICON_2)):
            drawing.rect("licon", Box(x, y, x + licon, y + licon))

    left, right = inner.x0 - half, inner.x1 + half
    lower, upper = inner.y0 - half, inner.y1 + half
    drawing.rect("li", Box(left - licon // 2, upper - licon // 2, right + licon // 2, upper + licon // 2))
    drawing.rect("li", Box(left - licon // 2, lower - licon // 2, right + licon // 2, lower + licon // 2))
    drawing.rect("li", Box(left - licon // 2, lower, left + licon // 2, upper))
    drawing.rect("li", Box(right - licon // 2, lower, right + licon // 2, upper))

    mcon = nm(rules.CT_1)
    ties = []
    for y, side in ((upper, "up"), (lower, "down")):
        for x in (left, right):
            drawing.rect("mcon", centred(x, y, mcon, mcon))
            pad = centred(x, y, STUB_WIDTH, MET1_ON_MCON[1])
            drawing.rect("met1", pad)
            ties.append(Terminal(x, pad.y0, pad.y1, net, (side,)))
    return Ring(kind, inner, outer, ties)
