import argparse
import re
import shlex
import sys
from pathlib import Path

from crivo.layout.core import build_core, junctions
from crivo.layout.reading import read_netlist

EXTRACTION = Path("build/signoff/comparator/cells/crivo_core/flat.ext")
NAMED = Path("build/signoff/comparator/netlists/crivo_core.spice")

# Magic writes the sky130A extraction in units of 5 nm, which its scale line
# gives and the check below holds
SCALE = "scale 1000 1 500000"
UNIT = 0.005

# Magic rounds to its 5 nm unit
TOLERANCE = 1e-6


class ExtractionError(Exception):
    pass


def read_extraction(path):
    """Every transistor of a flat Magic .ext file: model, gate corner (um) and its two diffusion terminals."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    if SCALE not in lines:
        raise ExtractionError(f"{path}: no line {SCALE!r}, so its unit is not {UNIT} um")
    devices = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("device "):
            continue
        words = shlex.split(line)
        try:
            model, x, y = words[2], int(words[3]), int(words[4])
            # Substrate, then the gate and its length and attributes, then terminals
            terminals = []
            for at in (13, 16):
                area, perimeter = (int(value) for value in words[at + 2].split(","))
                terminals.append((words[at].rstrip("#"), area * UNIT**2, perimeter * UNIT))
        except (IndexError, ValueError):
            raise ExtractionError(f"line {number} of {path}: unreadable device {line!r}") from None
        if len(words) != 19:
            raise ExtractionError(f"line {number} of {path}: {len(words)} fields, 19 are expected")
        devices.append((model, x * UNIT, y * UNIT, terminals))
    if not devices:
        raise ExtractionError(f"{path}: no device")
    return devices


def read_nets(path):
    """Net of each Magic node, from the node names of signoff's netlist, NET__NODEtN."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    nets = {}
    for net, node in re.findall(r"(\w+?)__(\w+?)t\d+\b", text):
        if nets.setdefault(node, net) != net:
            raise ExtractionError(f"{path}: node {node} on nets {nets[node]} and {net}")
    return nets


def gate_corners(layout):
    """Each instance's gate as (x0, x1, y0, y1) in um, from the drawn chains."""
    found = {}
    for placed in layout.groups.values():
        for chain in placed.chains:
            for finger, gate in zip(chain.fingers, chain.gates):
                left = gate.x - round(finger.length) // 2
                found["X" + finger.name] = (left / 1000, (left + finger.length) / 1000, chain.diff.y0 / 1000, chain.diff.y1 / 1000)
    return found


def compare(netlist_path, extraction=EXTRACTION, named=NAMED):
    """Rows (instance, side, net, ours, Magic's) of every drain and source, by the gate's place."""
    netlist = read_netlist(netlist_path, "crivo_core")
    ours = junctions(netlist)
    instances = {"X" + item.name: item for fingers in netlist.devices.values() for item in fingers}
    gates = gate_corners(build_core(netlist_path))
    nets = read_nets(named)
    rows, matched = [], set()
    for model, x, y, terminals in read_extraction(extraction):
        found = [name for name, (x0, x1, y0, y1) in gates.items() if x0 - UNIT <= x < x1 and y0 - UNIT <= y < y1]
        if len(found) != 1:
            raise ExtractionError(f"{model} at ({x:g}, {y:g}) um stands on {len(found)} of our gates")
        name = found[0]
        if name in matched:
            raise ExtractionError(f"{name} matches two extracted devices")
        matched.add(name)
        item, junction = instances[name], ours[name]
        sides = {item.drain: ("drain", junction.drain_area, junction.drain_perimeter),
                 item.source: ("source", junction.source_area, junction.source_perimeter)}
        for node, area, perimeter in terminals:
            if node not in nets or nets[node] not in sides:
                raise ExtractionError(f"{name}: extracted terminal {node} is on none of its nets {sorted(sides)}")
            side, our_area, our_perimeter = sides[nets[node]]
            rows.append((name, side, nets[node], our_area, area, our_perimeter, perimeter))
    missing = sorted(set(ours) - matched)
    if missing:
        raise ExtractionError(f"no extracted device for {', '.join(missing)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="our ad, as, pd and ps against Magic's, device by device")
    parser.add_argument("netlist", help="crivo_core rendered with junctions from the sizes that the extraction was drawn from")
    parser.add_argument("--extraction", default=str(EXTRACTION))
    parser.add_argument("--named", default=str(NAMED))
    args = parser.parse_args(argv)
    try:
        rows = compare(args.netlist, args.extraction, args.named)
    except (ExtractionError, ValueError) as error:
        print(f"junction_extraction: {error}", file=sys.stderr)
        return 1
    print(f"{'instance':10} {'side':6} {'net':12} {'area_um2':>9} {'magic':>9} {'perim_um':>9} {'magic':>9}")
    differing = 0
    for name, side, net, our_area, area, our_perimeter, perimeter in rows:
        differ = abs(our_area - area) > TOLERANCE or abs(our_perimeter - perimeter) > TOLERANCE
        differing += differ
        print(f"{name:10} {side:6} {net:12} {our_area:9.4f} {area:9.4f} {our_perimeter:9.4f} {perimeter:9.4f}{'  differs' if differ else ''}")
    print(f"terminals = {len(rows)}")
    print(f"differing = {differing}")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main())
