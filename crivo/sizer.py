import argparse
import itertools
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from crivo import energy, junctions, spice, tables
from crivo.layout import cell, core, reading, wiring
from crivo.netlist import SizeError, check_size, render

DESIGN = Path("design/crivo_sizer.toml")
LIMITS = Path("signoff/comparator.limits.toml")
OWN_ROWS = Path("signoff/comparator.toml")
PELGROM = Path("build/tables/pelgrom.json")
NFET, PFET = spice.DEVICES
MISMATCH_CORNER = "tt_27"

# Common-mode discharge of one evaluation, in steps of the clk1 to clk2 time
STEPS = 40

# Pair tail for the pair's gm and overdrive in the offset and LSB models. The
# drain discharge solves the tail from Mt1's current instead.
TAIL_V = 0.15

GROUP_ORDER = ("clock_in", "clock_drive", "delay_first", "delay_second", "tail", "pair", "pair_dummy",
               "switch", "equaliser", "latch", "reset", "latch_tail", "output")

# Device kinds of each searched group. The pair's dummies take the pair's
# finger.
KINDS = {
    "clock_in": ("nfet", "pfet"),
    "clock_drive": ("nfet", "pfet"),
    "delay_first": ("nfet", "pfet"),
    "delay_second": ("nfet", "pfet"),
    "tail": ("nfet",),
    "pair": ("nfet",),
    "switch": ("nfet",),
    "equaliser": ("pfet",),
    "latch": ("nfet", "pfet"),
    "reset": ("pfet",),
    "latch_tail": ("nfet",),
    "output": ("nfet", "pfet"),
}
# Magnitude bits of a half-DAC, in units
FULL_SCALE = 15

# A unit holds its current down to the drain level where it has lost this share
HEADROOM_LOSS = 0.05


class SizerError(Exception):
    pass


# INPUTS


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizerError(f"cannot read {what} {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path}: {error}") from None


def specification(path=LIMITS):
    limits = read_toml(path, "specification")
    try:
        corners = {corner["name"]: corner for corner in limits["corner"]}
        rows = {row["name"]: row for row in limits["spec"]}
    except (KeyError, TypeError) as error:
        raise SizerError(f"{path}: no corners or rows ({error})") from None
    for name in ("delay", "energy", "static_current", "offset_sigma"):
        if name not in rows or "max" not in rows[name]:
            raise SizerError(f"{path}: row {name} with a max is missing")
    if MISMATCH_CORNER not in corners:
        raise SizerError(f"{path}: corner {MISMATCH_CORNER} is needed")
    for name, corner in corners.items():
        missing = [key for key in ("fclk", "cload", "vcm") if key not in corner.get("params", {})]
        if "vdd" not in corner or missing:
            raise SizerError(f"{path}: corner {name} lacks {', '.join(missing or ['vdd'])}")
    return {"corners": corners, "rows": rows}


def own_rows(path=OWN_ROWS):
    """Limits and Vcm points of our own rows that the sizer holds."""
    config = read_toml(path, "signoff configuration")
    rows = {row.get("name"): row for row in config.get("spec", []) if isinstance(row, dict)}
    for name in ("losing_output", "energy_over_vcm", "delay_over_vcm"):
        row = rows.get(name)
        if row is None or "max" not in row:
            raise SizerError(f"{path}: own row {name} with a max is missing")
        points = row.get("at", {}).get("vcm") if isinstance(row.get("at"), dict) else None
        if not isinstance(points, list) or not points or not all(positive(value) for value in points):
            raise SizerError(f"{path}: own row {name} needs a list of Vcm points")
    return {name: rows[name] for name in ("losing_output", "energy_over_vcm", "delay_over_vcm")}


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def design_choices(path=DESIGN):
    design = read_toml(path, "design file")
    for section in ("target", "margin", "reserve", "search", "calibration", "fixed", "trim"):
        if section not in design:
            raise SizerError(f"{path}: section [{section}] is missing")
    for group, kinds in design["fixed"].items():
        for kind, size in kinds.items():
            try:
                check_size(group, kind, size)
            except SizeError as error:
                raise SizerError(f"{path}: {error}") from None
    missing = set(TRIM_FIXED) - set(design["fixed"])
    if missing:
        raise SizerError(f"{path}: no fixed size for {', '.join(sorted(missing))}")
    fixed_core = set(KINDS) & set(design["fixed"])
    if fixed_core:
        raise SizerError(f"{path}: the sizer chooses {', '.join(sorted(fixed_core))}; give a [search] range instead of a fixed size")
    for key in ("offset_sigma", "delay", "energy", "static_current", "losing_output", "overload_recovery"):
        share = design["margin"].get(key)
        if not positive(share) or share > 1:
            raise SizerError(f"{path}: margin {key} {share!r} is not a share between 0 and 1")
    for key in ("offset_sigma_mv", "drain_drop_v"):
        if not positive(design["target"].get(key)):
            raise SizerError(f"{path}: [target] {key} {design['target'].get(key)!r} is not a positive number")
    evaluations = design["search"].get("evaluations")
    if isinstance(evaluations, bool) or not isinstance(evaluations, int) or evaluations < 1:
        raise SizerError(f"{path}: [search] evaluations {evaluations!r} is not a whole number of at least 1")
    try:
        design["coordinates"] = coordinates(design["search"])
    except SizeError as error:
        raise SizerError(f"{path}: {error}") from None
    for key in ("lsb_mv", "systematic_mv", "precharge_v", "drain_floor_v"):
        if not positive(design["trim"].get(key)):
            raise SizerError(f"{path}: [trim] {key} {design['trim'].get(key)!r} is not a positive number")
    if not design["trim"].get("cascode_widths"):
        raise SizerError(f"{path}: [trim] cascode_widths is missing or empty")
    ends = design["calibration"].get("over_vcm")
    if not isinstance(ends, dict) or not isinstance(ends.get("vcm"), list) or not isinstance(ends.get("switch_gain_ratio"), list):
        raise SizerError(f"{path}: [calibration.over_vcm] needs lists vcm and switch_gain_ratio")
    if not ends["vcm"] or len(ends["vcm"]) != len(ends["switch_gain_ratio"]):
        raise SizerError(f"{path}: [calibration.over_vcm] needs one switch_gain_ratio for each vcm")
    for value in ends["vcm"] + ends["switch_gain_ratio"]:
        if not positive(value):
            raise SizerError(f"{path}: [calibration.over_vcm] value {value!r} is not a positive number")
    return design


def mismatch(path=PELGROM):
    try:
        fit = json.loads(Path(path).read_text())
        return {device: {"avt": fit[device]["avt_mv_um"], "abeta": fit[device]["abeta_pct_um"]} for device in (NFET, PFET)}
    except OSError as error:
        raise SizerError(f"cannot read the Pelgrom fit {path}: {error}; run make pelgrom") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizerError(f"{path} is not a Pelgrom fit: {error}") from None


# SEARCH SPACE


