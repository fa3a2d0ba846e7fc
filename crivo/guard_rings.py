import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crivo.layout import rules
from crivo.layout.primitives import DEVICE_TEXT, LABEL_PURPOSE, LAYERS, PIN_PURPOSE, nm

try:
    import klayout.db as db
except ImportError:
    db = None

KINDS = {
    "substrate": ("psdm", False, rules.DIFFTAP_15B, "difftap.15b"),
    "well": ("nsdm", True, rules.DIFFTAP_3, "difftap.3"),
}
KEYS = {"cell", "name", "tap", "net", "devices"}
RING_TABLE = Path(__file__).resolve().parents[1] / "design" / "guard_rings.toml"

# Along a side, a stretch of tap between contacts, or between a contact and a
# corner square, may be at most one contact pitch. The generator leaves the
# contact space between contacts and less than a pitch at the ends.
MAX_CONTACT_GAP = nm(rules.LICON_1 + rules.LICON_2)

# Metal from the ring's li up, each with the cuts that join it to the next
CONDUCTORS = ("li", "met1", "met2", "met3")
CUTS = ("mcon", "via", "via2")


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Ring:
    cell: str
    name: str
    tap: str
    net: str
    devices: tuple

    def fail(self, text):
        return RingError(f"ring {self.name} ({self.cell}): {text}")


# RING TABLE


def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RingError(f"ring table {path} cannot be read: {error}") from None
    entries = table.get("ring")
    if set(table) != {"ring"} or not isinstance(entries, list) or not entries:
        raise RingError(f"ring table {path} holds no [[ring]] list")
    result = []
    for index, entry in enumerate(entries):
        name = entry.get("name") if isinstance(entry.get("name"), str) else f"number {index + 1}"
        where = f"ring {name} in {path}"
        if set(entry) != KEYS:
            raise RingError(f"{where}: keys {sorted(entry)}, not {sorted(KEYS)}")
        if entry["tap"] not in KINDS:
            raise RingError(f"{where}: tap {entry['tap']!r} is neither substrate nor well")
        texts = [entry["cell"], entry["name"], entry["net"]]
        devices = entry["devices"]
        if not all(isinstance(text, str) and text for text in texts):
            raise RingError(f"{where}: cell, name and net must be words")
        if not isinstance(devices, list) or not devices or not all(isinstance(device, str) and device for device in devices):
            raise RingError(f"{where}: devices must be a list of names")
        result.append(Ring(entry["cell"], entry["name"], entry["tap"], entry["net"], tuple(devices)))
    names = [(ring.cell, ring.name) for ring in result]
    twice = sorted({f"{name} ({cell})" for cell, name in names if names.count((cell, name)) > 1})
    if twice:
        raise RingError(f"ring table {path}: rings listed twice: {', '.join(twice)}")
    return result


# GDS


class Drawn:
    """Merged shapes of each layer and the text labels of one cell."""

    def __init__(self, path, ring):
        if not path.is_file():
            raise ring.fail(f"GDS {path} is missing")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise ring.fail(f"GDS {path} cannot be read: {error}") from None
        top = layout.cell(ring.cell)
        if top is None:
            raise ring.fail(f"GDS {path} holds no cell {ring.cell}")
        self.unit = layout.dbu
        self.regions = {}
        for name, (number, purpose) in LAYERS.items():
            index = layout.find_layer(number, purpose)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        self.labels = {}
        for key in [DEVICE_TEXT] + [(LAYERS[name][0], purpose) for name in CONDUCTORS for purpose in (LABEL_PURPOSE, PIN_PURPOSE)]:
            index = layout.find_layer(*key)
            found = []
            if index is not None:
                iterator = top.begin_shapes_rec(index)
                while not iterator.at_end():
                    shape = iterator.shape()
                    if shape.is_text():
                        text = shape.text.transformed(iterator.trans())
                        found.append((text.string, db.Point(text.x, text.y)))
                    iterator.next()
            self.labels[key] = found

    def nm(self, value):
        return round(value * self.unit * 1000)


def device_of(finger):
    match = re.fullmatch(r"(.+)_(\d+)", finger)
    return match.group(1) if match else finger


def gates_of(drawn, ring):
    """Each named device's gates, poly over diff, found by the device labels on them."""
    gates = drawn.regions["poly"] & drawn.regions["diff"]
    found = {device: db.Region() for device in ring.devices}
    for text, point in drawn.labels[DEVICE_TEXT]:
        device = device_of(text)
        if device in found:
            found[device] += gates.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    missing = [device for device, region in found.items() if region.is_empty()]
    if missing:
        raise ring.fail(f"no gate of {', '.join(missing)} in the GDS")
    return found


def tap_ring(drawn, ring, gates):
    """The closed tap loop round the most named gates, as its outer and inner boxes."""
    everything = db.Region()
    for region in gates.values():
        everything += region
    best, count = None, 0
    for polygon in drawn.regions["tap"].each():
        for number in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
            inside = sum(1 for region in gates.values() if not (region & hole).is_empty())
            if inside > count:
                best, count = polygon, inside
    if best is None:
        opened = [polygon for polygon in drawn.regions["tap"].each() if everything.bbox().inside(polygon.bbox())]
        if opened:
            raise ring.fail(f"the tap round {', '.join(ring.devices)} is open, not a closed loop")
        raise ring.fail(f"no tap ring encloses {', '.join(ring.devices)}")
    if best.holes() != 1 or len(list(best.each_point_hull())) != 4 or len(list(best.each_point_hole(0))) != 4:
        raise ring.fail("the tap is not one rectangular loop")
    return best.bbox(), db.Polygon(list(best.each_point_hole(0))).bbox()


