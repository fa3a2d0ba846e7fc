import argparse
import bisect
import hashlib
import math
import os
import re
import sys
import zipfile
from pathlib import Path

import numpy as np

from crivo.spice import DEVICES, SpiceError, check_device, library_section, load_corner, polarity, read_raw, run

TABLES = Path("build/tables")
FORMAT = 1

# One reference finger, values per um scaled from it
WIDTH = 5.0
# Drain and source strip of the table's device, in um
STRIP = 0.29
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)

# Sweep segments (start, stop, step) in V, from the interpolation study
VGS = ((0.0, 2.2, 0.02), (2.25, 3.3, 0.05))
VDS = ((0.0, 0.05, 0.003125), (0.05625, 0.15, 0.00625), (0.1625, 0.3, 0.0125), (0.325, 1.2, 0.025), (1.25, 3.3, 0.05))
VSB = ((0.0, 1.5, 0.075),)

# Gate-to-bulk overlap is zero in every bin of both models, so cgbo is not asked for
RAW = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")

# Currents vary exponentially below threshold and capacitances in proportion to L,
# so these interpolate in their logarithm along VGS, VSB and L wherever every
# neighbour is positive
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd")

# These rise from zero in proportion to VDS and stay linear along it
LINEAR_IN_DRAIN = ("id", "gm", "gmb")

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
PEAK_FLOOR = 1e-9


class TableError(Exception):
    pass


# GRID


def axis(segments):
    points = []
    for start, stop, step in segments:
        count = round((stop - start) / step)
        if count < 1 or abs(start + count * step - stop) > 1e-9:
            raise TableError(f"segment {start} to {stop} V is not a whole number of {step} V steps")
        points += [round(start + index * step, 6) for index in range(count + 1)]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise TableError(f"segments {segments} overlap or run backwards")
    return np.array(points)


def instance(device, length):
    area = STRIP * WIDTH
    perimeter = 2 * (WIDTH + STRIP)
    return (
        f"X{length_name(length)} d g 0 b sky130_fd_pr__{device} l={length} w={WIDTH} nf=1 "
        f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
    )


def length_name(length):
    return "l" + f"{length:g}".replace(".", "p")


def probe(device, length, name):
    return f"@m.x{length_name(length)}.msky130_fd_pr__{device}[{name}]"


# DECK


def preamble(title, corner):
    return [
        f"* {title}",
        *library_section(corner["process"]),
        f".temp {corner['temp']}",
        ".option klu",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
    ]


def deck(device, corner, lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB):
    """DC sweeps of every length at one corner, one raw file per VSB and segment pair."""
    sign = polarity(device)
    lines = preamble(f"gm/ID table of {device} at {corner['name']}, format {FORMAT}", corner)
    lines += [instance(device, length) for length in lengths]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    vectors = ["v(g)", "v(d)"] + [probe(device, length, name) for length in lengths for name in RAW]
    lines.append("save " + " ".join(vectors))

    # The bulk moves against the source, VSB counts towards reverse bias
    for bulk_index, bulk in enumerate(axis(vsb)):
        lines.append(f"alter Vb dc = {-sign * bulk:g}")
        for gate_index, (gate_start, gate_stop, gate_step) in enumerate(vgs):
            for drain_index, (drain_start, drain_stop, drain_step) in enumerate(vds):
                lines.append(
                    f"dc Vg {sign * gate_start:g} {sign * gate_stop:g} {sign * gate_step:g} "
                    f"Vd {sign * drain_start:g} {sign * drain_stop:g} {sign * drain_step:g}"
                )
                lines.append(f"write {raw_name(bulk_index, gate_index, drain_index)} " + " ".join(vectors))
                lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(bulk_index, gate_index, drain_index):
    return f"sweep_{bulk_index}_{gate_index}_{drain_index}.raw"


def vector(vectors, name, path):
    # ngspice names some operating-point vectors as currents or voltages
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise TableError(f"{path}: no vector {name}")