def coordinates(search):
    """Each searched device's listed sizes, least gate area first, in the order of GROUP_ORDER."""
    found = []
    for group, kinds in KINDS.items():
        ranges = search.get(group)
        if not isinstance(ranges, dict):
            raise SizeError(f"[search.{group}] is missing")
        for kind in kinds:
            where = f"[search.{group}] {kind}"
            listed = ranges.get(kind)
            if not isinstance(listed, dict) or any(not isinstance(listed.get(key), list) or not listed.get(key)
                                                   for key in ("widths", "lengths", "fingers")):
                raise SizeError(f"{where} needs lists widths, lengths and fingers")
            options = []
            for width, length, fingers in itertools.product(listed["widths"], listed["lengths"], listed["fingers"]):
                size = {"width": width, "length": length, "fingers": fingers}
                check_size(group, kind, size)
                if size in options:
                    raise SizeError(f"{where} lists {width} x {length} um, {fingers} fingers twice")
                options.append(size)
            options.sort(key=lambda size: (gate_area(size), total_width(size), size["length"]))
            found.append(((group, kind), options))
        extra = set(ranges) - set(kinds)
        if extra:
            raise SizeError(f"[search.{group}] has no device {', '.join(sorted(extra))}")
    return found


def sizes_of(space, state):
    """Sizes of crivo_core for one index into each coordinate's options."""
    sizes = {}
    for ((group, kind), options), index in zip(space, state):
        sizes.setdefault(group, {})[kind] = dict(options[index])
    pair = sizes["pair"]["nfet"]
    sizes["pair_dummy"] = {"nfet": {"width": pair["width"], "length": pair["length"], "fingers": 1}}
    return {group: sizes[group] for group in GROUP_ORDER}


def total_width(size):
    return size["width"] * size["fingers"]


def gate_area(size):
    return size["width"] * size["length"] * size["fingers"]


# DEVICE QUANTITIES


class Corner:
    """Tables and conditions of one corner of the specification."""

    def __init__(self, name, corner, directory):
        self.name = name
        self.vdd = float(corner["vdd"])
        self.cload = float(corner["params"]["cload"])
        self.vcm = float(corner["params"]["vcm"])
        self.fclk = float(corner["params"]["fclk"])
        try:
            self.table, self.points = corner_tables(name, directory)
        except tables.TableError as error:
            raise SizerError(str(error)) from None
        self.junctions = Path(directory) / junctions.JUNCTIONS.name

    def junction(self, kind, area, perimeter, width):
        """Capacitance of a drain or source junction at half VDD of reverse bias."""
        key = ("junction", kind)
        if key not in self.points:
            self.points[key] = junctions.coefficients_at(self.name, kind, self.vdd / 2, self.junctions)
        return junctions.combine({"area": area, "perimeter": perimeter, "width": width}, *self.points[key])

    def currents(self, kind, size, vgs, vds, vsb):
        """Drain current magnitude of a whole device at arrays of bias, clamped as device() clamps them."""
        table = self.table[NFET if kind == "nfet" else PFET]
        vgs, vds = (np.clip(np.asarray(value, float), 0.0, self.vdd) for value in (vgs, vds))
        vsb = np.clip(np.asarray(vsb, float), 0.0, float(table.vsb[-1]))
        return table.interpolate(size["length"], vgs, vds, vsb, names=("id",))["id"] * total_width(size)

    def device(self, kind, size, vgs, vds, vsb=0.0):
        """Table quantities of a whole device, magnitudes for both types."""
        table = self.table[NFET if kind == "nfet" else PFET]

        # A body bias past the table's last VSB, as at a precharged drain of
        # 2.2 V, is read at that last step
        bias = (kind, size["length"], clamp(vgs, self.vdd), clamp(vds, self.vdd), min(max(float(vsb), 0.0), float(table.vsb[-1])))
        if bias not in self.points:
            self.points[bias] = table.at(*bias[1:])
        point = self.points[bias]
        scale = total_width(size)
        return {name: value * scale if name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd") else value
                for name, value in point.items()}


# Tables stay loaded for the whole process, with the points looked up in
# them, so that a test session that sizes many designs reads each table once.
# A table whose file has changed is read again.
LOADED = {}


def corner_tables(name, directory):
    """Both tables of a corner, and the points looked up in them so far."""
    stamp = tuple(file_stamp(tables.table_path(device, name, directory)) for device in (NFET, PFET))
    where = (name, str(Path(directory).resolve()))
    if where not in LOADED or LOADED[where][0] != stamp:
        LOADED[where] = (stamp, {device: tables.load(device, name, directory) for device in (NFET, PFET)}, {})
    return LOADED[where][1:]


def file_stamp(path):
    try:
        status = path.stat()
    except OSError:
        return None
    return status.st_mtime_ns, status.st_size


def clamp(value, vdd):
    return min(max(float(value), 0.0), vdd)


def gate_cap(corner, kind, size):
    """Gate capacitance averaged over a full swing of the gate."""
    values = [corner.device(kind, size, vgs, corner.vdd / 2)["cgg"] for vgs in (0.0, corner.vdd / 2, corner.vdd)]
    return sum(values) / len(values)


def drain_cap(corner, kind, size):
    """The table's cdd, whose finger carries a drain strip of 0.29 um."""
    return corner.device(kind, size, corner.vdd / 2, corner.vdd / 2)["cdd"]


def overlap_cap(corner, kind, size):
    """The table's cdd without the junction of its own drain strip, which node_caps takes from the drawing."""
    strip = tables.STRIP
    per_finger = corner.junction(kind, strip * tables.WIDTH, 2 * (tables.WIDTH + strip), tables.WIDTH)
    return drain_cap(corner, kind, size) - per_finger * total_width(size) / tables.WIDTH


def inverter_gate(corner, sizes, group):
    return gate_cap(corner, "nfet", sizes[group]["nfet"]) + gate_cap(corner, "pfet", sizes[group]["pfet"])


def inverter_overlap(corner, sizes, group):
    return overlap_cap(corner, "nfet", sizes[group]["nfet"]) + overlap_cap(corner, "pfet", sizes[group]["pfet"])


def junction_caps(corner, strips):
    """Junction capacitance of each net in F, from the drawn strips on it, at half VDD of reverse bias."""
    return {net: sum(corner.junction(kind, area, perimeter, width) for kind, area, perimeter, width in found)
            for net, found in strips.items()}


# NODES


