import argparse
import functools
import hashlib
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from crivo.spice import SpiceError, corners, library_section, load_corner, read_raw, run

JUNCTIONS = Path("build/tables/junctions.json")
FORMAT = 1
KINDS = ("nfet", "pfet")

# Steps of reverse bias from zero to the corner's VDD
STEPS = 20

# PROBES
# Each finger differs from the base in one of area, perimeter and width, so
# that each difference of capbd gives one coefficient. The check finger, a
# 0.3 um strip on a 2 um finger, must then come out of the three within
# CHECK_TOLERANCE. Areas in um2, lengths in um.
BASE = {"width": 5.0, "area": 1.5, "perimeter": 12.0}
PROBES = {
    "base": BASE,
    "area": {**BASE, "area": 3.0},
    "perimeter": {**BASE, "perimeter": 17.0},
    "width": {**BASE, "width": 10.0},
    "check": {"width": 2.0, "area": 0.6, "perimeter": 4.6},
}
LENGTH = 1.0
CHECK_TOLERANCE = 0.01


class JunctionError(Exception):
    pass


def check_kind(kind):
    if kind not in KINDS:
        raise JunctionError(f"unknown device kind {kind}; the kinds are {', '.join(KINDS)}")
    return kind


# DECK


def probe(kind, name, quantity):
    return f"@m.x{kind}_{name}.msky130_fd_pr__{kind}_g5v0d10v5[{quantity}]"


def bias_axis(vdd):
    return [round(vdd * step / STEPS, 6) for step in range(STEPS + 1)]


