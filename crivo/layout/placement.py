from dataclasses import dataclass

import gdstk

from crivo.layout import rules
from crivo.layout.primitives import (
    GRID,
    HEAD_GAP,
    RING_WIDTH,
    TAP_IMPLANT,
    Box,
    Drawing,
    Finger,
    Ring,
    bounding,
    guard_ring,
    mos,
    nm,
    snap,
    snap_up,
    strip_width,
)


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
    """Strips of a common-centroid pair that carry the current of two fingers.

    They take a column of contacts, a pad and a stub for each finger, so that
    every finger sees the same resistance to its drain and source tracks. With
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


def column_spread(placed, floorplan):
    """Axis of the upper rows and the spread of the second row's centre group that put its column strips over the bottom centre group's."""
    bottom = placed[floorplan.rows[0].centre]
    upper = placed[floorplan.rows[1].centre]
    minus, plus = floorplan.columns
    natural = strips_on(upper, plus)[0] - strips_on(upper, minus)[0]
    targets = sorted((right - left, left, right) for left in strips_on(bottom, minus) for right in strips_on(bottom, plus) if right > left)
    for distance, left, right in targets:
        spread = distance - natural
        if spread >= 0 and spread % (2 * GRID) == 0:
            return (left + right) // 2, spread // 2
    raise ValueError(f"no strips of {bottom.group.name} on {minus} and {plus} that {upper.group.name} can stand over")


def layout_groups(netlist, floorplan):
    """Every group placed in its row.

    A stacked upper group stands over its lower one. Where that crowds its row,
    the lower one moves out in its own row by the overlap, and all is placed again.
    """
    gaps = {}
    while True:
        rows, crowded = place_all(netlist, floorplan, gaps)
        if not crowded:
            return rows
        for lower, amount in crowded.items():
            gaps[lower] = gaps.get(lower, 0) + amount


def place_all(netlist, floorplan, gaps):
    by_name = {group.name: group for group in floorplan.groups}
    stacked = {name for pair in floorplan.stacks for name in pair}
    placed = {group.name: place_group(group, netlist) for group in floorplan.groups if group.name not in stacked}
    for lower, upper in floorplan.stacks:
        placed[lower], placed[upper] = place_stack(by_name[lower], by_name[upper], netlist)
    named = [name for row in floorplan.rows for name in (row.centre, *row.left, *row.right)]
    unplaced = sorted(set(placed) - set(named))
    if unplaced:
        raise ValueError(f"groups in no row: {', '.join(unplaced)}")

    axis = 0
    if floorplan.columns:
        bottom = placed[floorplan.rows[0].centre]
        move(bottom, -axis_of(bottom), 0)
        axis, spread = column_spread(placed, floorplan)
        lower = floorplan.rows[1].centre
        upper = next(pair[1] for pair in floorplan.stacks if pair[0] == lower)
        placed[lower], placed[upper] = place_stack(by_name[lower], by_name[upper], netlist, spread)

    rows = [place_row(index, row, placed, 0 if index == 0 else axis, gaps) for index, row in enumerate(floorplan.rows)]
    crowded = {}
    for lower, upper in floorplan.stacks:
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