def node_caps(corner, sizes, layout):
    """Capacitance of each switching net in F, one side for pre and latch.

    LAYOUT gives each net's wiring and the junctions of the strips drawn on
    it. A net drawn once a side takes the greater side.
    """
    s = sizes
    wire = layout["wiring"]
    junction = junction_caps(corner, layout["strips"])

    def drawn(name):
        return max(wire[net] + junction.get(net, 0.0) for net in WIRED_NETS[name])

    caps = {
        "clk_bar": inverter_gate(corner, s, "clock_drive") + inverter_overlap(corner, s, "clock_in") + drawn("clk_bar"),
        "clk1": (inverter_gate(corner, s, "delay_first") + gate_cap(corner, "nfet", s["tail"]["nfet"])
                 + 2 * gate_cap(corner, "pfet", s["reset"]["pfet"]) + gate_cap(corner, "pfet", s["equaliser"]["pfet"])
                 + inverter_overlap(corner, s, "clock_drive") + drawn("clk1")),
        "clk2_bar": inverter_gate(corner, s, "delay_second") + inverter_overlap(corner, s, "delay_first") + drawn("clk2_bar"),
        "clk2": gate_cap(corner, "nfet", s["latch_tail"]["nfet"]) + inverter_overlap(corner, s, "delay_second") + drawn("clk2"),
        "pre": (overlap_cap(corner, "nfet", s["pair"]["nfet"]) + overlap_cap(corner, "nfet", s["switch"]["nfet"])
                + overlap_cap(corner, "pfet", s["equaliser"]["pfet"]) + drawn("pre")),
        "latch": (overlap_cap(corner, "nfet", s["switch"]["nfet"]) + overlap_cap(corner, "pfet", s["latch"]["pfet"])
                  + overlap_cap(corner, "nfet", s["latch"]["nfet"]) + overlap_cap(corner, "pfet", s["reset"]["pfet"])
                  + gate_cap(corner, "nfet", s["switch"]["nfet"]) + gate_cap(corner, "pfet", s["latch"]["pfet"])
                  + gate_cap(corner, "nfet", s["latch"]["nfet"]) + inverter_gate(corner, s, "output") + drawn("latch")),
        "tail": (2 * overlap_cap(corner, "nfet", s["pair"]["nfet"]) + 2 * overlap_cap(corner, "nfet", s["pair_dummy"]["nfet"])
                 + overlap_cap(corner, "nfet", s["tail"]["nfet"]) + drawn("tail")),
        "latch_tail": 2 * overlap_cap(corner, "nfet", s["latch"]["nfet"]) + overlap_cap(corner, "nfet", s["latch_tail"]["nfet"]) + drawn("latch_tail"),
        "output": corner.cload + inverter_overlap(corner, s, "output") + drawn("output"),
    }
    # The pair's gates hold the tail through their gate to source capacitance
    caps["tail"] += 2 * corner.device("nfet", s["pair"]["nfet"], corner.vcm, 1.0)["cgs"]
    return caps


# EVALUATION PHASE


def precharge(corner, sizes):
    """Preamp drain level at the end of reset, one switch threshold below VDD."""
    switch = sizes["switch"]["nfet"]
    level = corner.vdd
    for _ in range(20):
        threshold = corner.device("nfet", switch, corner.vdd - level, 0.05, level)["vth"]
        level = corner.vdd - threshold
    return level


def discharge(corner, sizes, caps, t12, vcm=None):
    """Preamp drain and latch node levels when clk2 rises.

    The pair empties each drain and, through its switch, the latch node above
    it, which stays one switch gate-source voltage higher.
    """
    switch = sizes["switch"]["nfet"]
    levels, currents = pair_curve(corner, sizes, corner.vcm if vcm is None else vcm)
    start = precharge(corner, sizes)
    pre = start
    step = t12 / STEPS
    for _ in range(STEPS):
        current = float(np.interp(pre, levels, currents))
        pre = max(pre - current * step / (caps["pre"] + caps["latch"]), 0.0)
    current = float(np.interp(pre, levels, currents))
    latch = min(pre + switch_voltage(corner, switch, current, pre), corner.vdd)
    return {"pre": pre, "latch": latch, "precharge": start}


# Drain levels at which the pair's current is solved, interpolated between
PRE_STEP = 0.02


def pair_curve(corner, sizes, vcm):
    """Current of one side of the pair against the level of both drains, where Mt1 carries both sides.

    The tail is solved by bisection at every drain level at once, and the
    curve is kept for the corner, the two sizes and the Vcm.
    """
    tail_size, pair = sizes["tail"]["nfet"], sizes["pair"]["nfet"]
    key = ("pair", vcm, tuple(sorted(tail_size.items())), tuple(sorted(pair.items())))
    if key not in corner.points:
        levels = np.arange(0.0, corner.vdd + PRE_STEP / 2, PRE_STEP)
        low = np.zeros_like(levels)
        high = np.minimum(levels, vcm)

        def side(tail):
            return corner.currents("nfet", pair, vcm - tail, levels - tail, tail)

        for _ in range(20):
            middle = (low + high) / 2
            rising = corner.currents("nfet", tail_size, corner.vdd, middle, 0.0) - 2 * side(middle) > 0
            high = np.where(rising, middle, high)
            low = np.where(rising, low, middle)
        corner.points[key] = (levels, side((low + high) / 2))
    return corner.points[key]


def switch_voltage(corner, switch, current, source):
    """Gate-source voltage of a switch that carries a current with its gate at its drain's level.

    Solved on the two grid rows of source level either side of SOURCE, and
    taken linearly between them.
    """
    sources, gates, currents = switch_grid(corner, switch)
    row = min(max(int(source / GRID_STEP), 0), len(sources) - 2)
    below, above = (first_rise(currents[index] - current, gates[index]) for index in (row, row + 1))
    fraction = min(max((source - sources[row]) / GRID_STEP, 0.0), 1.0)
    return below + fraction * (above - below)


# Step of the voltage grids on which levels are solved at once
GRID_STEP = 0.02


def switch_grid(corner, switch):
    """A switch's current with its gate at its drain, against source level and gate-source voltage, kept for the corner."""
    key = ("switch", tuple(sorted(switch.items())))
    if key not in corner.points:
        sources = np.arange(0.0, corner.vdd + GRID_STEP / 2, GRID_STEP)
        fractions = np.linspace(0.0, 1.0, 2 * len(sources))
        gates = (corner.vdd - sources)[:, None] * fractions[None, :]
        currents = corner.currents("nfet", switch, gates, gates, np.broadcast_to(sources[:, None], gates.shape))
        corner.points[key] = (sources, gates, currents)
    return corner.points[key]


def first_rise(excess, levels):
    """Where EXCESS, rising along LEVELS, first turns positive, linear between grid points.

    The ends stand where it is positive throughout or nowhere, as the
    bisection of crossing() gives.
    """
    above = np.flatnonzero(excess > 0)
    if not len(above):
        return float(levels[-1])
    index = int(above[0])
    if index == 0:
        return float(levels[0])
    low, high = excess[index - 1], excess[index]
    return float(levels[index - 1] + (levels[index] - levels[index - 1]) * (0.0 - low) / (high - low))


def switching_point(corner, sizes):
    """Input level at which the output inverter's two devices carry equal current."""
    def excess(level):
        pull_down = corner.device("nfet", sizes["output"]["nfet"], level, corner.vdd / 2)["id"]
        pull_up = corner.device("pfet", sizes["output"]["pfet"], corner.vdd - level, corner.vdd / 2)["id"]
        return pull_down - pull_up
    return crossing(excess, 0.0, corner.vdd, steps=16)