def deck(corner):
    """Junction capacitance of both kinds at one corner, reverse bias swept from zero to VDD.

    Drain and source share one node against the bulk at zero, with the gate
    on the bulk, so that each finger is off and both junctions see the sweep.
    The pfet's node goes below its bulk.
    """
    lines = [
        f"* junction capacitance of the 5 V devices at {corner['name']}, format {FORMAT}",
        *library_section(corner["process"]),
        f".temp {corner['temp']}",
        ".option klu",
        "Vnfet nfet_node 0 0",
        "Vpfet pfet_node 0 0",
    ]
    for kind in KINDS:
        for name, size in PROBES.items():
            lines.append(
                f"X{kind}_{name} {kind}_node 0 {kind}_node 0 sky130_fd_pr__{kind}_g5v0d10v5 "
                f"l={LENGTH} w={size['width']} nf=1 ad={size['area']} as={size['area']} "
                f"pd={size['perimeter']} ps={size['perimeter']}"
            )
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    step = corner["vdd"] / STEPS
    for kind in KINDS:
        sign = 1 if kind == "nfet" else -1
        vectors = [f"v({kind}_node)"] + [probe(kind, name, quantity) for name in PROBES for quantity in ("capbd", "capbs")]
        lines += [
            "save " + " ".join(vectors),
            f"dc V{kind} 0 {sign * corner['vdd']:g} {sign * step:g}",
            f"write {kind}.raw " + " ".join(vectors),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_deck(corner_name, output):
    """Write the deck only when it changed, so that Make reruns it only then."""
    text = deck(load_corner(corner_name))
    output = Path(output)
    if not output.is_file() or output.read_text() != text:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    return output


# BUILD


def vector(vectors, name, path):
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise JunctionError(f"{path}: no vector {name}")


def coefficients(kind, capacitances, path):
    """Per area (F/um2), per field perimeter (F/um) and per gate edge (F/um) at each bias.

    The kit's models take pd and ps round the whole strip (perMod = 1) and
    count the gate edge apart, so a junction is area x per area + (perimeter
    - width) x per perimeter + width x per gate edge.
    """
    base = capacitances["base"]
    area = (capacitances["area"] - base) / (PROBES["area"]["area"] - BASE["area"])
    perimeter = (capacitances["perimeter"] - base) / (PROBES["perimeter"]["perimeter"] - BASE["perimeter"])
    gate_edge = perimeter + (capacitances["width"] - base) / (PROBES["width"]["width"] - BASE["width"])
    predicted = combine(PROBES["check"], area, perimeter, gate_edge)
    error = np.max(np.abs(predicted / capacitances["check"] - 1))
    if error > CHECK_TOLERANCE:
        raise JunctionError(f"{path}: the {kind} check finger is {100 * error:.2f}% off the coefficients, over {100 * CHECK_TOLERANCE:g}%")
    return area, perimeter, gate_edge


def combine(size, area, perimeter, gate_edge):
    return size["area"] * area + (size["perimeter"] - size["width"]) * perimeter + size["width"] * gate_edge


def build(corner_name, output, work=None):
    corner = load_corner(corner_name)
    output = Path(output)
    work = Path(work) if work else output.parent / f"work_junctions_{corner_name}"
    text = deck(corner)
    run(text, work, f"junctions_{corner_name}")
    axis = np.array(bias_axis(corner["vdd"]))
    result = {
        "corner": corner_name,
        "process": corner["process"],
        "temp": float(corner["temp"]),
        "vdd": float(corner["vdd"]),
        "deck": hashlib.sha256(text.encode()).hexdigest(),
    }
    for kind in KINDS:
        path = work / f"{kind}.raw"
        vectors = read_raw(path)
        sign = 1 if kind == "nfet" else -1
        swept = sign * vector(vectors, f"{kind}_node", path)
        if swept.shape != axis.shape or not np.allclose(swept, axis, atol=1e-6):
            raise JunctionError(f"{path}: swept bias does not match {axis[0]:g} to {axis[-1]:g} V in {STEPS} steps")
        capacitances = {}
        for name in PROBES:
            drain = vector(vectors, probe(kind, name, "capbd"), path)
            source = vector(vectors, probe(kind, name, "capbs"), path)
            if not np.allclose(drain, source, rtol=1e-6):
                raise JunctionError(f"{path}: {kind} {name} drain and source junctions differ")
            capacitances[name] = drain
        area, perimeter, gate_edge = coefficients(kind, capacitances, path)
        result[kind] = {
            "reverse_v": axis.tolist(),
            "area_f_per_um2": area.tolist(),
            "perimeter_f_per_um": perimeter.tolist(),
            "gate_edge_f_per_um": gate_edge.tolist(),
        }
        check_curve(result[kind], f"{path}")
        path.unlink()

    # A file half written by a stopped run must not look up to date to Make
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    os.replace(partial, output)
    return output


def merge(parts, output):
    """One file of every corner of the specification, from the corners' files."""
    found = {}
    for part in parts:
        entry = read_json(part)
        name = entry.get("corner") if isinstance(entry, dict) else None
        if name in found:
            raise JunctionError(f"{part}: corner {name} is in an earlier file too")
        found[name] = entry
    wanted = set(corners())
    if set(found) != wanted:
        raise JunctionError(f"corners {sorted(found, key=str)} in the files, {sorted(wanted)} are expected")
    data = {
        "generated_by": "crivo.junctions merge from build/tables/junctions_CORNER.json, built by make tables",
        "format": FORMAT,
        "corners": {name: found[name] for name in sorted(found)},
    }
    check(data, output)
    output = Path(output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, output)
    return output


# READER


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no junction file {path}; run make tables")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise JunctionError(f"{path} is not readable JSON: {error}") from None


def check_curve(entry, where):
    """Coefficients against bias: finite, positive, and falling as the reverse bias grows."""
    if not isinstance(entry, dict):
        raise JunctionError(f"{where}: expected a table of coefficients")
    names = ("reverse_v", "area_f_per_um2", "perimeter_f_per_um", "gate_edge_f_per_um")
    for name in names:
        values = entry.get(name)
        if not isinstance(values, list) or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise JunctionError(f"{where}: {name} is not a list of numbers")
        if not all(math.isfinite(value) for value in values):
            raise JunctionError(f"{where}: {name} holds NaN or infinite values")
    bias = entry["reverse_v"]
    if len(bias) < 3 or bias[0] != 0 or any(later <= earlier for earlier, later in zip(bias, bias[1:])):
        raise JunctionError(f"{where}: reverse_v must rise from 0 V over three points or more")
    for name in names[1:]:
        values = entry[name]
        if len(values) != len(bias):
            raise JunctionError(f"{where}: {len(values)} values of {name} on {len(bias)} biases")
        if min(values) <= 0:
            raise JunctionError(f"{where}: {name} is not positive everywhere")
        if any(later > earlier for earlier, later in zip(values, values[1:])):
            raise JunctionError(f"{where}: {name} rises with reverse bias")


def check(data, where):
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("corners"), dict):
        raise JunctionError(f"{where}: not a junction file of format {FORMAT}")
    for name, entry in data["corners"].items():
        if not isinstance(entry, dict):
            raise JunctionError(f"{where}: corner {name} is not a table")
        for kind in KINDS:
            check_curve(entry.get(kind), f"{where}, {name} {kind}")
    return data


