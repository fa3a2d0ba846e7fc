import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from crivo.layout import rules
from crivo.layout.primitives import (
    GRID,
    HEAD_GAP,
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
    guard_ring,
    mos,
    nm,
    pin,
    snap_up,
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
    lines = []
    for raw in Path(path).read_text().splitlines():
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
            instance = name[1:]
            match = re.fullmatch(r"(.+)_(\d+)", instance)
            device = match.group(1) if match else instance
            devices.setdefault(device, []).append(
                Instance(instance, device, MODELS[model], drain, gate, source, bulk, parse_length(params["w"]), parse_length(params["l"]))
            )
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
    """

    name: str
    kind: str
    chains: tuple
    symmetric: bool = False


@dataclass(frozen=True)
class Row:
    """Groups side by side, the centre group on the axis x = 0.

    Left and right groups are listed outwards from the centre. Heads "down"
    draws the row upside down, so that its gates meet the channel below.
    """

    heads: str
    centre: str
    left: tuple = ()
    right: tuple = ()


GROUPS = (
    Group("pair", "nfet", (Pair("M1", "M2", "Md1", "Md2"),)),
    Group("latch_nfets", "nfet", (("Mopn",), ("M3", "M7"), ("Mt2",), ("M8", "M4"), ("Monn",)), symmetric=True),
    Group("tail", "nfet", (("Mt1",),)),
    Group("clock_nfets", "nfet", (("Mck1n", "Mdl2n"), ("Mdl1n",), ("Mck2n",))),
    Group("latch_pfets", "pfet", (("Mopp", "M9", "M5"), ("Meq",), ("M6", "M10", "Monp")), symmetric=True),
    Group("clock_pfets", "pfet", (("Mdl1p",), ("Mdl2p", "Mck1p", "Mck2p"))),
)

# Rows from the bottom, with a channel of met2 tracks below each row and one
# above the top row. The pair sits alone with its gates on the channel below,
# which holds only the inputs. The latch rows face each other across the
# middle channel, where every switched net of the latch and the clock runs.
ROWS = (
    Row("down", "pair"),
    Row("up", "latch_nfets", left=("tail", "clock_nfets")),
    Row("down", "latch_pfets", left=("clock_pfets",)),
)

# Twins take equal spans. Where their spans overlap they take neighbouring rows
# of one channel, and every stub of either reaches the farther row, so that
# each crosses the same tracks as its twin.
MIRRORED = (("INP", "INN"), ("pre_minus", "pre_plus"), ("latch_minus", "latch_plus"), ("OUTP", "OUTN"))
SUPPLIES = ("VSS", "VDD")

# A net whose terminals reach two channels equally well takes the lower one,
# except these
HIGHER = ("VDD",)
LABELLED = ("clk1", "clk2")

TRACK_WIDTH = MET2_ON_VIA[0]
TRACK_PITCH = TRACK_WIDTH + 2 * nm(rules.M2_2)
ROW_GAP = 500
CHANNEL_MARGIN = 200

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


def group_sides(group, netlist):
    """Instances of each chain and the side of each finger's drain."""
    expanded = [expand(chain, netlist) for chain in group.chains]
    count = len(expanded)
    sides = []
    for index, instances in enumerate(expanded):
        twin = count - 1 - index
        if group.symmetric and twin < index:
            sides.append(mirror_orientation(instances, expanded[twin], sides[twin]))
        else:
            sides.append(orient(instances))
    return expanded, sides


def place_group(group, netlist):
    """A group in its own frame: ring's left edge at zero, diffusion tops at zero, heads up."""
    drawing = Drawing(group.name)
    instances, chains = [], []
    cursor = RING_WIDTH + RING_CLEARANCE
    for expanded, sides in zip(*group_sides(group, netlist)):
        for instance in expanded:
            if instance.kind != group.kind:
                raise ValueError(f"{instance.name} is an {instance.kind}, placed among {group.kind}s")
        instances += expanded
        for fingers in segments(expanded, sides):
            placed = mos(drawing, group.kind, fingers, cursor, 0, wells=False)
            chains.append(placed)
            cursor = placed.diff.x1 + nm(rules.DIFFTAP_15A)

    bulks = {instance.bulk for instance in instances}
    if len(bulks) != 1:
        raise ValueError(f"group {group.name} mixes bulk nets {sorted(bulks)}")
    diffs = bounding(chain.diff for chain in chains)
    inner = Box(RING_WIDTH, diffs.y0 - RING_CLEARANCE, diffs.x1 + RING_CLEARANCE, ring_top(chains))
    ring = guard_ring(drawing, RING_KIND[group.kind], inner, bulks.pop())

    # Device implant meets the ring's
    drawing.rect(DEVICE_IMPLANT[group.kind], inner.grow(-RING_IMPLANT_ENCLOSURE[group.kind]))
    if group.kind == "nfet":
        drawing.rect("hvntm", diffs.grow(nm(rules.HVNTM_3)))
    return PlacedGroup(group, instances, chains, ring, drawing.cell)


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
    for chain in placed.chains:
        chain.diff, chain.extent, chain.npc = box(chain.diff), box(chain.extent), box(chain.npc)
        chain.head_top = y(chain.head_top)
        for item in chain.strips + chain.gates:
            terminal(item)
    placed.ring.inner, placed.ring.outer = box(placed.ring.inner), box(placed.ring.outer)
    for item in placed.ring.ties:
        terminal(item)


def group_gap(before, after):
    if before.kind == after.kind:
        return nm(rules.DIFFTAP_3)
    return nm(max(rules.DIFFTAP_20, rules.DIFFTAP_19 + rules.DIFFTAP_11))


def place_row(index, row, placed):
    """Groups of a row side by side about x = 0, in the row's own height frame."""
    centre = placed[row.centre]
    outer = centre.ring.outer
    move(centre, -((outer.x0 + outer.x1) // 2 // GRID) * GRID, 0)
    members = [centre]
    for names, direction in ((row.left, -1), (row.right, 1)):
        neighbour = centre
        for name in names:
            group = placed[name]
            gap = group_gap(neighbour.group, group.group)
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
        for chain in group.chains:
            for item in chain.strips + chain.gates:
                item.row = index
        for item in group.ring.ties:
            item.row = index
    return members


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

VIA = nm(rules.VIA_1A)
# Met1 of a stub past its via, and met2 of a track past its last via
STUB_END = VIA // 2 + nm(rules.VIA_5A)
TRACK_END = VIA // 2 + nm(rules.M2_5)


class Blocked(ValueError):
    """Stubs from the two sides of a channel that no order of tracks keeps apart."""


@dataclass
class Stub:
    terminal: Terminal
    channel: int
    rising: bool


@dataclass
class Unit:
    """Nets that take rows of a channel together, lowest row first.

    Twins whose spans overlap take a row each. Twins apart share one row.
    """

    nets: tuple
    rows: int
    spans: dict
    score: int = 0
    first: int = None

    def row_of(self, net):
        return self.first + (self.nets.index(net) if self.rows > 1 else 0)


def twin_of(net):
    for pair in MIRRORED:
        if net in pair:
            return pair[1 - pair.index(net)]
    return None


def channel_options(terminal):
    return {side: terminal.row + (1 if side == "up" else 0) for side in terminal.sides}


def choose_channels(net, terminals, rings, rows):
    """The fewest neighbouring channels that every terminal and ring reaches.

    Two channels join only through a strip of the row between them, whose pad
    takes a stub to each. A ring reaches the channels on both its sides.
    """
    count = rows + 1
    order = sorted(
        ((low, high) for low in range(count) for high in range(low, count)),
        key=lambda span: (span[1] - span[0], -span[0] if net in HIGHER else span[0]),
    )
    for low, high in order:
        chosen = set(range(low, high + 1))
        if not all(chosen & set(channel_options(item).values()) for item in terminals):
            continue
        if not all(chosen & {row, row + 1} for row in rings):
            continue
        if all(any(item.row == channel and len(item.sides) == 2 for item in terminals) for channel in range(low, high)):
            return chosen
    raise ValueError(f"{net}: no run of channels reaches all its terminals")


def assign_stubs(terminals, groups, rows):
    by_net = {}
    for item in terminals:
        by_net.setdefault(item.net, []).append(item)

    ties = {id(item) for placed in groups for item in placed.ring.ties}
    stubs, channels = [], {}
    for net, items in by_net.items():
        reach = [item for item in items if id(item) not in ties]
        rings = [placed.row for placed in groups if placed.ring.ties[0].net == net]
        chosen = choose_channels(net, reach, rings, rows)
        channels[net] = chosen
        for item in items:
            for side, channel in channel_options(item).items():
                if channel in chosen:
                    stubs.append(Stub(item, channel, side == "up"))
    return stubs, channels


def core_span(groups, channel):
    """Axis and half width of the centre groups next to a channel, the upper one's axis first."""
    centres = [placed for placed in groups if placed.row in (channel - 1, channel) and any(placed.group.name == row.centre for row in ROWS)]
    centres.sort(key=lambda placed: -placed.row)
    outer = centres[0].ring.outer
    axis = (outer.x0 + outer.x1) // 2
    half = max(max(axis - placed.ring.outer.x0, placed.ring.outer.x1 - axis) for placed in centres)
    return axis, half


def make_units(stubs, core):
    spans, counts = {}, {}
    for stub in stubs:
        net, x = stub.terminal.net, stub.terminal.x
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        rising, falling = counts.get(net, (0, 0))
        counts[net] = (rising + stub.rising, falling + (not stub.rising))
    spans = {net: (low - TRACK_END, high + TRACK_END) for net, (low, high) in spans.items()}

    # Single nets over the core cover it symmetrically, so that twins on either
    # side of the axis cross the same clock and tail tracks
    axis, half = core
    for net, (low, high) in list(spans.items()):
        if twin_of(net) or net in SUPPLIES or high <= axis - half or low >= axis + half:
            continue
        reach = max(axis - max(low, axis - half), min(high, axis + half) - axis)
        spans[net] = (min(low, axis - reach), max(high, axis + reach))

    units, seen = [], set()
    for net in sorted(spans):
        if net in seen:
            continue
        twin = twin_of(net)
        if twin in spans:
            pair = next(pair for pair in MIRRORED if net in pair)
            (low_a, high_a), (low_b, high_b) = spans[pair[0]], spans[pair[1]]
            if high_a + ROW_GAP <= low_b or high_b + ROW_GAP <= low_a:
                unit = Unit(pair, 1, {pair[0]: spans[pair[0]], pair[1]: spans[pair[1]]})
            else:
                joint = (min(low_a, low_b), max(high_a, high_b))
                unit = Unit(pair, 2, {pair[0]: joint, pair[1]: joint})
        else:
            unit = Unit((net,), 1, {net: spans[net]})
        unit.score = sum(counts[member][1] - counts[member][0] for member in unit.nets)
        units.append(unit)
        seen.update(unit.nets)
    return units


def assign_rows(stubs, units, separation):
    """Rows of each unit, lowest first, keeping every crossing stub pair apart.

    Where a stub rising from the row below and a stub falling from the row
    above stand closer than the stub pitch, the falling stub's net must run
    above the rising one's.
    """
    unit_of = {net: unit for unit in units for net in unit.nets}
    below = {id(unit): set() for unit in units}
    rising = [stub for stub in stubs if stub.rising]
    falling = [stub for stub in stubs if not stub.rising]
    for up in rising:
        for down in falling:
            if up.terminal.net == down.terminal.net or abs(up.terminal.x - down.terminal.x) >= STUB_PITCH:
                continue
            lower, upper = unit_of[up.terminal.net], unit_of[down.terminal.net]
            if lower is upper:
                raise Blocked(f"stubs of twins {up.terminal.net} and {down.terminal.net} meet at x {up.terminal.x / 1000} um")
            below[id(upper)].add(id(lower))

    taken, placed = [], {}
    waiting = list(units)
    while waiting:
        ready = [unit for unit in waiting if below[id(unit)] <= set(placed)]
        if not ready:
            names = ", ".join("/".join(unit.nets) for unit in waiting)
            raise Blocked(f"stubs of {names} block each other in a loop")
        unit = min(ready, key=lambda item: (item.score, item.nets))
        start = max((placed[other].first + placed[other].rows - 1 + separation for other in below[id(unit)]), default=0)
        index = start
        while True:
            while len(taken) < index + unit.rows:
                taken.append([])
            free = True
            for offset in range(unit.rows):
                wanted = [span for net, span in unit.spans.items() if unit.rows == 1 or unit.nets[offset] == net]
                for low, high in wanted:
                    if any(not (high + ROW_GAP <= start_x or end_x + ROW_GAP <= low) for start_x, end_x in taken[index + offset]):
                        free = False
            if free:
                break
            index += 1
        for offset in range(unit.rows):
            for net, span in unit.spans.items():
                if unit.rows == 1 or unit.nets[offset] == net:
                    taken[index + offset].append(span)
        unit.first = index
        placed[id(unit)] = unit
        waiting.remove(unit)
    return len(taken)


def plan_channels(stubs, groups, rows):
    separation = -(-(2 * STUB_END + nm(rules.M1_2)) // TRACK_PITCH)
    plans = []
    for channel in range(rows + 1):
        inside = [stub for stub in stubs if stub.channel == channel]
        units = make_units(inside, core_span(groups, channel))
        plans.append((inside, units, assign_rows(inside, units, separation) if units else 0))
    return plans


# The rows above the pair share one axis. Where their stubs would meet the
# pair's in the channel between, the axis moves sideways a little; twins there
# keep equal spans, so this costs no symmetry.
AXIS_STEP = 10
AXIS_RANGE = 3000


def axis_shifts():
    yield 0
    for step in range(AXIS_STEP, AXIS_RANGE, AXIS_STEP):
        yield step
        yield -step


def move_upper_rows(groups, shift):
    if shift:
        for placed in groups:
            if placed.row > 0:
                move(placed, shift, 0)


def route(drawing, netlist, groups):
    terminals = []
    for placed in groups:
        for chain in placed.chains:
            terminals += chain.strips + chain.gates
        terminals += placed.ring.ties
    terminals.sort(key=lambda terminal: terminal.x)
    for before, after in zip(terminals, terminals[1:]):
        if before.row == after.row and after.x - before.x < STUB_PITCH and set(before.sides) & set(after.sides):
            raise ValueError(f"stubs of {before.net} and {after.net} closer than the stub pitch at x {after.x / 1000} um")

    rows = len(ROWS)
    stubs, channels = assign_stubs(terminals, groups, rows)
    plans = None
    for shift in axis_shifts():
        move_upper_rows(groups, shift)
        try:
            plans = plan_channels(stubs, groups, rows)
            break
        except Blocked as error:
            reason = error
        move_upper_rows(groups, -shift)
    if plans is None:
        raise ValueError(f"no axis for the upper rows clears the channels: {reason}")

    # Stack channels and rows from the bottom
    heights = {}
    cursor = 0
    offsets = []
    for index in range(rows + 1):
        inside, units, count = plans[index]
        base = cursor + CHANNEL_MARGIN + TRACK_WIDTH // 2
        for unit in units:
            for net in unit.nets:
                heights[(index, net)] = base + unit.row_of(net) * TRACK_PITCH
        cursor = base + max(count - 1, 0) * TRACK_PITCH + TRACK_WIDTH // 2 + CHANNEL_MARGIN
        if index < rows:
            members = [placed for placed in groups if placed.row == index]
            bottom = min(placed.ring.outer.y0 for placed in members)
            top = max(placed.ring.outer.y1 for placed in members)
            offsets.append(cursor - bottom)
            cursor += top - bottom
    for placed in groups:
        move(placed, 0, offsets[placed.row])

    # Stubs reach the farther row of their unit
    tracks = {}
    for index, (inside, units, count) in enumerate(plans):
        unit_of = {net: unit for unit in units for net in unit.nets}
        for stub in inside:
            item, unit = stub.terminal, unit_of[stub.terminal.net]
            y = heights[(index, item.net)]
            rows_y = [heights[(index, net)] for net in unit.nets] if unit.rows > 1 else [y]
            if stub.rising:
                box = Box(item.x - STUB_WIDTH // 2, item.bottom, item.x + STUB_WIDTH // 2, max(rows_y) + STUB_END)
            else:
                box = Box(item.x - STUB_WIDTH // 2, min(rows_y) - STUB_END, item.x + STUB_WIDTH // 2, item.top)
            drawing.rect("met1", box)
            drawing.rect("via", centred(item.x, y, VIA, VIA))
        for unit in units:
            for net, (low, high) in unit.spans.items():
                y = heights[(index, net)]
                track = Box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
                drawing.rect("met2", track)
                tracks.setdefault(net, []).append((sum(stub.terminal.net == net for stub in inside), index, track))

    for net in list(netlist.ports) + [net for net in LABELLED if net in tracks]:
        if net not in tracks:
            raise ValueError(f"port {net} reaches no device")
        _, _, track = max(tracks[net], key=lambda entry: (entry[0], -entry[1]))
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
    placed = {group.name: place_group(group, netlist) for group in GROUPS}
    named = [name for row in ROWS for name in (row.centre, *row.left, *row.right)]
    unplaced = sorted(set(placed) - set(named))
    if unplaced:
        raise ValueError(f"groups in no row: {', '.join(unplaced)}")
    rows = [place_row(index, row, placed) for index, row in enumerate(ROWS)]
    groups = [group for row in rows for group in row]
    check_coverage(netlist, groups)
    tracks = route(drawing, netlist, groups)
    for group in groups:
        for polygon in group.cell.polygons:
            drawing.cell.add(polygon)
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
