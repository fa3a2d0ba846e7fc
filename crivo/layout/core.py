import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from crivo.layout import rules
from crivo.layout.primitives import (
    GRID,
    HEAD_GAP,
    MET1_ON_VIA,
    MET2_ON_VIA,
    RING_WIDTH,
    STUB_PITCH,
    STUB_WIDTH,
    TAP_IMPLANT,
    Box,
    Drawing,
    Finger,
    Ring,
    Terminal,
    bounding,
    centred,
    chain_junctions,
    guard_ring,
    mos,
    nm,
    pin,
    snap,
    snap_up,
    strip_width,
)

MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}


# NETLIST


@dataclass
class Instance:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass
class Netlist:
    name: str
    ports: list
    devices: dict


def parse_length(text):
    value = text.lower().rstrip("u")
    return nm(float(value))


def read_netlist(path, cell):
    return parse_netlist(Path(path).read_text(), cell, path)


def parse_netlist(text, cell, path="netlist"):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("x"):
            raise ValueError(f"{path}: no layout for {line}")
        elif inside:
            name, drain, gate, source, bulk, model = words[:6]
            if model not in MODELS:
                raise ValueError(f"{name}: no layout for model {model}")
            params = dict(word.split("=", 1) for word in words[6:])
            try:
                width, length = parse_length(params["w"]), parse_length(params["l"])
            except (KeyError, ValueError):
                raise ValueError(f"{name}: no width and length in {line}") from None
            instance = name[1:]
            match = re.fullmatch(r"(.+)_(\d+)", instance)
            device = match.group(1) if match else instance
            devices.setdefault(device, []).append(Instance(instance, device, MODELS[model], drain, gate, source, bulk, width, length))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return Netlist(cell, ports, devices)


# PLACEMENT


@dataclass(frozen=True)
class Pair:
    """Common-centroid input pair between two dummies."""

    first: str
    second: str
    left_dummy: str
    right_dummy: str


@dataclass(frozen=True)
class Group:
    """Devices in one guard ring, chains left to right.

    In a symmetric group the chains from the right end are the mirror images of
    their twins from the left end, and each finger turns its drain the other way.
    Sides names nets whose strips take only one side of the row, and ties the
    sides of the ring that are tied, in the group's own frame with its heads up.
    """

    name: str
    kind: str
    chains: tuple
    symmetric: bool = False
    sides: tuple = ()
    ties: tuple = ("up", "down")


@dataclass(frozen=True)
class Row:
    """Groups side by side, the centre group on the row's axis.

    Left and right groups are listed outwards from the centre. Heads "down"
    draws the row upside down, so that its gates meet the channel below.
    Through gives the sides, up or down in the finished layout, where the
    centre group's ring ties run through every track of their net.
    """

    heads: str
    centre: str
    left: tuple = ()
    right: tuple = ()
    through: tuple = ()


GROUPS = (
    Group("pair", "nfet", (Pair("M1", "M2", "Md1", "Md2"),)),
    Group("latch_nfets", "nfet", (("Mopn",), ("M7", "M3"), (), ("M4", "M8"), ("Monn",)), symmetric=True, sides=(("VSS", "up"),)),
    Group("tails", "nfet", (("Mt2", "Mt1"),)),
    Group("clock_nfets", "nfet", (("Mck1n", "Mck2n", "Mdl1n", "Mdl2n"),), sides=(("VSS", "down"),), ties=("down",)),
    Group("latch_pfets", "pfet", (("Mopp",), ("M5", "M9"), ("Meq",), ("M10", "M6"), ("Monp",)), symmetric=True, sides=(("VDD", "down"),), ties=("down",)),
    Group("clock_pfets", "pfet", (("Mck1p", "Mck2p", "Mdl1p", "Mdl2p"),), sides=(("VDD", "down"),), ties=("down",)),
)

# Rows from the bottom, with a channel of met2 tracks below each row and one
# above the top row. The pair sits alone with its gates on the channel below.
# The latch rows face each other across the channel between them, where the
# latch and the clock are wired.
ROWS = (
    Row("down", "pair", through=("up", "down")),
    Row("up", "latch_nfets", left=("tails", "clock_nfets"), through=("up",)),
    Row("down", "latch_pfets", left=("clock_pfets",)),
)

# The latch and the clock stand in columns, each nfet under the pfet that
# shares its drain, and M3 under M9, whose gate is clk1. Only stubs of one net
# then meet across the channel, except clk1 over latch_plus, whose track runs higher.
STACKS = (("clock_nfets", "clock_pfets"), ("latch_nfets", "latch_pfets"))

# The source strips of M3 and M4 stand straight over drain strips of the pair on
# the same nets, so that each preamp drain rises in one column from the pair to
# the latch. The upper rows share an axis, set by this and centred between
# the two columns, and the latch groups spread at their centres to reach them.
COLUMNS = ("pre_minus", "pre_plus")

RING_KIND = {"nfet": "substrate", "pfet": "well"}
RING_IMPLANT_ENCLOSURE = {"nfet": nm(rules.PSD_5B), "pfet": nm(rules.NSD_5B)}
DEVICE_IMPLANT = {"nfet": "nsdm", "pfet": "psdm"}

# Device to ring tap, on both kinds. The n+ diff value also keeps the p+ diff
# implant clear of the N+ ring's.
RING_CLEARANCE = nm(rules.DIFFTAP_15B)


