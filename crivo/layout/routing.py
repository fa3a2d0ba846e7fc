from dataclasses import dataclass

from crivo.layout import rules
from crivo.layout.placement import axis_of, move
from crivo.layout.primitives import (
    GRID,
    MET1_ON_VIA,
    MET2_ON_VIA,
    RING_WIDTH,
    STUB_PITCH,
    STUB_WIDTH,
    Box,
    Terminal,
    centred,
    nm,
    pin,
    snap_up,
)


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


# Rows of each channel from the bottom. A row holds a net, twins, or a tuple of
# these side by side. A net may take several rows of a channel. Nets listed
# nowhere go to the channel marked FREE that reaches them, into the lowest row
# without twins where they fit, or into new rows on top.
FREE = "free"
GAP = "gap"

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


def twinned(channels):
    """Every net that has a twin in some channel."""
    nets = set()
    for spec in channels:
        for entry in spec:
            for item in entry if isinstance(entry, tuple) else (entry,):
                if isinstance(item, (Twins, Beside)):
                    nets.update(row_nets(item))
    return nets


def channel_options(terminal):
    return {side: terminal.row + (1 if side == "up" else 0) for side in terminal.sides}


def listed_channels(floorplan):
    channels = {}
    for index, spec in enumerate(floorplan.channels):
        for entry in spec:
            for net in row_nets(entry):
                channels.setdefault(net, set()).add(index)
    return channels


def choose_channel(net, terminals, floorplan):
    """The one channel with free rows that every terminal of an unlisted net reaches."""
    free = [index for index, spec in enumerate(floorplan.channels) if FREE in spec]
    for index in free:
        if all(index in channel_options(item).values() for item in terminals):
            return {index}
    raise ValueError(f"{net}: no channel with free rows reaches all its terminals")


def make_stubs(terminals, ties, floorplan):
    listed = listed_channels(floorplan)
    by_net = {}
    for item in terminals:
        by_net.setdefault(item.net, []).append(item)
    stubs = []
    for net, items in by_net.items():
        channels = listed.get(net) or choose_channel(net, [item for item in items if id(item) not in ties], floorplan)
        for item in items:
            used = [(side, channel) for side, channel in channel_options(item).items() if channel in channels]
            if not used and id(item) not in ties:
                raise ValueError(f"{net}: a terminal in row {item.row} reaches none of channels {sorted(channels)}")
            for side, channel in used:
                stubs.append(Stub(item, channel, side == "up", id(item) in ties))
    return stubs


def core_span(groups, channel, floorplan):
    """Axis and half width of the centre groups on both sides of a channel, if they share an axis."""
    centres = [placed for placed in groups if placed.row in (channel - 1, channel) and placed.group.name == floorplan.rows[placed.row].centre]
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


def plan_channel(index, stubs, groups, floorplan):
    """Rows, spans and stub ends of one channel; free rows packed last."""
    spec = floorplan.channels[index]
    twins_anywhere = twinned(floorplan.channels)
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

    # A wall that would cross a stub of another net is left out, as a ring's
    # corner may stand over a stub of the row across the channel whose place
    # moves with the sizes. The ring stays tied on its side that runs through.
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
    core = core_span(groups, index, floorplan)
    if core:
        axis, half = core
        for (number, net), (low, high) in list(spans.items()):
            if net in floorplan.supplies or net in twins_anywhere or high <= axis - half or low >= axis + half:
                continue
            reach = max(axis - max(low, axis - half), min(high, axis + half) - axis)
            spans[(number, net)] = (min(low, axis - reach), max(high, axis + reach))

    # Packed nets take the lowest row without twins that they fit
    gaps = [number for number, entry in enumerate(entry for entry in spec for _ in range(2 if isinstance(entry, Twins) else 1)) if entry == GAP]
    open_rows = [number for number, row in enumerate(rows) if number not in gaps and not any(net in twins_anywhere for net in row)]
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


def plan_routes(groups, floorplan):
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
    stubs = make_stubs(terminals, ties, floorplan)

    # Ties of a centre group run through every track of their net on the sides
    # its row names, so the shields beside twins are tied and wall the centre
    # off at its ends. On its other side they stop at the first track and wall
    # it off from the groups beside it. A ring that runs through on neither
    # side has no walls, as those are its only ties.
    rows = floorplan.rows
    centres = {id(item) for placed in groups if placed.group.name == rows[placed.row].centre for item in placed.ring.ties}
    for stub in stubs:
        side = "up" if stub.rising else "down"
        through = rows[stub.terminal.row].through
        centre = id(stub.terminal) in centres
        stub.tie = centre and side in through
        stub.wall = centre and side not in through and bool(through)
    count = len(rows)
    if len(floorplan.channels) != count + 1:
        raise ValueError(f"{count} rows need {count + 1} channels")
    plans = [plan_channel(index, [stub for stub in stubs if stub.channel == index], groups, floorplan) for index in range(count + 1)]

    # Walls left out by their channel have no end
    return [stub for stub in stubs if stub.end is not None], plans


def row_width(row, wide):
    return max([wide.get(net, TRACK_WIDTH) for net in row] + [TRACK_WIDTH])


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


def route(drawing, netlist, groups, stubs, plans, floorplan):
    count = len(floorplan.rows)
    wide = dict(floorplan.wide)

    # Stack channels and rows from the bottom
    heights, offsets, cursor = {}, [], 0
    for index in range(count + 1):
        rows, _ = plans[index]
        cursor += CHANNEL_MARGIN
        for number, row in enumerate(rows):
            width = row_width(row, wide)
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
            width = wide.get(net, TRACK_LINE)
            track = Box(low, y - width // 2, high, y + width // 2)
            drawing.rect("met2", track)
            tracks.setdefault(net, []).append(track)

    for net in list(netlist.ports) + [net for net in floorplan.labelled if net in tracks]:
        if net not in tracks:
            raise ValueError(f"port {net} reaches no device")
        track = max(tracks[net], key=lambda box: (box.width, -box.y0))
        x, _ = track.centre
        half = min(track.width, 2 * STUB_PITCH) // 2
        pin(drawing, "met2", Box(x - half, track.y0, x + half, track.y1), net)
    return tracks