@functools.lru_cache(maxsize=8)
def cached(path, stamp):
    return check(read_json(path), path)


def load(path=JUNCTIONS):
    """The checked contents of a junction file, read again only when it changes."""
    path = Path(path)
    try:
        status = path.stat()
    except OSError:
        raise JunctionError(f"no junction file {path}; run make tables") from None
    return cached(str(path.resolve()), (status.st_mtime_ns, status.st_size))


def coefficients_at(corner_name, kind, reverse_v, path=JUNCTIONS):
    """Per area (F/um2), per field perimeter (F/um) and per gate edge (F/um) at a reverse bias, linear between the stored biases."""
    check_kind(kind)
    data = load(path)
    if corner_name not in data["corners"]:
        raise JunctionError(f"no corner {corner_name} in {path}; known corners are {', '.join(data['corners'])}")
    entry = data["corners"][corner_name][kind]
    bias = entry["reverse_v"]
    if not (isinstance(reverse_v, (int, float)) and bias[0] - 1e-9 <= reverse_v <= bias[-1] + 1e-9):
        raise JunctionError(f"reverse bias {reverse_v!r} V is outside {bias[0]:g} to {bias[-1]:g} V")
    return tuple(float(np.interp(reverse_v, bias, entry[name])) for name in ("area_f_per_um2", "perimeter_f_per_um", "gate_edge_f_per_um"))


def junction_cap(corner_name, kind, area_um2, perimeter_um, width_um, reverse_v, path=JUNCTIONS):
    """Capacitance in farads of one drain or source junction of an instance WIDTH_UM wide.

    Perimeter runs round the whole strip, gate edge included, as ad, as, pd
    and ps take it in our netlists and in Magic's.
    """
    for name, value in (("area", area_um2), ("perimeter", perimeter_um), ("width", width_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise JunctionError(f"{name} {value!r} is not a number of at least zero")
    if perimeter_um < width_um:
        raise JunctionError(f"perimeter {perimeter_um:g} um is under the width {width_um:g} um, which it includes")
    area, perimeter, gate_edge = coefficients_at(corner_name, kind, reverse_v, path)
    size = {"area": area_um2, "perimeter": perimeter_um, "width": width_um}
    return combine(size, area, perimeter, gate_edge)


# COMMAND


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.junctions", description="junction capacitance of the 5 V devices")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("deck", help="write a corner's deck if it changed")
    command.add_argument("--corner", required=True)
    command.add_argument("--output", required=True)

    command = commands.add_parser("build", help="run a corner's deck and store its coefficients")
    command.add_argument("--corner", required=True)
    command.add_argument("--output", required=True)

    command = commands.add_parser("merge", help="one file of every corner")
    command.add_argument("parts", nargs="+")
    command.add_argument("--output", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            write_deck(args.corner, args.output)
        elif args.command == "build":
            build(args.corner, args.output)
        else:
            merge(args.parts, args.output)
    except (JunctionError, SpiceError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