# BUILD


def sweep(device, corner, work, lengths=LENGTHS, vgs=VGS, vds=VDS, vsb=VSB):
    """Run one deck and return the raw quantities on the grid, shape (name, length, vsb, vds, vgs)."""
    text = deck(device, corner, lengths, vgs, vds, vsb)
    work = Path(work)
    run(text, work, f"{device}_{corner['name']}")
    sign = polarity(device)
    gate, drain, bulk = axis(vgs), axis(vds), axis(vsb)
    data = np.empty((len(RAW), len(lengths), len(bulk), len(drain), len(gate)))
    for bulk_index in range(len(bulk)):
        drain_offset = 0
        for drain_index, drain_segment in enumerate(vds):
            drain_points = axis([drain_segment])
            gate_offset = 0
            for gate_index, gate_segment in enumerate(vgs):
                gate_points = axis([gate_segment])
                path = work / raw_name(bulk_index, gate_index, drain_index)
                vectors = read_raw(path)
                shape = (len(drain_points), len(gate_points))
                swept_gate = sign * vector(vectors, "v(g)", path)
                swept_drain = sign * vector(vectors, "v(d)", path)
                if swept_gate.size != shape[0] * shape[1]:
                    raise TableError(f"{path}: {swept_gate.size} points, expected {shape[0] * shape[1]}")
                if not (np.allclose(swept_gate.reshape(shape), gate_points[None, :], atol=1e-6)
                        and np.allclose(swept_drain.reshape(shape), drain_points[:, None], atol=1e-6)):
                    raise TableError(f"{path}: swept voltages do not match the grid")
                for length_index, length in enumerate(lengths):
                    for name_index, name in enumerate(RAW):
                        values = vector(vectors, probe(device, length, name), path).reshape(shape)
                        data[name_index, length_index, bulk_index,
                             drain_offset:drain_offset + shape[0], gate_offset:gate_offset + shape[1]] = values
                path.unlink()
                gate_offset += shape[1]
            drain_offset += len(drain_points)
    return dict(zip(RAW, data))


def reduce(raw):
    """Table quantities from the raw operating-point values of one finger."""
    table = {
        "id": raw["id"],
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
        # Intrinsic capacitances carry the charge-derivative sign, overlaps come apart
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
    }
    for name in PER_WIDTH:
        table[name] = table[name] / WIDTH
    return table