def pair_sequence(pair, netlist):
    first, second = netlist.devices[pair.first], netlist.devices[pair.second]
    if len(first) != len(second):
        raise ValueError(f"{pair.first} and {pair.second} differ in fingers")
    count = len(first)
    if count % 4 == 0:
        # ABBA in pairs of fingers that share a drain
        units = []
        for index in range(count // 2):
            units += ["a", "b"] if index % 2 == 0 else ["b", "a"]
        order = [side for unit in units for side in (unit, unit)]
    else:
        order = ["abba"[index % 4] for index in range(2 * count)]
    pools = {"a": iter(first), "b": iter(second)}
    return netlist.devices[pair.left_dummy] + [next(pools[side]) for side in order] + netlist.devices[pair.right_dummy]


def expand(chain, netlist):
    if isinstance(chain, Pair):
        return pair_sequence(chain, netlist)
    instances = []
    for device in chain:
        if device not in netlist.devices:
            raise ValueError(f"placement names {device}, which the netlist lacks")
        instances += netlist.devices[device]
    return instances


def orient(instances):
    """Drain left or right for each finger, sharing as many strips as possible."""
    if not instances:
        return []
    options = [((item.drain, item.source), (item.source, item.drain)) for item in instances]
    best = [(0, None), (0, None)]
    history = []
    for index in range(1, len(instances)):
        step = []
        for right in range(2):
            choices = []
            for left in range(2):
                shared = options[index - 1][left][1] == options[index][right][0] and instances[index - 1].width == instances[index].width
                choices.append((best[left][0] + shared, left))
            score, previous = max(choices, key=lambda choice: (choice[0], -choice[1]))
            step.append((score, previous))
        history.append(step)
        best = step
    last = 0 if best[0][0] >= best[1][0] else 1
    picks = [last]
    for step in reversed(history):
        picks.append(step[picks[-1]][1])
    picks.reverse()
    return [options[index][pick] for index, pick in enumerate(picks)]


def mirror_orientation(instances, twins, twin_sides):
    """Each finger turns its drain the other way from its twin at the mirrored place."""
    if len(instances) != len(twins):
        raise ValueError(f"{instances[0].device} and {twins[0].device} differ in fingers")
    sides = []
    for item, twin, (left, _) in zip(instances, reversed(twins), reversed(twin_sides)):
        if twin.drain == twin.source:
            raise ValueError(f"{twin.name} has drain and source on one net, so it has no side to mirror")
        sides.append((item.source, item.drain) if left == twin.drain else (item.drain, item.source))
    return sides


def segments(instances, sides):
    """Fingers grouped into diffusions that share strips."""
    result = []
    for item, (left, right) in zip(instances, sides):
        finger = Finger(item.name, left, item.gate, right, item.width, item.length)
        previous = result[-1][-1] if result else None
        if previous and previous.right == left and previous.width == finger.width:
            result[-1].append(finger)
        else:
            result.append([finger])
    return result


@dataclass
class PlacedGroup:
    group: Group
    instances: list
    chains: list
    ring: Ring
    cell: gdstk.Cell
    row: int = None


def ring_top(chains):
    """Inner top edge of a ring over chains whose diffusion tops are at zero."""
    licon_inset = (RING_WIDTH - nm(rules.LICON_1)) // 2
    li_inset = (RING_WIDTH - nm(rules.LI_1)) // 2
    top = max(chain.diff.y1 for chain in chains) + RING_CLEARANCE
    for chain in chains:
        top = max(
            top,
            chain.head_top + nm(rules.POLY_5),
            chain.head_top - nm(rules.LICON_8A) + HEAD_GAP,
            chain.npc.y1 + nm(rules.LICON_4) - licon_inset,
            chain.extent.y1 + nm(rules.LI_3) - li_inset,
        )
    return snap_up(top)


def place_group(group, netlist, spread=0):
    """A group in its own frame: ring's left edge at zero, diffusion tops at zero, heads up.

    Spread widens the centre of a symmetric group on each side.
    """
    drawing = Drawing(group.name)
    instances, chains = [], []
    cursor = RING_WIDTH + RING_CLEARANCE
    count = len(group.chains)
    idle = {item.name for chain in group.chains if isinstance(chain, Pair) for item in netlist.devices[chain.left_dummy] + netlist.devices[chain.right_dummy]}
    for index, (expanded, sides) in enumerate(zip(*chain_sides(group, netlist))):
        if group.symmetric and index == count // 2:
            cursor += spread if count % 2 else 2 * spread
        instances += expanded
        for fingers in segments(expanded, sides):
            placed = mos(drawing, group.kind, fingers, cursor, 0, wells=False, doubled=shared_strips(fingers, idle) if idle else ())
            chains.append(placed)
            cursor = placed.diff.x1 + nm(rules.DIFFTAP_15A)
        if group.symmetric and count % 2 and index == count // 2:
            cursor += spread
    return finish_group(drawing, group, instances, chains)


def shared_strips(fingers, idle):
    """Strips of the pair that carry the current of two fingers.

    They take a column of contacts, a pad and a stub for each finger, so that
    every finger sees the same resistance to its drain and tail tracks. With
    one path, the B fingers, whose middle source strip carries two currents,
    sat 37 ohm times the finger current higher than the A fingers, whose outer
    strips carry one current beside an idle dummy; a second column of contacts
    alone left 17 ohm.
    """
    working = [finger.name not in idle for finger in fingers]
    return {index for index in range(1, len(fingers)) if working[index - 1] and working[index]}


def finish_group(drawing, group, instances, chains, right=None):
    """Ring, implants and side limits around placed chains; right sets the ring's inner right edge."""
    for instance in instances:
        if instance.kind != group.kind:
            raise ValueError(f"{instance.name} is an {instance.kind}, placed among {group.kind}s")
    bulks = {instance.bulk for instance in instances}
    if len(bulks) != 1:
        raise ValueError(f"group {group.name} mixes bulk nets {sorted(bulks)}")
    diffs = bounding(chain.diff for chain in chains)
    inner = Box(RING_WIDTH, diffs.y0 - RING_CLEARANCE, right or diffs.x1 + RING_CLEARANCE, ring_top(chains))
    ring = guard_ring(drawing, RING_KIND[group.kind], inner, bulks.pop())

    # Device implant meets the ring's
    drawing.rect(DEVICE_IMPLANT[group.kind], inner.grow(-RING_IMPLANT_ENCLOSURE[group.kind]))
    if group.kind == "nfet":
        drawing.rect("hvntm", diffs.grow(nm(rules.HVNTM_3)))

    only = dict(group.sides)
    for item in [item for chain in chains for item in chain.strips]:
        if item.net in only:
            item.sides = tuple(side for side in item.sides if side == only[item.net])
    ring.ties = [item for item in ring.ties if set(item.sides) & set(group.ties)]
    return PlacedGroup(group, instances, chains, ring, drawing.cell)


def chain_sides(group, netlist, below=None):
    """Instances of each chain and each finger's drain side; fingers over a lower chain copy its sides."""
    expanded = [expand(chain, netlist) for chain in group.chains]
    count = len(expanded)
    sides = []
    for index, instances in enumerate(expanded):
        twin = count - 1 - index
        if group.symmetric and twin < index:
            sides.append(mirror_orientation(instances, expanded[twin], sides[twin]) if instances else [])
        elif below and below[0][index]:
            under, under_sides = below[0][index], below[1][index]
            if len(under) != len(instances):
                raise ValueError(f"{group.name}: chain {index} differs in fingers from the one below it")
            sides.append([(item.drain, item.source) if left == first.drain else (item.source, item.drain) for item, first, (left, _) in zip(instances, under, under_sides)])
        else:
            sides.append(orient(instances) if instances else [])
    return expanded, sides


def place_stack(lower, upper, netlist, spread=0):
    """Two groups in neighbouring rows whose fingers stand in the same columns.

    Chain by chain, each finger stands over the finger of the same place in the
    chain below and turns its drain the same way; a chain may be empty in one
    row. A diffusion breaks in both rows wherever it breaks in either, so that
    gates over gates and drains over drains are mostly on one net. Spread widens
    the centre of a symmetric stack on each side.
    """
    if len(lower.chains) != len(upper.chains):
        raise ValueError(f"{lower.name} and {upper.name} differ in chains")
    below = chain_sides(lower, netlist)
    above = chain_sides(upper, netlist, below)
    count = len(lower.chains)

    # Columns, chain by chain: a finger or None for each row
    columns, first = [], []
    for index in range(count):
        size = max(len(below[0][index]), len(above[0][index]))
        for number in range(size):
            column = []
            for instances, sides in (below, above):
                if instances[index]:
                    item, (left, right) = instances[index][number], sides[index][number]
                    column.append(Finger(item.name, left, item.gate, right, item.width, item.length))
                else:
                    column.append(None)
            columns.append(column)
            first.append(number == 0)
    joined = [False] + [
        not first[index]
        and all(
            before.right == after.left and before.width == after.width
            for before, after in zip(columns[index - 1], columns[index])
            if before is not None and after is not None
        )
        for index in range(1, len(columns))
    ]
    chain_of = [index for index in range(count) for _ in range(max(len(below[0][index]), len(above[0][index])))]
    middle = count // 2

    # Gate centres shared by both rows
    cursors = [RING_WIDTH + RING_CLEARANCE] * 2
    centres, previous = [], [None, None]
    for index, column in enumerate(columns):
        if lower.symmetric and first[index] and chain_of[index] == middle:
            cursors = [cursor + (spread if count % 2 else 2 * spread) for cursor in cursors]
        wanted = 0
        for row, finger in enumerate(column):
            if finger is None:
                continue
            length = snap(finger.length)
            if joined[index] and previous[row] is not None:
                before, at = previous[row]
                wanted = max(wanted, at + snap(before.length) // 2 + strip_width([snap(before.length), length], False) + length // 2)
            else:
                wanted = max(wanted, cursors[row] + strip_width([length], True) + length // 2)
        centres.append(wanted)
        for row, finger in enumerate(column):
            if finger is not None:
                previous[row] = (finger, wanted)
                ends = index + 1 == len(columns) or not joined[index + 1]
                if ends:
                    length = snap(finger.length)
                    cursors[row] = wanted + length // 2 + strip_width([length], True) + nm(rules.DIFFTAP_15A)
        if lower.symmetric and count % 2 and chain_of[index] == middle and (index + 1 == len(columns) or chain_of[index + 1] != middle):
            cursors = [cursor + spread for cursor in cursors]

    placed = []
    for row, group in enumerate((lower, upper)):
        drawing = Drawing(group.name)
        chains, run = [], []
        for index, column in enumerate(columns + [[None, None]]):
            finger = column[row]
            if run and (finger is None or not joined[index]):
                lengths = [snap(item.length) for _, item in run]
                left = centres[run[0][0]] - lengths[0] // 2 - strip_width([lengths[0]], True)
                widths = [strip_width([lengths[0]], True)]
                for (before, _), (after, _), length_before, length_after in zip(run, run[1:], lengths, lengths[1:]):
                    widths.append(centres[after] - length_after // 2 - (centres[before] + length_before // 2))
                widths.append(strip_width([lengths[-1]], True))
                chains.append(mos(drawing, group.kind, [item for _, item in run], left, 0, wells=False, widths=widths))
                run = []
            if finger is not None:
                run.append((index, finger))
        placed.append((group, drawing, chains))
    right = max(bounding(chain.diff for chain in chains).x1 for _, _, chains in placed) + RING_CLEARANCE
    result = []
    for (group, drawing, chains), (instances, _) in zip(placed, (below, above)):
        result.append(finish_group(drawing, group, [item for chain in instances for item in chain], chains, right))
    return result


def move(placed, dx, dy, flip=False):
    """Shift a group, first turning it upside down about y = 0 if flip."""

    def y(value):
        return dy - value if flip else dy + value

    def box(old):
        y0, y1 = sorted((y(old.y0), y(old.y1)))
        return Box(old.x0 + dx, y0, old.x1 + dx, y1)

    def terminal(old):
        old.x += dx
        old.bottom, old.top = sorted((y(old.bottom), y(old.top)))
        if flip:
            old.sides = tuple({"up": "down", "down": "up"}[side] for side in old.sides)

    for polygon in placed.cell.polygons:
        if flip:
            polygon.mirror((0, 0), (1, 0))
        polygon.translate(dx / 1000, dy / 1000)
    for label in placed.cell.labels:
        x, height = label.origin
        label.origin = (x + dx / 1000, y(round(height * 1000)) / 1000)
    for chain in placed.chains:
        chain.diff, chain.extent, chain.npc = box(chain.diff), box(chain.extent), box(chain.npc)
        chain.centres = [(x + dx, net) for x, net in chain.centres]
        chain.head_top = y(chain.head_top)
        for item in chain.strips + chain.gates:
            terminal(item)
    placed.ring.inner, placed.ring.outer = box(placed.ring.inner), box(placed.ring.outer)
    for item in placed.ring.ties:
        terminal(item)


def axis_of(placed):
    outer = placed.ring.outer
    return (outer.x0 + outer.x1) // 2


def group_gap(before, after):
    if before.kind == after.kind:
        return nm(rules.DIFFTAP_3)
    return nm(max(rules.DIFFTAP_20, rules.DIFFTAP_19 + rules.DIFFTAP_11))


def place_row(index, row, placed, axis, gaps):
    """Groups of a row side by side, the centre group on the axis; gaps adds room before a group."""
    centre = placed[row.centre]
    move(centre, axis - axis_of(centre), 0)
    members = [centre]
    for names, direction in ((row.left, -1), (row.right, 1)):
        neighbour = centre
        for name in names:
            group = placed[name]
            gap = group_gap(neighbour.group, group.group) + gaps.get(name, 0)
            if direction < 0:
                move(group, neighbour.ring.outer.x0 - gap - group.ring.outer.x1, 0)
                members.insert(0, group)
            else:
                move(group, neighbour.ring.outer.x1 + gap - group.ring.outer.x0, 0)
                members.append(group)
            neighbour = group
    if row.heads not in ("up", "down"):
        raise ValueError(f"row {index}: heads {row.heads} is neither up nor down")
    for group in members:
        if row.heads == "down":
            move(group, 0, 0, flip=True)
        group.row = index
        for item in terminals_of(group):
            item.row = index
    return members


def terminals_of(placed):
    return [item for chain in placed.chains for item in chain.strips + chain.gates] + placed.ring.ties


def strips_on(placed, net):
    return sorted(x for chain in placed.chains for x, name in chain.centres if name == net)


def column_spread(placed):
    """Axis of the upper rows and the latch group's spread that put its column strips over the pair's."""
    bottom = placed[ROWS[0].centre]
    latch = placed[ROWS[1].centre]
    minus, plus = COLUMNS
    natural = strips_on(latch, plus)[0] - strips_on(latch, minus)[0]
    targets = sorted((right - left, left, right) for left in strips_on(bottom, minus) for right in strips_on(bottom, plus) if right > left)
    for distance, left, right in targets:
        spread = distance - natural
        if spread >= 0 and spread % (2 * GRID) == 0:
            return (left + right) // 2, spread // 2
    raise ValueError(f"no drains of the pair on {minus} and {plus} that the latch can stand over")


def layout_groups(netlist):
    """Every group placed in its row.

    A stacked upper group stands over its lower one. Where that crowds its row,
    the lower one moves out in its own row by the overlap, and all is placed again.
    """
    gaps = {}
    while True:
        rows, crowded = place_all(netlist, gaps)
        if not crowded:
            return rows
        for lower, amount in crowded.items():
            gaps[lower] = gaps.get(lower, 0) + amount


def place_all(netlist, gaps):
    by_name = {group.name: group for group in GROUPS}
    stacked = {name for pair in STACKS for name in pair}
    placed = {group.name: place_group(group, netlist) for group in GROUPS if group.name not in stacked}
    for lower, upper in STACKS:
        placed[lower], placed[upper] = place_stack(by_name[lower], by_name[upper], netlist)
    named = [name for row in ROWS for name in (row.centre, *row.left, *row.right)]
    unplaced = sorted(set(placed) - set(named))
    if unplaced:
        raise ValueError(f"groups in no row: {', '.join(unplaced)}")

    bottom = placed[ROWS[0].centre]
    move(bottom, -axis_of(bottom), 0)
    axis, spread = column_spread(placed)
    lower = ROWS[1].centre
    upper = next(pair[1] for pair in STACKS if pair[0] == lower)
    placed[lower], placed[upper] = place_stack(by_name[lower], by_name[upper], netlist, spread)

    rows = [place_row(index, row, placed, 0 if index == 0 else axis, gaps) for index, row in enumerate(ROWS)]
    crowded = {}
    for lower, upper in STACKS:
        below, above = placed[lower], placed[upper]
        move(above, below.ring.outer.x0 - above.ring.outer.x0, 0)
        row = next(members for members in rows if above in members)
        for other in row:
            gap = group_gap(other.group, above.group)
            if other is not above and other.ring.outer.x0 < above.ring.outer.x1 + gap and above.ring.outer.x0 < other.ring.outer.x1 + gap:
                overlap = min(above.ring.outer.x1 + gap - other.ring.outer.x0, other.ring.outer.x1 + gap - above.ring.outer.x0)
                crowded[lower] = max(crowded.get(lower, 0), snap_up(overlap))
    return rows, crowded


def bridge_implants(drawing, row):
    """Fill the implant between neighbouring rings of one kind.

    Their taps sit a tap space apart, which leaves a sliver between the two
    implants far under the implant spacing.
    """
    for before, after in zip(row, row[1:]):
        if before.group.kind != after.group.kind:
            continue
        implant, enclosure = TAP_IMPLANT[RING_KIND[before.group.kind]]
        low = max(before.ring.outer.y0, after.ring.outer.y0)
        high = min(before.ring.outer.y1, after.ring.outer.y1)
        drawing.rect(implant, Box(before.ring.outer.x1, low, after.ring.outer.x0, high).grow(nm(enclosure)))


def check_coverage(netlist, groups):
    placed = [instance.name for group in groups for instance in group.instances]
    missing = sorted({item.name for fingers in netlist.devices.values() for item in fingers} - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing:
        raise ValueError(f"no place for {', '.join(missing)}")
    if twice:
        raise ValueError(f"placed twice: {', '.join(twice)}")


def draw_wells(drawing, rows):
    wells = []
    for row in rows:
        runs, current = [], []
        for placed in row:
            if placed.group.kind == "pfet":
                current.append(placed)
            elif current:
                runs.append(current)
                current = []
        if current:
            runs.append(current)
        wells += [bounding(placed.ring.outer for placed in run).grow(nm(rules.DIFFTAP_19)) for run in runs]
    for well in wells:
        drawing.rect("nwell", well)
    for before, after in zip(wells, wells[1:]):
        apart = max(after.x0 - before.x1, before.x0 - after.x1, after.y0 - before.y1, before.y0 - after.y1)
        if apart < nm(rules.NWELL_8):
            raise ValueError("nwell.8: hv wells closer than 2 um")


# ROUTING


@dataclass(frozen=True)
class Twins:
    """Twins whose spans overlap: a row each, side by side in height."""

    lower: str
    upper: str


@dataclass(frozen=True)
class Beside:
    """Twins apart in x, sharing one row."""

    left: str
    right: str


FREE = "free"
GAP = "gap"

# Rows of each channel from the bottom. A row holds a net, twins, or a tuple of
# these side by side. A net may take several rows of a channel. Nets listed
# nowhere go to the channel marked FREE that reaches them, into the lowest row
# without twins where they fit, or into new rows on top.
#
# Each pair of twins that share a span lies between two tracks of one static
# net as wide as they are, so that both twins face the same conductors. The
# pair's drain stubs reach higher than anything but the tail's stubs, which
# stand between them all the way up.
CHANNELS = (
    ("VSS", Twins("INP", "INN"), "VSS"),
    ("VSS", Twins("pre_minus", "pre_plus"), "VSS", "tail", GAP, "latch_tail"),
    ("VSS", Twins("latch_minus", "latch_plus"), "VSS", (Beside("OUTP", "OUTN"), Beside("pre_minus", "pre_plus")), "clk1", FREE),
    ("VDD",),
)
LABELLED = ("clk1", "clk2")
SUPPLIES = ("VSS", "VDD")

VIA = nm(rules.VIA_1A)
# Met1 of a stub past its via, and met2 of a track past its last via
STUB_END = VIA // 2 + nm(rules.VIA_5A)
TRACK_END = VIA // 2 + nm(rules.M2_5)

# Tracks at double met2 spacing, which a rising and a falling stub ending on
# neighbouring rows also need. Closer rows saved stub length but added as
# much coupling.
# Stubs and tracks run at least width between their vias, which cut their
# coupling to the neighbours at the stub pitch of the fingers
STUB_LINE = nm(rules.M1_1)
TRACK_LINE = nm(rules.M2_1)
TRACK_WIDTH = MET2_ON_VIA[0]
TRACK_PITCH = max(TRACK_WIDTH + 2 * nm(rules.M2_2), 2 * STUB_END + nm(rules.M1_2))

# The tail feeds the pair's sources from one end. On a narrow track the far
# sources saw 9 ohm more than the near ones, worth 0.6 mV of offset.
WIDE = {}
ROW_GAP = 500
CHANNEL_MARGIN = -RING_WIDTH


class Blocked(ValueError):
    """Stubs from the two sides of a channel that the rows given cannot keep apart."""


@dataclass
class Stub:
    terminal: Terminal
    channel: int
    rising: bool
    tie: bool
    wall: bool = False
    vias: tuple = ()
    end: int = None


def row_nets(entry):
    if entry in (FREE, GAP):
        return []
    if isinstance(entry, str):
        return [entry]
    if isinstance(entry, Twins):
        return [entry.lower, entry.upper]
    if isinstance(entry, Beside):
        return [entry.left, entry.right]
    return [net for item in entry for net in row_nets(item)]


def channel_rows(spec):
    """Rows of a channel as lists of nets, twins taking two."""
    rows, twins = [], {}
    for entry in spec:
        if isinstance(entry, Twins):
            twins[entry.lower] = twins[entry.upper] = (len(rows), len(rows) + 1)
            rows += [[entry.lower], [entry.upper]]
        else:
            rows.append(row_nets(entry))
    return rows, twins


def twinned():
    """Every net that has a twin in some channel."""
    nets = set()
    for spec in CHANNELS:
        for entry in spec:
            for item in entry if isinstance(entry, tuple) else (entry,):
                if isinstance(item, (Twins, Beside)):
                    nets.update(row_nets(item))
    return nets


def channel_options(terminal):
    return {side: terminal.row + (1 if side == "up" else 0) for side in terminal.sides}


def listed_channels():
    channels = {}
    for index, spec in enumerate(CHANNELS):
        for entry in spec:
            for net in row_nets(entry):
                channels.setdefault(net, set()).add(index)
    return channels


def choose_channel(net, terminals):
    """The one channel with free rows that every terminal of an unlisted net reaches."""
    free = [index for index, spec in enumerate(CHANNELS) if FREE in spec]
    for index in free:
        if all(index in channel_options(item).values() for item in terminals):
            return {index}
    raise ValueError(f"{net}: no channel with free rows reaches all its terminals")


def make_stubs(terminals, ties):
    listed = listed_channels()
    by_net = {}
    for item in terminals:
        by_net.setdefault(item.net, []).append(item)
    stubs = []
    for net, items in by_net.items():
        channels = listed.get(net) or choose_channel(net, [item for item in items if id(item) not in ties])
        for item in items:
            used = [(side, channel) for side, channel in channel_options(item).items() if channel in channels]
            if not used and id(item) not in ties:
                raise ValueError(f"{net}: a terminal in row {item.row} reaches none of channels {sorted(channels)}")
            for side, channel in used:
                stubs.append(Stub(item, channel, side == "up", id(item) in ties))
    return stubs


def core_span(groups, channel):
    """Axis and half width of the centre groups on both sides of a channel, if they share an axis."""
    centres = [placed for placed in groups if placed.row in (channel - 1, channel) and placed.group.name == ROWS[placed.row].centre]
    if len(centres) < 2 or len({axis_of(placed) for placed in centres}) > 1:
        return None
    axis = axis_of(centres[0])
    return axis, max(axis - placed.ring.outer.x0 for placed in centres)


def reach_rows(stub, rows_of, twins):
    """Rows a stub carries a via on, and the row it ends at.

    A stub stops at the nearest track of its net; a twin's stub goes on to its
    twin's row, and a centre group's ring tie to its net's farthest track.
    """
    own = rows_of[stub.terminal.net]
    net = stub.terminal.net
    if net in twins:
        low, high = twins[net]
        return own, high if stub.rising else low
    if stub.tie:
        return own, max(own) if stub.rising else min(own)
    nearest = min(own) if stub.rising else max(own)
    return [nearest], nearest


def plan_channel(index, stubs, groups, spec):
    """Rows, spans and stub ends of one channel; free rows packed last."""
    rows, twins = channel_rows(spec)
    listed = {net for row in rows for net in row}
    free = [number for number, row in enumerate(rows) if not row]
    rows_of = {}
    for number, row in enumerate(rows):
        for net in row:
            rows_of.setdefault(net, []).append(number)

    packed = sorted({stub.terminal.net for stub in stubs} - listed)
    fixed = [stub for stub in stubs if stub.terminal.net in listed]
    spans = {}

    def span_of(net, number, members):
        xs = [stub.terminal.x for stub in members if number in stub.vias]
        return (min(xs) - TRACK_END, max(xs) + TRACK_END) if xs else None

    for stub in fixed:
        stub.vias, stub.end = reach_rows(stub, rows_of, twins)

    # A wall that would cross a stub of another net is left out. A corner of
    # the latch's ring can stand over a tail stub of the pair, whose place
    # moves with the pair's finger length. The ring stays tied on its side
    # that runs through.
    loose = {id(stub) for stub in fixed if stub.wall and clashes([stub], fixed)}
    for stub in fixed:
        if id(stub) in loose:
            stub.vias, stub.end = (), None
    stubs = [stub for stub in stubs if id(stub) not in loose]
    fixed = [stub for stub in fixed if id(stub) not in loose]

    for net in listed:
        members = [stub for stub in fixed if stub.terminal.net == net]
        for number in rows_of[net]:
            span = span_of(net, number, members)
            if span:
                spans[(number, net)] = span

    # Twins take one span; the rows of a static net next to them cover it
    for net, (low, high) in twins.items():
        joint = [spans[key] for key in ((low, rows[low][0]), (high, rows[high][0])) if key in spans]
        joint = (min(span[0] for span in joint), max(span[1] for span in joint))
        spans[(low, rows[low][0])] = spans[(high, rows[high][0])] = joint
        for number in (low - 1, high + 1):
            if 0 <= number < len(rows):
                for other in rows[number]:
                    if other in twins:
                        continue
                    start, end = spans.get((number, other), joint)
                    spans[(number, other)] = (min(start, joint[0]), max(end, joint[1]))

    # Single nets over the core cover it symmetrically
    core = core_span(groups, index)
    if core:
        axis, half = core
        for (number, net), (low, high) in list(spans.items()):
            if net in SUPPLIES or net in twinned() or high <= axis - half or low >= axis + half:
                continue
            reach = max(axis - max(low, axis - half), min(high, axis + half) - axis)
            spans[(number, net)] = (min(low, axis - reach), max(high, axis + reach))

    # Packed nets take the lowest row without twins that they fit
    gaps = [number for number, entry in enumerate(entry for entry in spec for _ in range(2 if isinstance(entry, Twins) else 1)) if entry == GAP]
    open_rows = [number for number, row in enumerate(rows) if number not in gaps and not any(net in twinned() for net in row)]
    for net in packed:
        members = [stub for stub in stubs if stub.terminal.net == net]
        xs = [stub.terminal.x for stub in members]
        span = (min(xs) - TRACK_END, max(xs) + TRACK_END)
        for number in open_rows + list(range(len(rows), len(rows) + len(packed))):
            while number >= len(rows):
                rows.append([])
            others = [value for (row, _), value in spans.items() if row == number]
            if any(not (span[1] + ROW_GAP <= start or end + ROW_GAP <= span[0]) for start, end in others):
                continue
            for stub in members:
                stub.vias, stub.end = [number], number
            if clashes(members, [stub for stub in stubs if stub.terminal.net != net and stub.end is not None]):
                continue
            spans[(number, net)] = span
            rows[number].append(net)
            break
        else:
            raise Blocked(f"channel {index}: no row for {net}")
    while rows and not rows[-1]:
        rows.pop()

    # Nets side by side in a row keep apart
    for number, row in enumerate(rows):
        placed = sorted(spans[(number, net)] for net in row if (number, net) in spans)
        for (_, end), (start, _) in zip(placed, placed[1:]):
            if start - end < nm(rules.M2_2):
                raise ValueError(f"channel {index} row {number}: tracks of {', '.join(row)} overlap")

    blocked = clashes(stubs, stubs)
    if blocked:
        raise Blocked(f"channel {index}: {blocked}")
    return rows, spans


def clashes(first, second):
    """A rising and a falling stub of two nets that would come closer than met1 spacing, by row numbers.

    Stubs of one net that meet are joined instead (see fillers).
    """
    separation = -(-(2 * STUB_END + nm(rules.M1_2)) // TRACK_PITCH)
    for up in first:
        for down in second:
            if up.rising == down.rising or up.terminal.net == down.terminal.net:
                continue
            rising, falling = (up, down) if up.rising else (down, up)
            if abs(rising.terminal.x - falling.terminal.x) >= STUB_PITCH:
                continue
            if falling.end - rising.end < separation:
                return f"{falling.terminal.net} falling and {rising.terminal.net} rising meet at x {falling.terminal.x / 1000} um"
    return None


def plan_routes(groups):
    terminals = []
    for placed in groups:
        for chain in placed.chains:
            terminals += chain.strips + chain.gates
        terminals += placed.ring.ties
    terminals.sort(key=lambda terminal: terminal.x)
    for before, after in zip(terminals, terminals[1:]):
        if before.row == after.row and after.x - before.x < STUB_PITCH and set(before.sides) & set(after.sides):
            raise ValueError(f"stubs of {before.net} and {after.net} closer than the stub pitch at x {after.x / 1000} um")

    ties = {id(item) for placed in groups for item in placed.ring.ties}
    stubs = make_stubs(terminals, ties)

    # Ties of the centre groups run through every track of their net, so the
    # shields beside the twins are tied and wall the centre off at its ends.
    # The latch's lower ties stop at the first track, above the pair's drain
    # stubs, and wall its columns off from the groups beside it. A ring that
    # runs through on neither side has no walls, as those are its only ties.
    centres = {id(item) for placed in groups if placed.group.name == ROWS[placed.row].centre for item in placed.ring.ties}
    for stub in stubs:
        side = "up" if stub.rising else "down"
        through = ROWS[stub.terminal.row].through
        centre = id(stub.terminal) in centres
        stub.tie = centre and side in through
        stub.wall = centre and side not in through and bool(through)
    count = len(ROWS)
    if len(CHANNELS) != count + 1:
        raise ValueError(f"{count} rows need {count + 1} channels")
    plans = [plan_channel(index, [stub for stub in stubs if stub.channel == index], groups, CHANNELS[index]) for index in range(count + 1)]

    # Walls left out by their channel have no end
    return [stub for stub in stubs if stub.end is not None], plans


def row_width(row):
    return max([WIDE.get(net, TRACK_WIDTH) for net in row] + [TRACK_WIDTH])


def fillers(boxes):
    """Met1 between shapes of one net that stand closer than met1 spacing, side by side or end to end."""
    space = nm(rules.M1_2)
    result = []
    for index, (net, first) in enumerate(boxes):
        for other, second in boxes[index + 1 :]:
            if other != net:
                continue
            left, right = sorted((first, second), key=lambda box: box.x0)
            low, high = max(left.y0, right.y0), min(left.y1, right.y1)
            if left.x1 < right.x0 < left.x1 + space and high > low:
                result.append((net, Box(left.x0, low, right.x1, high)))
            below, above = sorted((first, second), key=lambda box: box.y0)
            start, end = max(below.x0, above.x0), min(below.x1, above.x1)
            if below.y1 < above.y0 < below.y1 + space and end > start:
                reach = snap_up(max(0, nm(rules.M1_1) - (above.y0 - below.y1)) // 2 + GRID)
                result.append((net, Box(min(below.x0, above.x0), below.y1 - reach, max(below.x1, above.x1), above.y0 + reach)))
    return result


def route(drawing, netlist, groups, stubs, plans):
    count = len(ROWS)

    # Stack channels and rows from the bottom
    heights, offsets, cursor = {}, [], 0
    for index in range(count + 1):
        rows, _ = plans[index]
        cursor += CHANNEL_MARGIN
        for number, row in enumerate(rows):
            width = row_width(row)
            if number:
                cursor += TRACK_PITCH - TRACK_WIDTH
            heights[(index, number)] = cursor + width // 2
            cursor += width
        cursor += CHANNEL_MARGIN
        if index < count:
            members = [placed for placed in groups if placed.row == index]
            low = min(placed.ring.outer.y0 for placed in members)
            high = max(placed.ring.outer.y1 for placed in members)
            offsets.append(cursor - low)
            cursor += high - low
    for placed in groups:
        move(placed, 0, offsets[placed.row])

    # Stubs and tracks are drawn at least width, with a landing under each via
    boxes, vias = [], {}
    for stub in stubs:
        item = stub.terminal
        end = heights[(stub.channel, stub.end)]
        if stub.rising:
            box = Box(item.x - STUB_LINE // 2, item.bottom, item.x + STUB_LINE // 2, end + STUB_END)
        else:
            box = Box(item.x - STUB_LINE // 2, end - STUB_END, item.x + STUB_LINE // 2, item.top)
        boxes.append((item.net, box))
        for number in stub.vias:
            vias[(heights[(stub.channel, number)], item.x)] = item.net

    # Stubs of one net that stand closer than a via space share one via, and
    # landings closer than met2 spacing merge into one
    previous, landings = None, []
    for (y, x), net in sorted(vias.items()):
        if previous and previous[0] == y and x - previous[1] < VIA + nm(rules.VIA_2):
            continue
        drawing.rect("via", centred(x, y, VIA, VIA))
        boxes.append((net, centred(x, y, *MET1_ON_VIA)))
        landing = centred(x, y, *MET2_ON_VIA[::-1])
        if landings and landings[-1][0] == net and landings[-1][1].y0 == landing.y0 and landing.x0 - landings[-1][1].x1 < nm(rules.M2_2):
            landings[-1] = (net, landings[-1][1].union(landing))
        else:
            landings.append((net, landing))
        previous = (y, x)
    for _, landing in landings:
        drawing.rect("met2", landing)

    pads = [(stub.terminal.net, Box(stub.terminal.x - STUB_WIDTH // 2, stub.terminal.bottom, stub.terminal.x + STUB_WIDTH // 2, stub.terminal.top)) for stub in stubs]
    for net, box in boxes + fillers(boxes + pads):
        drawing.rect("met1", box)

    tracks = {}
    for index, (rows, spans) in enumerate(plans):
        for (number, net), (low, high) in spans.items():
            y = heights[(index, number)]
            width = WIDE.get(net, TRACK_LINE)
            track = Box(low, y - width // 2, high, y + width // 2)
            drawing.rect("met2", track)
            tracks.setdefault(net, []).append(track)

    for net in list(netlist.ports) + [net for net in LABELLED if net in tracks]:
        if net not in tracks:
            raise ValueError(f"port {net} reaches no device")
        track = max(tracks[net], key=lambda box: (box.width, -box.y0))
        x, _ = track.centre
        half = min(track.width, 2 * STUB_PITCH) // 2
        pin(drawing, "met2", Box(x - half, track.y0, x + half, track.y1), net)
    return tracks


# TOP


@dataclass
class Layout:
    library: gdstk.Library
    cell: gdstk.Cell
    groups: dict
    tracks: dict


def build(netlist):
    drawing = Drawing(netlist.name)
    rows = layout_groups(netlist)
    groups = [group for row in rows for group in row]
    check_coverage(netlist, groups)
    stubs, plans = plan_routes(groups)
    tracks = route(drawing, netlist, groups, stubs, plans)
    for group in groups:
        for polygon in group.cell.polygons:
            drawing.cell.add(polygon)
        for label in group.cell.labels:
            drawing.cell.add(label)
    for row in rows:
        bridge_implants(drawing, row)
    draw_wells(drawing, rows)

    # One thick-oxide marker over the whole tile, so no device straddles its edge
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.rect("hvi", Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return Layout(library, drawing.cell, {group.group.name: group for group in groups}, tracks)


def build_core(netlist_path):
    return build(read_netlist(netlist_path, "crivo_core"))


# JUNCTIONS


@dataclass(frozen=True)
class Junction:
    """Drain and source junction of one instance, areas in um2 and perimeters in um."""

    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


def junctions(netlist):
    """The junction of every instance, by its netlist name, from the strips that the placement draws.

    Placement alone sets the strips, so the routing, about half of build's
    time, is left out. A strip shared by two fingers is counted once, split
    between them as primitives.chain_junctions says.
    """
    groups = [group for row in layout_groups(netlist) for group in row]
    check_coverage(netlist, groups)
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


def core_junctions(netlist_path):
    return junctions(read_netlist(netlist_path, "crivo_core"))