# CHECKS


def check_ring(drawn, ring):
    gates = gates_of(drawn, ring)
    outer, inner = tap_ring(drawn, ring, gates)
    loop = db.Region(outer) - db.Region(inner)
    check_kind(drawn, ring, loop)
    check_contacts(drawn, ring, outer, inner)
    check_enclosure(drawn, ring, gates, inner, loop)
    check_tie(drawn, ring, loop)


def check_kind(drawn, ring, loop):
    implant, in_well, _, _ = KINDS[ring.tap]
    if not (loop - drawn.regions[implant]).is_empty():
        raise ring.fail(f"the tap is not all under {implant}, so it is not a {ring.tap} tap")
    wells = loop & drawn.regions["nwell"]
    if in_well and not (loop - drawn.regions["nwell"]).is_empty():
        raise ring.fail("the tap is not all in nwell, so it is not a well tap")
    if not in_well and not wells.is_empty():
        raise ring.fail("the tap lies in nwell, so it is not a substrate tap")


def sides_of(outer, inner):
    """Each straight side between the corner squares, with the axis it runs along."""
    return {
        "top": (db.Box(inner.left, inner.top, inner.right, outer.top), "x"),
        "bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), "x"),
        "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), "y"),
        "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), "y"),
    }


def check_contacts(drawn, ring, outer, inner):
    """Contacts along every side, and li over the loop from corner to corner."""
    for side, (box, axis) in sides_of(outer, inner).items():
        cuts = drawn.regions["licon"] & db.Region(box)
        spans = sorted((cut.left, cut.right) if axis == "x" else (cut.bottom, cut.top) for cut in (polygon.bbox() for polygon in cuts.each()))
        start, stop = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
        edges = [start] + [end for span in spans for end in span] + [stop]
        gaps = [edges[index + 1] - edges[index] for index in range(0, len(edges), 2)]
        worst = max(gaps)
        if drawn.nm(worst) > MAX_CONTACT_GAP:
            raise ring.fail(f"{side} side has {drawn.nm(worst) / 1000:.3f} um of tap without a contact, over {MAX_CONTACT_GAP / 1000:.3f} um")

    centre = db.Box((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2, (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)
    half = round(rules.LICON_1 / 2 / drawn.unit)
    line = db.Region(centre.enlarged(half, half)) - db.Region(centre.enlarged(-half, -half))
    bare = line - drawn.regions["li"]
    if not bare.is_empty():
        box = bare.bbox()
        raise ring.fail(f"li leaves the loop bare at ({box.center().x * drawn.unit:.3f}, {box.center().y * drawn.unit:.3f}) um")


def check_enclosure(drawn, ring, gates, inner, loop):
    _, _, spacing, rule = KINDS[ring.tap]
    hole = db.Region(inner)
    for device, region in gates.items():
        diffusion = drawn.regions["diff"].interacting(region)
        if not (diffusion - hole).is_empty():
            raise ring.fail(f"{device} is not inside the ring")
        close = diffusion.separation_check(loop, round(spacing / drawn.unit))
        if not close.is_empty():
            nearest = min(pair.distance() for pair in close.each())
            raise ring.fail(f"{device} stands {drawn.nm(nearest) / 1000:.3f} um from the tap, under {spacing} um ({rule})")


def check_tie(drawn, ring, loop):
    """The ring's met1 reaches a label of its net through li, met1, met2 and met3."""
    reached = {name: db.Region() for name in CONDUCTORS}
    reached["li"] = drawn.regions["li"].interacting(drawn.regions["licon"] & loop)
    while True:
        before = sum(region.count() for region in reached.values())
        for lower, cut, upper in zip(CONDUCTORS, CUTS, CONDUCTORS[1:]):
            joined = drawn.regions[cut] & reached[lower]
            reached[upper] += drawn.regions[upper].interacting(joined)
            joined = drawn.regions[cut] & reached[upper]
            reached[lower] += drawn.regions[lower].interacting(joined)
        for name in CONDUCTORS:
            reached[name] = reached[name].merged()
        if sum(region.count() for region in reached.values()) == before:
            break
    if reached["met1"].is_empty():
        raise ring.fail("no met1 on the ring")
    nets = set()
    for name in CONDUCTORS:
        for purpose in (LABEL_PURPOSE, PIN_PURPOSE):
            for text, point in drawn.labels[(LAYERS[name][0], purpose)]:
                if reached[name].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                    nets.add(text)
    if ring.net not in nets:
        joined = f"tied to {', '.join(sorted(nets))}" if nets else "tied to no label"
        raise ring.fail(f"{joined}, not to its net {ring.net}")
    if len(nets) > 1:
        raise ring.fail(f"tied to {', '.join(sorted(nets))}, more than its net {ring.net}")


# RUN


def check(table, folder):
    """A line for each ring of the table, and whether all passed."""
    if db is None:
        return [f"ring table {table}: the klayout module is missing, so no ring is checked"], False
    try:
        rings = read_table(table)
    except RingError as error:
        return [str(error)], False
    lines, passed = [], True
    drawings = {}
    for ring in rings:
        path = Path(folder) / f"{ring.cell}.gds"
        try:
            if ring.cell not in drawings:
                drawings[ring.cell] = Drawn(path, ring)
            check_ring(drawings[ring.cell], ring)
            lines.append(f"ring {ring.name} ({ring.cell}): pass")
        except RingError as error:
            lines.append(str(error))
            passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard rings of each drawn cell against the ring table")
    parser.add_argument("--table", default=RING_TABLE)
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    args = parser.parse_args(argv)
    lines, passed = check(args.table, args.gds)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