def build(device, corner_name, output, work=None):
    check_device(device)
    corner = load_corner(corner_name)
    output = Path(output)
    work = Path(work) if work else output.parent / f"work_{device}_{corner_name}"
    table = reduce(sweep(device, corner, work))

    # A table half written by a stopped run must not look up to date to Make
    partial = output.with_name(output.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(
            handle,
            data=np.stack([table[name] for name in QUANTITIES]).astype(np.float32),
            quantities=np.array(QUANTITIES),
            lengths=np.array(LENGTHS),
            vgs=axis(VGS),
            vds=axis(VDS),
            vsb=axis(VSB),
            width=WIDTH,
            device=device,
            corner=corner_name,
            process=corner["process"],
            temp=float(corner["temp"]),
            deck=hashlib.sha256(deck(device, corner).encode()).hexdigest(),
        )
    os.replace(partial, output)
    return output


def write_deck(device, corner_name, output):
    """Write the deck only when it changed, so that Make rebuilds only then."""
    text = deck(device, load_corner(corner_name))
    output = Path(output)
    if not output.is_file() or output.read_text() != text:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    return output


# DIRECT OPERATING POINT


def operating_points(device, corner_name, lengths, biases, work):
    """Table quantities from ngspice operating points at (vgs, vds, vsb) biases, one finger
    of each length side by side in one run, as lists by length."""
    sign = polarity(device)
    corner = load_corner(corner_name)
    lines = preamble(f"operating points of {device} at {corner_name}", corner)
    lines += [instance(device, length) for length in lengths] + [".control", "set num_threads=1"]
    for index, (gate, drain, bulk) in enumerate(biases):
        lines += [
            f"alter Vg dc = {sign * gate:g}",
            f"alter Vd dc = {sign * drain:g}",
            f"alter Vb dc = {-sign * bulk:g}",
            "op",
        ]
        lines += [f"echo point_{index}_{length_name(length)}_{name} = $&{probe(device, length, name)}"
                  for length in lengths for name in RAW]
    lines += [".endc", ".end", ""]
    output = run("\n".join(lines), work, f"op_{device}_{corner_name}")
    points = {length: [] for length in lengths}
    for index in range(len(biases)):
        for length in lengths:
            raw = {}
            for name in RAW:
                where = f"{name} of the {length:g} um finger at operating point {index}"
                match = re.search(rf"^point_{index}_{length_name(length)}_{name} = (\S+)", output, re.M)
                if not match:
                    raise TableError(f"no {where} in the ngspice output")
                try:
                    raw[name] = float(match.group(1))
                except ValueError:
                    raise TableError(f"{where} reads {match.group(1)!r}") from None
            points[length].append(derive(reduce(raw)))
    return points


# READER


def bracket(values, points, name, unit="V"):
    """Lower grid index and fraction of each value, refusing any value off the grid."""
    values = np.asarray(values, dtype=float)
    outside = (values < points[0] - 1e-9) | (values > points[-1] + 1e-9)
    if outside.any():
        value = values[outside].flat[0]
        raise TableError(f"{name} {value:g} {unit} is outside the table, {points[0]:g} to {points[-1]:g} {unit}")
    upper = np.clip(np.searchsorted(points, values), 1, len(points) - 1)
    fraction = (values - points[upper - 1]) / (points[upper] - points[upper - 1])
    return upper - 1, np.clip(fraction, 0.0, 1.0)


class Table:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no table {path}; run make tables")
        try:
            store = np.load(path, allow_pickle=False)
            # Kept as stored, in float32, and widened to float64 at every read
            self.data = store["data"]
            self.quantities = [str(name) for name in store["quantities"]]
            self.lengths = store["lengths"]
            self.vgs, self.vds, self.vsb = store["vgs"], store["vds"], store["vsb"]
            self.width = float(store["width"])
            self.device = str(store["device"])
            self.corner = str(store["corner"])
            self.temp = float(store["temp"])
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable table: {error}") from None
        shape = (len(self.quantities), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        if self.data.shape != shape:
            raise TableError(f"{path}: data of shape {self.data.shape}, axes give {shape}")
        if not np.all(np.isfinite(self.data)):
            raise TableError(f"{path}: table holds NaN or infinite values")
        self.path = path
        self.logarithmic = np.array([name in LOGARITHMIC for name in self.quantities])
        self.linear_in_drain = np.array([name in LINEAR_IN_DRAIN for name in self.quantities])

    def interpolate(self, length, vgs, vds, vsb=0.0, names=None):
        """Every quantity, or those NAMES, at one length and at arrays of bias, multilinear in the voltages and log L."""
        length_index, length_fraction = bracket(length, self.lengths, "length", "um")
        length_index = int(length_index)
        lower, upper = self.lengths[length_index], self.lengths[length_index + 1]
        length_fraction = float(math.log(length / lower) / math.log(upper / lower))
        vsb, vds, vgs = np.broadcast_arrays(np.asarray(vsb, float), np.asarray(vds, float), np.asarray(vgs, float))
        corners = [
            (np.full(vgs.shape, length_index), np.full(vgs.shape, length_fraction)),
            bracket(vsb, self.vsb, "vsb"),
            bracket(vds, self.vds, "vds"),
            bracket(vgs, self.vgs, "vgs"),
        ]
        # Corner bits 0 to 3 step length, VSB, VDS and VGS
        weights = []
        neighbours = []
        for corner in range(16):
            weight = np.ones(vgs.shape)
            index = []
            for axis_index, (lower_index, fraction) in enumerate(corners):
                step = (corner >> axis_index) & 1
                if axis_index != 2:
                    weight = weight * (fraction if step else 1.0 - fraction)
                index.append(np.minimum(lower_index + step, self.data.shape[axis_index + 1] - 1))
            weights.append(weight)
            neighbours.append(self.data[(slice(None), *index)])
        weights = np.array(weights)
        neighbours = np.array(neighbours, dtype=np.float64)

        drain_fraction = corners[2][1]
        plane = [[corner for corner in range(16) if (corner >> 2) & 1 == step] for step in (0, 1)]
        values = {}
        for row, name in enumerate(self.quantities):
            if names is not None and name not in names:
                continue
            low, high = (blend(neighbours[corners_of_plane, row], weights[corners_of_plane], name in LOGARITHMIC)
                         for corners_of_plane in plane)
            if name in LINEAR_IN_DRAIN:
                values[name] = (1.0 - drain_fraction) * low + drain_fraction * high
            else:
                values[name] = blend(np.array([low, high]), np.array([1.0 - drain_fraction, drain_fraction]), name in LOGARITHMIC)
        return derive(values) if names is None else values

    def at(self, length, vgs, vds, vsb=0.0):
        """Every quantity at one bias point, the same bits as interpolate() gives for it."""
        length_index, _ = point_bracket(length, self.lengths, "length", "um")
        lower, upper = float(self.lengths[length_index]), float(self.lengths[length_index + 1])
        length_fraction = math.log(length / lower) / math.log(upper / lower)
        bulk_index, bulk_fraction = point_bracket(vsb, self.vsb, "vsb")
        drain_index, drain_fraction = point_bracket(vds, self.vds, "vds")
        gate_index, gate_fraction = point_bracket(vgs, self.vgs, "vgs")

        # The cell's corners in interpolate()'s order within a VDS plane, gate
        # outermost and length innermost. The sums run over the same eight and
        # two terms in the same order as there: any other order changes the
        # last bits, and with them the sizer's output files.
        cell = self.data[:, length_index:length_index + 2, bulk_index:bulk_index + 2,
                         drain_index:drain_index + 2, gate_index:gate_index + 2]
        cell = cell.transpose(0, 3, 4, 2, 1).astype(np.float64).reshape(len(self.quantities), 2, 8)
        length_weights, bulk_weights, gate_weights = (
            (1.0 - fraction, fraction) for fraction in (length_fraction, bulk_fraction, gate_fraction))
        weights = np.array([length_weights[length_step] * bulk_weights[bulk_step] * gate_weights[gate_step]
                            for gate_step in (0, 1) for bulk_step in (0, 1) for length_step in (0, 1)])
        planes = blend_rows(cell, weights, self.logarithmic[:, None])

        across = blend_rows(planes, np.array([1.0 - drain_fraction, drain_fraction]), self.logarithmic)
        straight = (1.0 - drain_fraction) * planes[:, 0] + drain_fraction * planes[:, 1]
        values = np.where(self.linear_in_drain, straight, across)
        return derive_point(dict(zip(self.quantities, values.tolist())))

    def curve(self, length, vds, vsb=0.0):
        """gm/ID and current density along the VGS axis at one length, VDS and VSB."""
        values = self.interpolate(length, self.vgs, vds, vsb)
        return values["gm_id"], values["id"]

    def reverse(self, gm_id, length, vds, vsb=0.0):
        """VGS and current density that give a wanted gm/ID, on the falling side of the curve."""
        ratio, current = self.curve(length, vds, vsb)
        peak = moderate_peak(ratio, current, length)
        falling = ratio[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(
                f"gm/ID {gm_id:g} /V is outside {falling[-1]:.3g} to {falling[0]:.3g} /V "
                f"at length {length:g} um, vds {vds:g} V, vsb {vsb:g} V"
            )
        step = int(np.argmax(falling <= gm_id))
        if step == 0:
            return {"vgs": float(self.vgs[peak]), "id": float(current[peak])}
        upper = peak + step
        lower = upper - 1
        fraction = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])
        vgs = self.vgs[lower] + fraction * (self.vgs[upper] - self.vgs[lower])
        point = self.at(length, float(vgs), vds, vsb)
        return {"vgs": float(vgs), "id": point["id"]}


def point_bracket(value, points, name, unit="V"):
    """bracket() of one value, without its array steps."""
    first, last = float(points[0]), float(points[-1])
    if value < first - 1e-9 or value > last + 1e-9:
        raise TableError(f"{name} {float(value):g} {unit} is outside the table, {first:g} to {last:g} {unit}")
    upper = min(max(bisect.bisect_left(points, value), 1), len(points) - 1)
    lower_point, upper_point = float(points[upper - 1]), float(points[upper])
    fraction = (value - lower_point) / (upper_point - lower_point)
    return upper - 1, min(max(fraction, 0.0), 1.0)


def blend_rows(values, weights, logarithmic):
    """blend() along the last axis for every row at once, of the logarithm where LOGARITHMIC marks the row."""
    linear = np.sum(weights * values, axis=-1)
    positive = np.all(values > 0, axis=-1)
    logs = np.log(np.where(values > 0, values, 1.0))
    return np.where(logarithmic & positive, np.exp(np.sum(weights * logs, axis=-1)), linear)


def blend(values, weights, logarithmic):
    """Weighted sum over the first axis, of the logarithm where asked and every value is positive."""
    weights = np.asarray(weights).reshape(weights.shape + (1,) * (values.ndim - np.ndim(weights)))
    linear = np.sum(weights * values, axis=0)
    if not logarithmic:
        return linear
    positive = np.all(values > 0, axis=0)
    logs = np.log(np.where(values > 0, values, 1.0))
    return np.where(positive, np.exp(np.sum(weights * logs, axis=0)), linear)


def derive(values):
    """gm/ID, gm/gds and fT, zero where the current or capacitance is not positive."""
    def ratio(top, bottom):
        bottom = np.asarray(bottom)
        return np.where(bottom > 0, top / np.where(bottom > 0, bottom, 1.0), 0.0)

    values["gm_id"] = ratio(values["gm"], values["id"])
    values["gm_gds"] = ratio(values["gm"], values["gds"])
    values["ft"] = ratio(values["gm"], 2 * math.pi * values["cgg"])
    return values


def derive_point(values):
    """derive() of one point's floats."""
    def ratio(top, bottom):
        return top / bottom if bottom > 0 else 0.0

    values["gm_id"] = ratio(values["gm"], values["id"])
    values["gm_gds"] = ratio(values["gm"], values["gds"])
    values["ft"] = ratio(values["gm"], 2 * math.pi * values["cgg"])
    return values


def table_path(device, corner, directory=TABLES):
    return Path(directory) / f"{device}_{corner}.npz"


def load(device, corner, directory=TABLES):
    check_device(device)
    load_corner(corner)
    return Table(table_path(device, corner, directory))


# CHECKS


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def weak_inversion(table, length, vds, vsb=0.0, window=(1e-11, 1e-9)):
    """gm/ID where the current density lies in a weak-inversion window, and 1/(n UT)
    with n from the slope of log(ID) against VGS across that window."""
    ratio, current = table.curve(length, vds, vsb)
    low, high = window
    inside = np.flatnonzero((current >= low) & (current <= high))
    if len(inside) < 3:
        raise TableError(f"fewer than three grid points between {low:g} and {high:g} A/um at length {length:g} um")
    first, last = inside[0], inside[-1]
    slope = (math.log(current[last]) - math.log(current[first])) / (table.vgs[last] - table.vgs[first])
    factor = 1.0 / (slope * thermal_voltage(table.temp))
    return float(np.median(ratio[inside])), 1.0 / (factor * thermal_voltage(table.temp)), factor


def moderate_peak(ratio, current, length, floor=PEAK_FLOOR):
    """Index of the gm/ID peak above FLOOR A/um. Leakage near VGS = 0 can raise
    gm/ID further down, and that rise is no part of the device's curve."""
    above = np.flatnonzero(current >= floor)
    if len(above) < 2:
        raise TableError(f"fewer than two grid points above {floor:g} A/um at length {length:g} um")
    return int(above[np.argmax(ratio[above])])


def rising_gm_id(table, length, vds, vsb=0.0):
    """VGS points above the moderate-inversion peak where gm/ID rises instead of falling."""
    ratio, current = table.curve(length, vds, vsb)
    peak = moderate_peak(ratio, current, length)
    return [float(table.vgs[index]) for index in range(peak + 1, len(ratio)) if ratio[index] > ratio[index - 1] * 1.001]


def check_gm_id(table, length, vds, vsb=0.0, tolerance=0.1):
    """Weak-inversion gm/ID against 1/(n UT), a plausible n, and gm/ID falling with VGS."""
    measured, expected, factor = weak_inversion(table, length, vds, vsb)
    problems = []
    if abs(measured / expected - 1) > tolerance:
        problems.append(f"weak-inversion gm/ID {measured:.4g} /V against 1/(n UT) {expected:.4g} /V")
    if not 1.0 <= factor <= 3.0:
        problems.append(f"slope factor n {factor:.3g} outside 1 to 3")
    rising = rising_gm_id(table, length, vds, vsb)
    if rising:
        problems.append(f"gm/ID rises with VGS at {', '.join(f'{vgs:g}' for vgs in rising[:5])} V")
    if problems:
        raise TableError(f"{table.device} {table.corner} length {length:g} um: " + "; ".join(problems))
    return measured, expected, factor


# STEP STUDY

STUDY_LENGTHS = (0.5, 1.0, 8.0)
STUDY_QUANTITIES = ("id", "gm", "gds", "cgg")
MULTIPLES = (2, 3, 4, 5, 8, 10)

# Fine along one axis, the others at a few values. VDS is judged in bands that
# follow the table's segments.
STUDY_SWEEPS = {
    "vgs": {"vgs": ((0.0, 3.3, 0.005),), "vds": ((0.1, 3.3, 0.2),), "vsb": ((0.0, 1.8, 0.6),)},
    "vds": {"vgs": ((0.0, 3.3, 0.05),), "vds": ((0.0, 3.3, 0.00625),), "vsb": ((0.0, 1.8, 1.8),)},
    "vsb": {"vgs": ((0.0, 3.3, 0.05),), "vds": ((0.1, 3.3, 0.2),), "vsb": ((0.0, 1.8, 0.025),)},
}
AXES = {"vsb": 1, "vds": 2, "vgs": 3}
BANDS = {
    "vgs": ((0.0, 3.3),),
    "vds": ((0.0, 0.05), (0.05, 0.15), (0.15, 0.3), (0.3, 1.2), (1.2, 3.3)),
    "vsb": ((0.0, 1.8),),
}


def inversion(table, vgs):
    """Strong and moderate inversion, from 70 mV below the model's threshold up. That
    is n UT ln(e^0.32 - 1) below it, where EKV puts an inversion coefficient of 0.1."""
    return (table["id"] > 0) & (np.asarray(vgs) >= table["vth"] - 0.07)


def midpoint_error(values, mask, along, multiple, logarithmic, points, band):
    """Largest relative error of interpolation on a grid MULTIPLE times coarser along one
    axis, at points of that axis inside BAND."""
    values = np.moveaxis(values, along, -1)
    mask = np.moveaxis(mask, along, -1)
    count = values.shape[-1]
    worst = None
    for index in range(count):
        if index % multiple == 0 or not band[0] < points[index] <= band[1]:
            continue
        lower = index - index % multiple
        upper = lower + multiple
        if upper >= count:
            continue
        fraction = (index - lower) / multiple
        estimate = blend(np.stack([values[..., lower], values[..., upper]]), np.array([1 - fraction, fraction]), logarithmic)
        exact = values[..., index]
        judged = mask[..., index] & mask[..., lower] & mask[..., upper] & (exact != 0)
        if judged.any():
            error = float((np.abs(estimate[judged] - exact[judged]) / np.abs(exact[judged])).max())
            worst = error if worst is None else max(worst, error)
    return worst


def study(device, corner_name, work):
    """Interpolation error against step along each axis, from fine direct sweeps."""
    corner = load_corner(corner_name)
    rows = []
    for name, grid in STUDY_SWEEPS.items():
        table = reduce(sweep(device, corner, Path(work) / name, STUDY_LENGTHS, grid["vgs"], grid["vds"], grid["vsb"]))
        mask = inversion(table, axis(grid["vgs"]))
        fine = grid[name][0][2]
        points = axis(grid[name])
        for band in BANDS[name]:
            for multiple in MULTIPLES:
                errors = [
                    midpoint_error(table[quantity], mask, AXES[name], multiple, logarithmic(quantity, name), points, band)
                    for quantity in STUDY_QUANTITIES
                ]
                rows.append((name, band, fine * multiple, errors))
    return rows


def logarithmic(quantity, along):
    return quantity in LOGARITHMIC and not (along == "vds" and quantity in LINEAR_IN_DRAIN)


# ACCURACY

ACCURACY_QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cdd", "gm_id")
OFF_GRID_LENGTHS = (0.6, 1.25, 3.0, 6.0)


def midpoints(segments):
    return tuple((start + step / 2, stop - step / 2, step) for start, stop, step in segments)


def worst(direct, estimate, mask, floor):
    """Largest relative error in the mask, and the direct sweep's index where it falls."""
    result = {}
    for name in ACCURACY_QUANTITIES:
        error = np.abs(estimate[name] - direct[name]) / np.maximum(np.abs(direct[name]), 1e-30)
        error = np.where(mask & floor, error, 0.0)
        index = np.unravel_index(int(np.argmax(error)), error.shape)
        result[name] = (float(error[index]), index)
    return result


def accuracy(table, work):
    """Table against direct sweeps at every cell centre of the bias grid, on-grid lengths,
    and at off-grid lengths on the bias grid, in strong and moderate inversion."""
    corner = load_corner(table.corner)
    rows = []
    cases = (
        ("bias centres", table.lengths, midpoints(VGS), midpoints(VDS), midpoints(VSB)),
        ("lengths", OFF_GRID_LENGTHS, VGS, VDS, VSB),
    )
    for label, lengths, vgs, vds, vsb in cases:
        direct = derive(reduce(sweep(table.device, corner, Path(work) / label.replace(" ", "_"), lengths, vgs, vds, vsb)))
        bulk, drain, gate = np.meshgrid(axis(vsb), axis(vds), axis(vgs), indexing="ij")
        mask = inversion(direct, gate)
        # The first VDS cell starts from zero current, where no interpolation holds
        floor = drain >= table.vds[1]
        for length_index, length in enumerate(lengths):
            estimate = table.interpolate(length, gate, drain, bulk)
            found = worst({name: direct[name][length_index] for name in ACCURACY_QUANTITIES}, estimate, mask[length_index], floor)
            for name, (error, (bulk_index, drain_index, gate_index)) in found.items():
                rows.append((label, length, name, error, bulk[bulk_index, drain_index, gate_index],
                             drain[bulk_index, drain_index, gate_index], gate[bulk_index, drain_index, gate_index]))
    return rows


# COMMANDS


UNITS = (
    ("id_ua_per_um", "id", 1e6),
    ("gm_us_per_um", "gm", 1e6),
    ("gds_us_per_um", "gds", 1e6),
    ("gmb_us_per_um", "gmb", 1e6),
    ("vth_v", "vth", 1.0),
    ("vdsat_v", "vdsat", 1.0),
    ("gm_id", "gm_id", 1.0),
    ("gm_gds", "gm_gds", 1.0),
    ("cgg_ff_per_um", "cgg", 1e15),
    ("cgs_ff_per_um", "cgs", 1e15),
    ("cgd_ff_per_um", "cgd", 1e15),
    ("cdd_ff_per_um", "cdd", 1e15),
    ("ft_ghz", "ft", 1e-9),
)


def report(values):
    return [f"{label} = {values[name] * scale:.5g}" for label, name, scale in UNITS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.tables", description="gm/ID tables of the 5 V devices")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("deck", help="write a table's deck if it changed")
    command.add_argument("device")
    command.add_argument("--corner", required=True)
    command.add_argument("--output", required=True)

    command = commands.add_parser("build", help="run a table's deck and store the table")
    command.add_argument("device")
    command.add_argument("--corner", required=True)
    command.add_argument("--output", required=True)

    command = commands.add_parser("steps", help="interpolation error against grid step")
    command.add_argument("device")
    command.add_argument("--corner", default="tt_27")
    command.add_argument("--work")

    command = commands.add_parser("accuracy", help="table against direct sweeps off its grid")
    command.add_argument("device")
    command.add_argument("--corner", default="tt_27")
    command.add_argument("--tables", default=str(TABLES))
    command.add_argument("--work")

    for name in ("query", "reverse"):
        command = commands.add_parser(name)
        command.add_argument("device")
        command.add_argument("--corner", default="tt_27")
        command.add_argument("--length", type=float, required=True)
        command.add_argument("--vds", type=float, required=True)
        command.add_argument("--vsb", type=float, default=0.0)
        command.add_argument("--tables", default=str(TABLES))
        if name == "query":
            command.add_argument("--vgs", type=float, required=True)
        else:
            command.add_argument("--gm-id", type=float, required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "deck":
            write_deck(args.device, args.corner, args.output)
        elif args.command == "build":
            build(args.device, args.corner, args.output)
        elif args.command == "steps":
            work = args.work or TABLES / "steps" / args.device
            print(f"{'axis':6} {'band_v':11} {'step_v':>8} " + " ".join(f"{name + '_pct':>8}" for name in STUDY_QUANTITIES))
            # A band with no judged point at a step prints a dash, not a zero
            for name, band, step, errors in study(args.device, args.corner, work):
                cells = [f"{'-':>8}" if error is None else f"{100 * error:8.3f}" for error in errors]
                print(f"{name:6} {band[0]:5.3g}-{band[1]:<5.3g} {step:8.4g} " + " ".join(cells))
        elif args.command == "accuracy":
            table = load(args.device, args.corner, args.tables)
            work = args.work or TABLES / "accuracy" / f"{args.device}_{args.corner}"
            print(f"{'case':13} {'length':>6} {'quantity':8} {'error_pct':>9} {'vsb':>6} {'vds':>7} {'vgs':>6}")
            for label, length, name, error, bulk, drain, gate in accuracy(table, work):
                print(f"{label:13} {length:6g} {name:8} {100 * error:9.3f} {bulk:6.4g} {drain:7.4g} {gate:6.4g}")
        elif args.command == "query":
            table = load(args.device, args.corner, args.tables)
            print("\n".join(report(table.at(args.length, args.vgs, args.vds, args.vsb))))
        else:
            table = load(args.device, args.corner, args.tables)
            found = table.reverse(args.gm_id, args.length, args.vds, args.vsb)
            print(f"vgs_v = {found['vgs']:.5g}")
            print(f"id_ua_per_um = {found['id'] * 1e6:.5g}")
    except (TableError, SpiceError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
