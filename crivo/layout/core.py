import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from crivo.layout import rules
from crivo.layout.primitives import (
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
    name: str
    kind: str
    chains: tuple


# Left to right in one row. Each group sits in its own guard ring, nfets in a
# P+ ring on the substrate and pfets in an N+ ring in the n-well. A chain shares
# one diffusion wherever neighbouring strips carry the same net.
#
# Groups on the preamp drains and latch nodes are mirror images about their
# centres, so each side of the comparator sees the same neighbours. The clock
# block sits beside the devices it drives and the pair at the far end.
GROUPS = (
    Group("clock_pfets", "pfet", (("Mck1p", "Mck2p", "Mdl2p"), ("Mdl1p",))),
    Group("clock_nfets", "nfet", (("Mck1n", "Mdl2n"), ("Mdl1n",), ("Mck2n",))),
    Group("latch_tail", "nfet", (("Mt2",),)),
    Group("output_nfets", "nfet", (("Mopn", "Monn"),)),
    Group("output_pfets", "pfet", (("Mopp", "Monp"),)),
    Group("latch_pfets", "pfet", (("M9", "M5"), ("Meq",), ("M6", "M10"))),
    Group("latch_nfets", "nfet", (("M3", "M7", "M8", "M4"),)),
    Group("tail", "nfet", (("Mt1",),)),
    Group("pair", "nfet", (Pair("M1", "M2", "Md1", "Md2"),)),
)

# Track rows from the device row upwards. The preamp drains and the latch nodes
# nest between the supplies, each net with the same neighbours as its twin.
# pre_plus takes the lower drain row. At the first sizes of design/crivo_core.toml,
# Magic's rc extraction gave pre_minus 0.18 fF more than pre_plus the other way
# round, and 0.04 fF less this way.
FIXED_ROWS = ("VSS", "pre_plus", "latch_plus", "latch_minus", "pre_minus", "VDD", "INP", "INN")

# The other nets fill free stretches of rows from the bottom, in this order,
# and keep well clear of track ends already in the row
PACKED = ("clk1", "clk2", "tail", "latch_tail", "clk_bar", "CLK", "clk2_bar", "OUTP", "OUTN")
ROW_GAP = 1000
SUPPLIES = ("VSS", "VDD")
MIRRORED = (("pre_minus", "pre_plus"), ("INP", "INN"), ("latch_minus", "latch_plus"), ("OUTP", "OUTN"))

# Stubs of each set reach its highest track, so that every net of a set
# crosses the same tracks
REACHING = (("pre_minus", "latch_minus", "latch_plus", "pre_plus"), ("INP", "INN"), ("OUTP", "OUTN"))
LABELLED = ("clk1", "clk2")

# Double met2 spacing between tracks to cut their coupling
TRACK_WIDTH = MET2_ON_VIA[1]
TRACK_PITCH = TRACK_WIDTH + 2 * nm(rules.M2_2)
CHANNEL_GAP = 500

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


def segments(instances):
    """Fingers grouped into diffusions that share strips."""
    result = []
    for item, (left, right) in zip(instances, orient(instances)):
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


def place_group(drawing, group, netlist, left):
    instances, chains = [], []
    cursor = left + RING_WIDTH + RING_CLEARANCE
    for chain in group.chains:
        expanded = expand(chain, netlist)
        for instance in expanded:
            if instance.kind != group.kind:
                raise ValueError(f"{instance.name} is an {instance.kind}, placed among {group.kind}s")
        instances += expanded
        for fingers in segments(expanded):
            placed = mos(drawing, group.kind, fingers, cursor, 0, wells=False)
            chains.append(placed)
            cursor = placed.diff.x1 + nm(rules.DIFFTAP_15A)

    bulks = {instance.bulk for instance in instances}
    if len(bulks) != 1:
        raise ValueError(f"group {group.name} mixes bulk nets {sorted(bulks)}")
    diffs = bounding(chain.diff for chain in chains)
    inner = Box(left + RING_WIDTH, diffs.y0 - RING_CLEARANCE, diffs.x1 + RING_CLEARANCE, ring_top(chains))
    ring = guard_ring(drawing, RING_KIND[group.kind], inner, bulks.pop())

    # Device implant meets the ring's
    drawing.rect(DEVICE_IMPLANT[group.kind], inner.grow(-RING_IMPLANT_ENCLOSURE[group.kind]))
    if group.kind == "nfet":
        drawing.rect("hvntm", diffs.grow(nm(rules.HVNTM_3)))
    return PlacedGroup(group, instances, chains, ring)


def group_gap(before, after):
    if before.kind == after.kind:
        return nm(rules.DIFFTAP_3)
    return nm(max(rules.DIFFTAP_20, rules.DIFFTAP_19 + rules.DIFFTAP_11))


def bridge_implants(drawing, groups):
    """Fill the implant between neighbouring rings of one kind.

    Their taps sit a tap space apart, which leaves a sliver between the two
    implants far under the implant spacing.
    """
    for before, after in zip(groups, groups[1:]):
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


def draw_wells(drawing, groups):
    runs, current = [], []
    for placed in groups:
        if placed.group.kind == "pfet":
            current.append(placed)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    wells = [bounding(placed.ring.outer for placed in run).grow(nm(rules.DIFFTAP_19)) for run in runs]
    for well in wells:
        drawing.rect("nwell", well)
    for before, after in zip(wells, wells[1:]):
        if after.x0 - before.x1 < nm(rules.NWELL_8):
            raise ValueError("nwell.8: hv wells closer than 2 um")


# ROUTING


def assign_rows(boxes):
    """Row index of each net's track from its x extent.

    A row of a reaching set is closed to other nets over the whole set's extent,
    so that twins keep the same neighbours.
    """
    rows, taken = {}, []
    for net in FIXED_ROWS:
        if net in boxes:
            family = next((nets for nets in REACHING if net in nets), (net,))
            extents = [boxes[other] for other in family if other in boxes]
            rows[net] = len(taken)
            taken.append([(min(low for low, _ in extents), max(high for _, high in extents))])

    units, seen = [], set()
    for net in list(PACKED) + sorted(set(boxes) - set(FIXED_ROWS) - set(PACKED)):
        if net in boxes and net not in seen:
            unit = next((pair for pair in MIRRORED if net in pair and all(other in boxes for other in pair)), (net,))
            units.append(unit)
            seen.update(unit)

    for unit in units:
        low, high = boxes[unit[0]]
        index = 0
        while True:
            while len(taken) < index + len(unit):
                taken.append([])
            rows_here = taken[index : index + len(unit)]
            if all(high + ROW_GAP <= start or end + ROW_GAP <= low for row in rows_here for start, end in row):
                break
            index += 1
        for offset, net in enumerate(unit):
            taken[index + offset].append((low, high))
            rows[net] = index + offset
    return rows


def route(drawing, netlist, groups):
    terminals = []
    for placed in groups:
        for chain in placed.chains:
            terminals += chain.strips + chain.gates
        terminals += placed.ring.ties
    terminals.sort(key=lambda terminal: terminal.x)
    for before, after in zip(terminals, terminals[1:]):
        if after.x - before.x < STUB_PITCH:
            raise ValueError(f"stubs of {before.net} and {after.net} closer than the stub pitch at x {after.x / 1000} um")

    row = bounding(placed.ring.outer for placed in groups)
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net in SUPPLIES:
        if net in spans:
            spans[net] = (row.x0 + STUB_WIDTH // 2, row.x1 - STUB_WIDTH // 2)
    for pair in MIRRORED:
        if all(net in spans for net in pair):
            low = min(spans[net][0] for net in pair)
            high = max(spans[net][1] for net in pair)
            for net in pair:
                spans[net] = (low, high)

    # Track boxes reach past their outermost vias
    via = nm(rules.VIA_1A)
    end = via // 2 + nm(rules.M2_5)
    boxes = {net: (low - end, high + end) for net, (low, high) in spans.items()}
    base = row.y1 + CHANNEL_GAP
    heights = {net: base + index * TRACK_PITCH for net, index in assign_rows(boxes).items()}

    reach = dict(heights)
    for nets in REACHING:
        present = [net for net in nets if net in heights]
        for net in present:
            reach[net] = max(heights[other] for other in present)

    for terminal in terminals:
        y = heights[terminal.net]
        top = reach[terminal.net] + via // 2 + nm(rules.VIA_5A)
        drawing.rect("met1", Box(terminal.x - STUB_WIDTH // 2, terminal.bottom, terminal.x + STUB_WIDTH // 2, top))
        drawing.rect("via", centred(terminal.x, y, via, via))

    tracks = {}
    for net, (low, high) in boxes.items():
        y = heights[net]
        tracks[net] = Box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
        drawing.rect("met2", tracks[net])

    for net in list(netlist.ports) + [net for net in LABELLED if net in tracks]:
        if net not in tracks:
            raise ValueError(f"port {net} reaches no device")
        track = tracks[net]
        pin(drawing, "met2", Box(track.x0, track.y0, min(track.x1, track.x0 + 2 * STUB_PITCH), track.y1), net)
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
    groups, left = [], 0
    for group in GROUPS:
        if groups:
            left = groups[-1].ring.outer.x1 + group_gap(groups[-1].group, group)
        groups.append(place_group(drawing, group, netlist, left))
    check_coverage(netlist, groups)
    bridge_implants(drawing, groups)
    draw_wells(drawing, groups)
    tracks = route(drawing, netlist, groups)

    # One thick-oxide marker over the whole tile, so no device straddles its edge
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    drawing.rect("hvi", Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return Layout(library, drawing.cell, {placed.group.name: placed for placed in groups}, tracks)


def build_core(netlist_path):
    return build(read_netlist(netlist_path, "crivo_core"))