def crossing(rising, low, high, steps=30):
    """Where a function that rises across the interval turns positive, by bisection."""
    for _ in range(steps):
        middle = (low + high) / 2
        if rising(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# PREDICTIONS


def predict_t12(corner, sizes, caps):
    """clk1 to clk2, the two stages of the delay line each to VDD/2."""
    half = corner.vdd / 2
    fall = average_current(corner, "nfet", sizes["delay_first"]["nfet"])
    rise = average_current(corner, "pfet", sizes["delay_second"]["pfet"])
    return caps["clk2_bar"] * half / fall + caps["clk2"] * half / rise


def average_current(corner, kind, size):
    """Drain current with the gate fully on while the drain swings from VDD to VDD/2."""
    return sum(corner.device(kind, size, corner.vdd, vds)["id"] for vds in (corner.vdd, 0.75 * corner.vdd, corner.vdd / 2)) / 3


def predict_delay(corner, sizes, caps, levels, calibration):
    """clk2 to the winner's output crossing VDD/2.

    The falling latch node first drops from its level at clk2 to the output
    inverter's switching point through M7 and Mt2, then the output pfet
    charges the load.
    """
    point = switching_point(corner, sizes)
    fall = max(levels["latch"] - point, 0.0)
    latch = corner.device("nfet", sizes["latch"]["nfet"], levels["latch"], levels["latch"] / 2)["id"]
    tail = corner.device("nfet", sizes["latch_tail"]["nfet"], corner.vdd, levels["latch"] / 2)["id"]
    latch_time = caps["latch"] * fall / in_series(latch, tail)

    # The output pfet reaches full drive only once its gate has fallen on to
    # ground, pulled by M7 whose gate has by then risen to VDD
    pulled = corner.device("nfet", sizes["latch"]["nfet"], corner.vdd, point / 2)["id"]
    ramp = caps["latch"] * min(point, levels["latch"]) / in_series(pulled, tail)
    output_time = caps["output"] * corner.vdd / 2 / average_current(corner, "pfet", sizes["output"]["pfet"]) + calibration["ramp_share"] * ramp
    return {"latch": latch_time, "output": output_time, "total": latch_time + output_time, "switching_point": point}


def in_series(first, second):
    """Current of two devices in series, each taken at the drive it would have alone."""
    return 1 / (1 / first + 1 / second)


def predict_sigma(corner, sizes, fit, calibration, vcm=None, ratio=1.0):
    """Offset sigma at the mismatch corner in V, by term.

    Away from the corner's own Vcm the switches' referral gain is the
    calibrated one times RATIO. The latch's gain stays, as the regression
    found it no lower at the ends.
    """
    vcm = corner.vcm if vcm is None else vcm
    pair = sizes["pair"]["nfet"]
    area = gate_area(pair)
    point = corner.device("nfet", pair, vcm - TAIL_V, 1.0, TAIL_V)
    overdrive = vcm - TAIL_V - point["vth"]
    threshold = fit[NFET]["avt"] * 1e-3 / math.sqrt(area)
    beta = fit[NFET]["abeta"] / 100 / math.sqrt(area) * max(overdrive, 0.0) / 2

    gain = calibration["switch_gain"] * (area / calibration["switch_gain_area_um2"]) ** calibration["switch_gain_exponent"]
    switch = fit[NFET]["avt"] * 1e-3 / math.sqrt(gate_area(sizes["switch"]["nfet"])) / (gain * ratio)
    latch_gain = calibration["latch_ratio"] * gain
    latch_n = fit[NFET]["avt"] * 1e-3 / math.sqrt(gate_area(sizes["latch"]["nfet"])) / latch_gain
    latch_p = fit[PFET]["avt"] * 1e-3 / math.sqrt(gate_area(sizes["latch"]["pfet"])) / latch_gain
    terms = {"pair_threshold": threshold, "pair_beta": beta, "switch": switch, "latch_nfet": latch_n, "latch_pfet": latch_p}
    total = math.sqrt(sum(value * value for value in terms.values()))
    return {"terms": terms, "total": total, "switch_gain": gain * ratio, "overdrive": overdrive}


def sigma_over_vcm(corner, sizes, fit, calibration):
    """Offset sigma at each end of the Vcm range, by the calibrated ratio of the switches' referral gain."""
    ends = calibration["over_vcm"]
    return {vcm: predict_sigma(corner, sizes, fit, calibration, vcm, ratio) for vcm, ratio in zip(ends["vcm"], ends["switch_gain_ratio"])}


def static_current(corner, sizes, caps, delay):
    """Supply current STATIC_TIME after clk2, from the winner's output pfet and the devices that stay off."""
    return settling_current(corner, sizes["output"]["pfet"], caps["output"], STATIC_TIME - delay) + leakage(corner, sizes)


# The static_current row reads the supply 5 ns after clk2 rises
STATIC_TIME = 5e-9


def settling_current(corner, pfet, load, time):
    """Current of an output pfet, its gate at ground, TIME after it has lifted its load to VDD/2.

    The time to each level is the integral of C dV / I over a grid that
    closes in on VDD geometrically, since the current falls with the pfet's
    drain-source voltage and the level approaches VDD exponentially.
    """
    key = ("settling", tuple(sorted(pfet.items())))
    if key not in corner.points:
        gaps = corner.vdd / 2 * np.logspace(0.0, -6.0, 241)
        corner.points[key] = (gaps, corner.currents("pfet", pfet, corner.vdd, gaps, 0.0))
    gaps, currents = corner.points[key]
    elapsed = np.concatenate(([0.0], np.cumsum(load * (gaps[:-1] - gaps[1:]) * (1 / currents[:-1] + 1 / currents[1:]) / 2)))
    if time <= 0:
        return float(currents[0])
    if time >= elapsed[-1]:
        return float(currents[-1])
    return float(np.interp(time, elapsed, currents))


def leakage(corner, sizes):
    """Supply current after a decision, from the devices that stay off across VDD."""
    vdd = corner.vdd
    off = [
        ("nfet", sizes["switch"]["nfet"]),
        ("nfet", sizes["latch"]["nfet"]),
        ("pfet", sizes["latch"]["pfet"]),
        ("nfet", sizes["output"]["nfet"]),
        ("pfet", sizes["output"]["pfet"]),
    ]
    return sum(corner.device(kind, size, 0.0, vdd)["id"] for kind, size in off)


def loser_peak(corner, sizes, latch):
    """Losing output where its inverter settles with its input held at the latch nodes' level at clk2.

    The latch nodes fall together until clk2, and the loser's node turns back
    up from there, so this reads high for an output that does not settle.
    """
    def excess(level):
        pull_down = corner.device("nfet", sizes["output"]["nfet"], latch, level)["id"]
        pull_up = corner.device("pfet", sizes["output"]["pfet"], corner.vdd - latch, corner.vdd - level)["id"]
        return pull_down - pull_up
    return crossing(excess, 0.0, corner.vdd, steps=16)


def reset_time(corner, sizes, caps, levels):
    """Time for a reset pfet to lift an emptied latch node to VDD and its drain to the precharge level.

    After an overload one side starts from ground. The pfet is taken at its
    average current over the first half of the swing.
    """
    charge = caps["latch"] * corner.vdd + caps["pre"] * levels["precharge"]
    return charge / average_current(corner, "pfet", sizes["reset"]["pfet"])


def predict(sizes, corners, design, fit, layout, ends):
    """Every predicted figure at every corner, at the corners' own Vcm and at each Vcm of ENDS."""
    results = {name: {} for name in ("delay", "t12", "energy", "delay_parts", "energy_parts", "levels",
                                     "delay_over_vcm", "energy_over_vcm", "loser_peak", "reset_time", "drain_drop", "static_current")}
    for name, corner in corners.items():
        caps = node_caps(corner, sizes, layout)
        t12 = predict_t12(corner, sizes, caps)
        results["t12"][name] = t12
        # Energy grows with Vcm, so the corner's own and the highest Vcm bound it
        at_vcm = {}
        for vcm in sorted({corner.vcm, *ends}):
            levels = discharge(corner, sizes, caps, t12, vcm)
            at_vcm[vcm] = {"levels": levels, "delay": predict_delay(corner, sizes, caps, levels, design["calibration"])}
            if vcm in (corner.vcm, max(ends)):
                at_vcm[vcm]["energy"] = energy.block_energy(corner, sizes, caps, levels, t12, vcm)
        static = max(static_current(corner, sizes, caps, point["delay"]["total"]) for point in at_vcm.values())
        results["static_current"][name] = static
        own = at_vcm[corner.vcm]
        results["delay"][name] = own["delay"]["total"]
        results["delay_parts"][name] = own["delay"]
        results["energy"][name] = own["energy"]["total"]
        results["energy_parts"][name] = own["energy"]
        results["levels"][name] = own["levels"]
        results["delay_over_vcm"][name] = max(point["delay"]["total"] for point in at_vcm.values())
        results["energy_over_vcm"][name] = max(point["energy"]["total"] for point in at_vcm.values() if "energy" in point)
        # The output rises as its input falls, so the lowest latch level gives the peak
        results["loser_peak"][name] = loser_peak(corner, sizes, min(point["levels"]["latch"] for point in at_vcm.values()))
        results["reset_time"][name] = reset_time(corner, sizes, caps, own["levels"])
        lowest = at_vcm[min(at_vcm)]["levels"]
        results["drain_drop"][name] = lowest["precharge"] - lowest["pre"]
    results["sigma"] = predict_sigma(corners[MISMATCH_CORNER], sizes, fit, design["calibration"])
    results["sigma_over_vcm"] = sigma_over_vcm(corners[MISMATCH_CORNER], sizes, fit, design["calibration"])
    return results


# TRIM DAC AND BIAS
# A unit is a sink, a foot switch above it on the magnitude bit, and a
# cascode, with the half select below the sink. Sink and cascode share one
# gate, the IREF node, as a self-cascode. The bias cell's replica is the sink
# repeated and its cascode at IREF, without switches, whose drop of well
# under a millivolt at a fraction of a microampere is left out.

TRIM_GROUP_ORDER = ("dac_sink", "dac_foot", "dac_cascode", "dac_select", "bias_sink", "bias_decoupling")
TRIM_FIXED = ("dac_sink", "dac_foot", "dac_cascode", "dac_select", "bias_decoupling")


def scaled(size, factor):
    return {"width": size["width"] * factor, "length": size["length"], "fingers": 1}


def sink_level(corner, sink, cascode, gate):
    """Drain level of a self-cascode's sink where both devices carry the same current."""
    return crossing(lambda level: corner.device("nfet", sink, gate, level)["id"]
                    - corner.device("nfet", cascode, gate - level, gate - level, level)["id"], 0.0, gate, steps=20)


def trim_bias(corner, sizes, iref):
    """Gate level of the units, and the replica sink's drain level, at IREF."""
    units = sizes["bias_sink"]["nfet"]["fingers"]
    sink = sizes["bias_sink"]["nfet"]
    cascode = scaled(sizes["dac_cascode"]["nfet"], units)
    gate = crossing(lambda level: corner.device("nfet", sink, level, sink_level(corner, sink, cascode, level))["id"] - iref,
                    0.0, corner.vdd, steps=20)
    return {"bias": gate, "sink_drain": sink_level(corner, sink, cascode, gate)}


def unit_current(corner, sizes, bias, drain):
    """Current of one unit with its cascode drain at DRAIN."""
    sink = sizes["dac_sink"]["nfet"]
    cascode = sizes["dac_cascode"]["nfet"]
    gate = bias["bias"]

    def through_cascode(source):
        return corner.device("nfet", cascode, gate - source, drain - source, source)["id"]

    source = crossing(lambda level: corner.device("nfet", sink, gate, level)["id"] - through_cascode(level), 0.0, min(drain, gate), steps=20)
    return through_cascode(source)


def headroom(corner, sizes, bias, top):
    """Lowest drain level at which a unit keeps all but HEADROOM_LOSS of its current at TOP."""
    full = unit_current(corner, sizes, bias, top)
    floor = crossing(lambda drain: unit_current(corner, sizes, bias, drain) - (1 - HEADROOM_LOSS) * full, 0.0, top, steps=12)
    return floor, full


def trim_sizes(design, cascode_width, units):
    sizes = {group: dict(design["fixed"][group]) for group in TRIM_FIXED}
    sizes["dac_cascode"] = {"nfet": dict(sizes["dac_cascode"]["nfet"], width=cascode_width)}
    sizes["bias_sink"] = {"nfet": dict(sizes["dac_sink"]["nfet"], fingers=units)}
    for group, kinds in sizes.items():
        for kind, size in kinds.items():
            check_size(group, kind, size)
    return sizes


def predict_trim(corner, sizes, iref, top):
    bias = trim_bias(corner, sizes, iref)
    floor, full = headroom(corner, sizes, bias, top)
    return {**bias, "unit_current": full, "headroom": floor}


def size_trim(design, corners):
    """Reference fingers for the LSB, and the narrowest cascode that holds the units down to the drain floor."""
    trim = design["trim"]
    iref = design["reserve"]["iref_ua"] * 1e-6
    per_ua = design["calibration"]["dac_mv_per_ua"]
    units = max(1, round(iref * 1e6 * per_ua / trim["lsb_mv"]))

    # The cascodes of a half sit on its drain at every code, and energy binds,
    # so the narrowest width that holds the floor wins
    tried = []
    for width in sorted(trim["cascode_widths"]):
        sizes = trim_sizes(design, width, units)
        points = {name: predict_trim(corner, sizes, iref, trim["precharge_v"]) for name, corner in corners.items()}
        worst_floor = max(point["headroom"] for point in points.values())
        tried.append((sizes, points, worst_floor))
        if worst_floor <= trim["drain_floor_v"]:
            break
    else:
        sizes, points, worst_floor = min(tried, key=lambda entry: entry[2])
        raise SizerError(f"no cascode width holds the units down to {trim['drain_floor_v']} V; the best, "
                         f"{sizes['dac_cascode']['nfet']['width']:g} um, reaches {worst_floor:.2f} V")

    # At full scale the units draw from VDD through the reset phase. What they
    # take in evaluation the pair would have taken from the emptied drains.
    # Each drain also carries fifteen units of cascode at every code, charged
    # to the precharge level in every period.
    cascodes = scaled(sizes["dac_cascode"]["nfet"], FULL_SCALE)
    dac_energy = {name: FULL_SCALE * points[name]["unit_current"] * corner.vdd * 0.5 / corner.fclk
                  + 2 * drain_cap(corner, "nfet", cascodes) * trim["precharge_v"] * corner.vdd
                  for name, corner in corners.items()}
    return {"sizes": sizes, "points": points, "units": units, "dac_energy": dac_energy}


def predict_lsb(trim, corners, pair, calibration):
    """LSB in mV at each corner, the calibrated LSB at the mismatch corner scaled by the pair's gm."""
    def gm(corner):
        return corner.device("nfet", pair, corner.vcm - TAIL_V, 1.0, TAIL_V)["gm"]
    reference = gm(corners[MISMATCH_CORNER])
    return {name: calibration["dac_mv_per_ua"] * trim["points"][name]["unit_current"] * 1e6 * reference / gm(corner)
            for name, corner in corners.items()}


# CHOICE


def judge(results, spec, own, design, dac_energy):
    """Predicted worst of each row against its limit with our margin, as a share of the allowed figure."""
    rows = spec["rows"]
    margin = design["margin"]

    def tile(energies):
        return worst({name: value * 1e12 + reserve_pj(spec["corners"][name], design["reserve"]) + dac_energy[name] * 1e12
                      for name, value in energies.items()})[1]

    half_periods = {name: 0.5 / float(corner["params"]["fclk"]) for name, corner in spec["corners"].items()}
    # Our own row energy_over_vcm reads the core alone
    return {
        "offset_sigma": results["sigma"]["total"] * 1e3 / (design["target"]["offset_sigma_mv"] * margin["offset_sigma"]),
        "delay": worst(results["delay"])[1] * 1e9 / (rows["delay"]["max"] * margin["delay"]),
        "delay_over_vcm": worst(results["delay_over_vcm"])[1] * 1e9 / (own["delay_over_vcm"]["max"] * margin["delay"]),
        "energy": tile(results["energy"]) / (rows["energy"]["max"] * margin["energy"]),
        "energy_over_vcm": worst(results["energy_over_vcm"])[1] * 1e12 / (own["energy_over_vcm"]["max"] * margin["energy"]),
        "static_current": worst(results["static_current"])[1] * 1e9 / (rows["static_current"]["max"] * margin["static_current"]),
        "losing_output": worst(results["loser_peak"])[1] / (own["losing_output"]["max"] * margin["losing_output"]),
        "overload_recovery": worst({name: value / half_periods[name] for name, value in results["reset_time"].items()})[1]
        / margin["overload_recovery"],
        "drain_drop": design["target"]["drain_drop_v"] / max(least(results["drain_drop"])[1], 1e-9),
    }


def reserve_pj(corner, reserve):
    """Energy of one period that the IREF branch draws, which the energy row counts with the tile."""
    return reserve["iref_ua"] * 1e-6 * float(corner["vdd"]) / float(corner["params"]["fclk"]) * 1e12


def worst(values):
    """Corner and value of the greatest figure."""
    if not values:
        raise SizerError("no corners to pick the worst from")
    name = max(values, key=lambda key: (values[key], key))
    return name, values[name]


def least(values):
    """Corner and value of the smallest figure."""
    if not values:
        raise SizerError("no corners to pick the least from")
    name = min(values, key=lambda key: (values[key], key))
    return name, values[name]


class Search:
    """Coordinate-wise descent over each device's listed sizes, toward least energy with every row met.

    Every design is drawn by our generator, and its wiring comes from that
    drawing. Each design evaluated counts against the design file's budget,
    and a search that has not settled when the budget runs out fails.
    """

    def __init__(self, spec, own, design, fit, corners, dac_energy):
        self.spec, self.own, self.design, self.fit = spec, own, design, fit
        self.corners, self.dac_energy = corners, dac_energy
        self.space = design["coordinates"]
        self.budget = design["search"]["evaluations"]
        self.ends = sorted({min(row["at"]["vcm"]) for row in own.values()} | {max(row["at"]["vcm"]) for row in own.values()})
        self.seen = {}
        try:
            self.technology = wiring.read_technology()
        except wiring.WiringError as error:
            raise SizerError(str(error)) from None

    def evaluate(self, state):
        if state not in self.seen:
            if len(self.seen) >= self.budget:
                raise SizerError(f"the search did not settle within {self.budget} evaluations")
            sizes = sizes_of(self.space, state)
            try:
                layout = layout_parasitics(sizes, self.technology)
            except DrawingRefused as error:
                self.seen[state] = {"state": state, "sizes": sizes, "refusal": str(error)}
                return self.seen[state]
            results = predict(sizes, self.corners, self.design, self.fit, layout, self.ends)
            shares = judge(results, self.spec, self.own, self.design, self.dac_energy)
            self.seen[state] = {"state": state, "sizes": sizes, "results": results, "shares": shares, "refusal": None,
                                "energy": worst(results["energy"])[1], "area": sum(gate_area(size) for kinds in sizes.values()
                                                                                     for size in kinds.values())}
        return self.seen[state]

    def score(self, entry):
        """Designs that meet every row first, by least energy at the worst corner, then the rest by their worst share."""
        if entry["refusal"] is not None:
            return (2, 0.0, 0.0)
        share = max(entry["shares"].values())
        if share <= 1.0:
            return (0, entry["energy"], entry["area"])
        return (1, share, entry["energy"])

    def run(self):
        # From the largest listed size of every device
        state = tuple(len(options) - 1 for _, options in self.space)
        sweeps = 0
        while True:
            sweeps += 1
            changed = False
            for index, (_, options) in enumerate(self.space):
                best = state
                for option in range(len(options)):
                    trial = state[:index] + (option,) + state[index + 1:]
                    if self.score(self.evaluate(trial)) < self.score(self.evaluate(best)):
                        best = trial
                if best != state:
                    state, changed = best, True
            if not changed:
                break
        chosen = self.evaluate(state)
        if chosen["refusal"] is not None or max(chosen["shares"].values()) > 1.0:
            detail = chosen["refusal"] or ", ".join(f"{row} {share:.2f}" for row, share in chosen["shares"].items())
            raise SizerError(f"no listed design meets every row; the search settled on one with {detail}")
        return {"entry": chosen, "sweeps": sweeps, "reasons": self.reasons(state)}

    def reasons(self, state):
        """For each device, the row that stops the next size down, and what the next sizes down and up would do."""
        chosen = self.evaluate(state)
        reasons = []
        for index, ((group, kind), options) in enumerate(self.space):
            neighbours = {}
            for step, option in (("down", state[index] - 1), ("up", state[index] + 1)):
                if 0 <= option < len(options):
                    entry = self.evaluate(state[:index] + (option,) + state[index + 1:])
                    neighbours[step] = {"size": options[option], **self.change(chosen, entry)}
            if len(options) == 1:
                binding = "only size listed"
            elif "down" not in neighbours:
                binding = "least size listed"
            elif neighbours["down"]["refusal"]:
                binding = "drawing"
            elif neighbours["down"]["broken"]:
                binding = max(neighbours["down"]["broken"], key=lambda row: (neighbours["down"]["broken"][row], row))
            else:
                binding = "energy"
            reasons.append({"group": group, "kind": kind, "size": options[state[index]], "binding": binding, **neighbours})
        return reasons

    def change(self, chosen, entry):
        if entry["refusal"] is not None:
            return {"refusal": entry["refusal"], "energy_pj": None, "broken": {}}
        broken = {row: share for row, share in entry["shares"].items() if share > 1.0}
        return {"refusal": None, "energy_pj": (entry["energy"] - chosen["energy"]) * 1e12, "broken": broken}


class DrawingRefused(Exception):
    pass


def draw(sizes):
    """Our layout generator's netlist and drawing of crivo_core with these sizes."""
    netlist = reading.parse_netlist(render("crivo_core.spice.j2", sizes, "sizer candidate"), "crivo_core")
    try:
        return netlist, core.build(netlist)
    except ValueError as error:
        raise DrawingRefused(str(error)) from None


# Nets of the drawing behind each switching net of node_caps. A net drawn
# twice, one a side, takes the greater side.
WIRED_NETS = {
    "clk_bar": ("clk_bar",),
    "clk1": ("clk1",),
    "clk2_bar": ("clk2_bar",),
    "clk2": ("clk2",),
    "pre": ("pre_minus", "pre_plus"),
    "latch": ("latch_minus", "latch_plus"),
    "tail": ("tail",),
    "latch_tail": ("latch_tail",),
    "output": ("OUTP", "OUTN"),
}


def layout_parasitics(sizes, technology=None):
    """Wiring in F of each net of our generator's drawing at these sizes, and the strips drawn on each net.

    A strip is its device kind, junction area in um2, perimeter in um and
    the width of its finger.
    """
    netlist, layout = draw(sizes)
    try:
        found = wiring.net_capacitance(layout, technology=technology)
        strips = cell.placed_junctions(netlist, layout.groups.values())
    except wiring.WiringError as error:
        raise SizerError(f"wiring of the drawn core: {error}") from None
    missing = sorted(net for nets in WIRED_NETS.values() for net in nets if net not in found)
    if missing:
        raise SizerError(f"the drawn core has no net {', '.join(missing)}")
    on_nets = {}
    for instances in netlist.devices.values():
        for item in instances:
            junction = strips["X" + item.name]
            for net, area, perimeter in ((item.drain, junction.drain_area, junction.drain_perimeter),
                                         (item.source, junction.source_area, junction.source_perimeter)):
                on_nets.setdefault(net, []).append((item.kind, area, perimeter, item.width / 1000))
    return {"wiring": found, "strips": on_nets}


# OUTPUT


def write_files(texts):
    """Each text to its path, folders made as needed."""
    for path, text in texts.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


def design_text(sizes, source, order=GROUP_ORDER, generator="crivo.sizer"):
    lines = [
        f"# Generated by {generator} from {source}; edit that file and run make size, not this one.",
        "# Width is per finger, in um. A device of n fingers is n repeated instances.",
    ]
    for group in order:
        lines += ["", f"[{group}]"]
        for kind in ("nfet", "pfet", "resistor"):
            if kind in sizes[group]:
                size = sizes[group][kind]
                fingers = f", fingers = {size['fingers']}" if kind != "resistor" else ""
                lines.append(f"{kind} = {{width = {size['width']:g}, length = {size['length']:g}{fingers}}}")
    return "\n".join(lines) + "\n"


def within(value, limit):
    return value <= limit


def size_text(size):
    return f"{size['fingers']} x {size['width']:g} um x {size['length']:g} um"


def neighbour_text(neighbour):
    if neighbour is None:
        return "none listed"
    text = f"{size_text(neighbour['size'])}: "
    if neighbour["refusal"]:
        return text + "not drawable"
    text += f"{neighbour['energy_pj'] * 1e3:+.1f} fJ"
    if neighbour["broken"]:
        text += ", past " + ", ".join(f"{row} {share:.2f}" for row, share in sorted(neighbour["broken"].items()))
    return text


def report(choice, design):
    entry = choice["entry"]
    results = entry["results"]
    sigma = results["sigma"]
    lines = [f"{len(choice['reasons'])} devices searched in {choice['sweeps']} sweeps, "
             f"{choice['evaluations']} of {design['search']['evaluations']} evaluations"]
    lines.append("device            size                      binds               next down / next up")
    for reason in choice["reasons"]:
        lines.append(f"{reason['group'] + '.' + reason['kind']:17s} {size_text(reason['size']):25s} {reason['binding']:19s} "
                     f"{neighbour_text(reason.get('down'))} / {neighbour_text(reason.get('up'))}")
    for refusal in choice["refusals"]:
        lines.append(f"  passed over {refusal['device']} of {size_text(refusal['size'])} and others like it, not drawable: {refusal['refusal']}")
    lines.append(f"offset sigma at {MISMATCH_CORNER}: {sigma['total'] * 1e3:.2f} mV (target {design['target']['offset_sigma_mv']:g})")
    for term, value in sigma["terms"].items():
        lines.append(f"  {term:16s} {value * 1e3:6.2f} mV")
    lines.append(f"  switch referral gain {sigma['switch_gain']:.2f}")
    limit = choice["offset_limit_mv"]
    for vcm, end in results["sigma_over_vcm"].items():
        terms = ", ".join(f"{term} {value * 1e3:.2f}" for term, value in end["terms"].items())
        verdict = "within" if within(end["total"] * 1e3, limit) else "past"
        lines.append(f"offset sigma at Vcm {vcm:g} V: {end['total'] * 1e3:.2f} mV, {verdict} the offset row's {limit:g} mV "
                     f"(switch gain {end['switch_gain']:.2f}; {terms} mV)")
    lines.append("corner    t12_ns  delay_ns  latch_ns  output_ns  energy_pj  clock  delay  reset  pull_up  output  worst_vcm_ns  worst_vcm_pj  loser_v  reset_ns  drop_v  static_na")
    for name in results["delay"]:
        parts = results["energy_parts"][name]
        delay = results["delay_parts"][name]
        lines.append(f"{name:8s} {results['t12'][name] * 1e9:7.3f} {results['delay'][name] * 1e9:9.3f} {delay['latch'] * 1e9:9.3f} "
                     f"{delay['output'] * 1e9:10.3f} {results['energy'][name] * 1e12:10.3f} {parts['clock_buffer'] * 1e12:6.3f} "
                     f"{parts['delay_line'] * 1e12:6.3f} {parts['reset'] * 1e12:6.3f} {parts['pull_ups'] * 1e12:8.3f} {parts['output'] * 1e12:7.3f} "
                     f"{results['delay_over_vcm'][name] * 1e9:13.3f} {results['energy_over_vcm'][name] * 1e12:13.3f} "
                     f"{results['loser_peak'][name]:8.3f} {results['reset_time'][name] * 1e9:9.3f} {results['drain_drop'][name]:7.3f} "
                     f"{results['static_current'][name] * 1e9:10.2f}")
    lines.append("share of each allowed figure: " + ", ".join(f"{row} {share:.2f}" for row, share in entry["shares"].items()))
    trim = choice["trim"]
    lines.append(f"trim DAC: reference of {trim['units']} sinks, cascode width {trim['sizes']['dac_cascode']['nfet']['width']:g} um, "
                 f"full scale {FULL_SCALE} units a half covers {trim['coverage_mv']:.2f} mV against {trim['needed_mv']:.2f} mV")
    lines.append("corner    unit_ua  lsb_mv  bias_v  sink_v  headroom_v  dac_pj")
    for name, point in trim["points"].items():
        lines.append(f"{name:8s} {point['unit_current'] * 1e6:8.4f} {trim['lsb'][name]:7.3f} {point['bias']:7.3f} "
                     f"{point['sink_drain']:7.3f} {point['headroom']:11.3f} {trim['dac_energy'][name] * 1e12:7.3f}")
    return "\n".join(lines)


def predictions(choice, design_path):
    entry = choice["entry"]
    results = entry["results"]
    return {
        "generated_by": "crivo.sizer",
        "design": str(design_path),
        "evaluations": choice["evaluations"],
        "sweeps": choice["sweeps"],
        "devices": choice["reasons"],
        "passed_over": choice["refusals"],
        "shares": entry["shares"],
        "sizes": entry["sizes"],
        "predictions": {
            "offset_sigma": {MISMATCH_CORNER: results["sigma"]["total"] * 1e3},
            "delay": {name: value * 1e9 for name, value in results["delay"].items()},
            "energy": {name: value * 1e12 for name, value in results["energy"].items()},
            "t12": {name: value * 1e9 for name, value in results["t12"].items()},
            "static_current": {name: value * 1e9 for name, value in results["static_current"].items()},
            "delay_over_vcm": {name: value * 1e9 for name, value in results["delay_over_vcm"].items()},
            "energy_over_vcm": {name: value * 1e12 for name, value in results["energy_over_vcm"].items()},
            "loser_peak_v": dict(results["loser_peak"]),
            "reset_ns": {name: value * 1e9 for name, value in results["reset_time"].items()},
            "drain_drop_v": dict(results["drain_drop"]),
        },
        "offset_terms_mv": {term: value * 1e3 for term, value in results["sigma"]["terms"].items()},
        "offset_over_vcm": {f"{vcm:g}": {"sigma_mv": end["total"] * 1e3, "switch_gain": end["switch_gain"],
                                         "terms_mv": {term: value * 1e3 for term, value in end["terms"].items()}}
                            for vcm, end in results["sigma_over_vcm"].items()},
        "energy_parts_pj": {name: {part: float(value) * 1e12 for part, value in parts.items()} for name, parts in results["energy_parts"].items()},
        "delay_parts_ns": {name: {part: value * 1e9 for part, value in parts.items() if part != "switching_point"} for name, parts in results["delay_parts"].items()},
        "trim": {
            "sizes": choice["trim"]["sizes"],
            "reference_units": choice["trim"]["units"],
            "unit_current_ua": {name: point["unit_current"] * 1e6 for name, point in choice["trim"]["points"].items()},
            "lsb_mv": choice["trim"]["lsb"],
            "headroom_v": {name: point["headroom"] for name, point in choice["trim"]["points"].items()},
            "bias_v": {name: {key: point[key] for key in ("bias", "sink_drain")} for name, point in choice["trim"]["points"].items()},
            "dac_energy_pj": {name: value * 1e12 for name, value in choice["trim"]["dac_energy"].items()},
            "coverage_mv": choice["trim"]["coverage_mv"],
            "needed_mv": choice["trim"]["needed_mv"],
        },
    }


def choose(spec, own, design, fit, corners, dac_energy):
    """The search's design, with the reasons for each size and the designs the generator refused."""
    search = Search(spec, own, design, fit, corners, dac_energy)
    choice = search.run()
    refusals = {}
    for entry in search.seen.values():
        if entry["refusal"] is None:
            continue
        chosen = choice["entry"]["state"]
        changed = [index for index, (old, new) in enumerate(zip(chosen, entry["state"])) if old != new]
        (group, kind), options = search.space[changed[0]] if changed else search.space[0]
        device = f"{group}.{kind}"
        key = (device, entry["refusal"])
        if key not in refusals:
            size = options[entry["state"][changed[0]]] if changed else options[0]
            refusals[key] = {"device": device, "size": size, "refusal": entry["refusal"]}
    choice["refusals"] = list(refusals.values())
    choice["evaluations"] = len(search.seen)
    choice["offset_limit_mv"] = spec["rows"]["offset_sigma"]["max"]
    return choice


def load_corners(spec, directory):
    return {name: Corner(name, corner, directory) for name, corner in spec["corners"].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size crivo_core from the specification, the gm/ID tables and the Pelgrom fit")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--rows", default=str(OWN_ROWS), help="signoff configuration with our own rows")
    parser.add_argument("--tables", default=str(tables.TABLES))
    parser.add_argument("--pelgrom", default=str(PELGROM))
    parser.add_argument("--output", required=True, help="sizes of crivo_core, TOML")
    parser.add_argument("--trim-output", required=True, help="sizes of the trim DAC and bias, TOML")
    parser.add_argument("--predictions", required=True, help="predictions, JSON")
    args = parser.parse_args(argv)

    try:
        spec = specification(args.limits)
        own = own_rows(args.rows)
        design = design_choices(args.design)
        fit = mismatch(args.pelgrom)
        corners = load_corners(spec, args.tables)
        trim = size_trim(design, corners)
        choice = choose(spec, own, design, fit, corners, trim["dac_energy"])
        sizes = choice["entry"]["sizes"]
        trim["lsb"] = predict_lsb(trim, corners, sizes["pair"]["nfet"], design["calibration"])
        trim["coverage_mv"] = FULL_SCALE * trim["lsb"][MISMATCH_CORNER]
        trim["needed_mv"] = design["trim"]["systematic_mv"] + 3 * choice["entry"]["results"]["sigma"]["total"] * 1e3
        if trim["coverage_mv"] < trim["needed_mv"]:
            raise SizerError(f"{FULL_SCALE} LSB cover {trim['coverage_mv']:.2f} mV, under the systematic offset plus three sigma, {trim['needed_mv']:.2f} mV")
        choice["trim"] = trim
    except (SizerError, SizeError, tables.TableError, junctions.JunctionError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1

    print(report(choice, design))
    write_files({
        args.output: design_text(sizes, args.design),
        args.trim_output: design_text(trim["sizes"], args.design, TRIM_GROUP_ORDER),
        args.predictions: json.dumps(predictions(choice, args.design), indent=1) + "\n",
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
