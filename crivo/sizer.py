import argparse
import itertools
import json
import math
import sys
import tempfile
import tomllib
from pathlib import Path

from crivo import spice, tables
from crivo.layout import core
from crivo.netlist import MIN_LENGTH, MIN_WIDTH, SizeError, check_size, render

DESIGN = Path("design/crivo_sizer.toml")
LIMITS = Path("signoff/comparator.limits.toml")
PELGROM = Path("build/tables/pelgrom.json")
NFET, PFET = spice.DEVICES
MISMATCH_CORNER = "tt_27"
STATIC_CORNER = "ff_125"

# Common-mode discharge of one evaluation, in steps of the clk1 to clk2 time
STEPS = 40

# Pair tail for the pair's gm and overdrive in the offset and LSB models. The
# drain discharge solves the tail from Mt1's current instead.
TAIL_V = 0.15

GROUP_ORDER = ("clock_in", "clock_drive", "delay_first", "delay_second", "tail", "pair", "pair_dummy",
               "switch", "equaliser", "latch", "reset", "latch_tail", "output")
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
    if MISMATCH_CORNER not in corners or STATIC_CORNER not in corners:
        raise SizerError(f"{path}: corners {MISMATCH_CORNER} and {STATIC_CORNER} are needed")
    for name, corner in corners.items():
        missing = [key for key in ("fclk", "cload", "vcm") if key not in corner.get("params", {})]
        if "vdd" not in corner or missing:
            raise SizerError(f"{path}: corner {name} lacks {', '.join(missing or ['vdd'])}")
    return {"corners": corners, "rows": rows}


def design_choices(path=DESIGN):
    design = read_toml(path, "design file")
    for section in ("target", "margin", "reserve", "search", "wiring_ff", "calibration", "fixed", "trim"):
        if section not in design:
            raise SizerError(f"{path}: section [{section}] is missing")
    for group, kinds in design["fixed"].items():
        for kind, size in kinds.items():
            try:
                check_size(group, kind, size)
            except SizeError as error:
                raise SizerError(f"{path}: {error}") from None
    missing = (set(GROUP_ORDER) | set(TRIM_FIXED)) - set(design["fixed"]) - {"pair", "pair_dummy"}
    if missing:
        raise SizerError(f"{path}: no fixed size for {', '.join(sorted(missing))}")
    for share in design["margin"].values():
        if not 0 < share <= 1:
            raise SizerError(f"{path}: margin {share} is not a share between 0 and 1")
    for key in ("lsb_mv", "systematic_mv", "precharge_v", "drain_floor_v"):
        value = design["trim"].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizerError(f"{path}: [trim] {key} {value!r} is not a positive number")
    if not design["trim"].get("cascode_widths"):
        raise SizerError(f"{path}: [trim] cascode_widths is missing or empty")
    ends = design["calibration"].get("over_vcm")
    if not isinstance(ends, dict) or not isinstance(ends.get("vcm"), list) or not isinstance(ends.get("switch_gain_ratio"), list):
        raise SizerError(f"{path}: [calibration.over_vcm] needs lists vcm and switch_gain_ratio")
    if not ends["vcm"] or len(ends["vcm"]) != len(ends["switch_gain_ratio"]):
        raise SizerError(f"{path}: [calibration.over_vcm] needs one switch_gain_ratio for each vcm")
    for value in ends["vcm"] + ends["switch_gain_ratio"]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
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


# SHAPES


def pair_shapes(area, search):
    """Pairs of a gate area a side inside the model bins, fewest fingers first."""
    shapes = []
    for fingers in sorted(search["fingers"]):
        for length in search["lengths"]:
            width = area / fingers / length
            if width >= MIN_WIDTH and length >= MIN_LENGTH:
                shapes.append({"width": round(width, 3), "length": length, "fingers": fingers})
    return shapes


def candidates(search):
    for width, length, fingers in itertools.product(search["widths"], search["lengths"], search["fingers"]):
        yield {"width": width, "length": length, "fingers": fingers}


def sizes_with_pair(design, pair):
    sizes = {group: dict(kinds) for group, kinds in design["fixed"].items() if group in GROUP_ORDER}
    sizes["pair"] = {"nfet": dict(pair)}
    sizes["pair_dummy"] = {"nfet": {"width": pair["width"], "length": pair["length"], "fingers": 1}}
    for group, kinds in sizes.items():
        for kind, size in kinds.items():
            check_size(group, kind, size)
    return sizes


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
    """The table's cdd, whose finger carries a drain strip like the generator's."""
    return corner.device(kind, size, corner.vdd / 2, corner.vdd / 2)["cdd"]


def inverter_gate(corner, sizes, group):
    return gate_cap(corner, "nfet", sizes[group]["nfet"]) + gate_cap(corner, "pfet", sizes[group]["pfet"])


def inverter_drain(corner, sizes, group):
    return drain_cap(corner, "nfet", sizes[group]["nfet"]) + drain_cap(corner, "pfet", sizes[group]["pfet"])


# NODES


def node_caps(corner, sizes, design):
    """Capacitance of each switching net in F, one side for pre and latch."""
    wire = {net: value * 1e-15 for net, value in design["wiring_ff"].items()}
    s = sizes
    caps = {
        "clk_bar": inverter_gate(corner, s, "clock_drive") + inverter_drain(corner, s, "clock_in") + wire["clk_bar"],
        "clk1": (inverter_gate(corner, s, "delay_first") + gate_cap(corner, "nfet", s["tail"]["nfet"])
                 + 2 * gate_cap(corner, "pfet", s["reset"]["pfet"]) + gate_cap(corner, "pfet", s["equaliser"]["pfet"])
                 + inverter_drain(corner, s, "clock_drive") + wire["clk1"]),
        "clk2_bar": inverter_gate(corner, s, "delay_second") + inverter_drain(corner, s, "delay_first") + wire["clk2_bar"],
        "clk2": gate_cap(corner, "nfet", s["latch_tail"]["nfet"]) + inverter_drain(corner, s, "delay_second") + wire["clk2"],
        "pre": (drain_cap(corner, "nfet", s["pair"]["nfet"]) + drain_cap(corner, "nfet", s["switch"]["nfet"])
                + drain_cap(corner, "pfet", s["equaliser"]["pfet"]) + wire["pre"]),
        "latch": (drain_cap(corner, "nfet", s["switch"]["nfet"]) + drain_cap(corner, "pfet", s["latch"]["pfet"])
                  + drain_cap(corner, "nfet", s["latch"]["nfet"]) + drain_cap(corner, "pfet", s["reset"]["pfet"])
                  + gate_cap(corner, "nfet", s["switch"]["nfet"]) + gate_cap(corner, "pfet", s["latch"]["pfet"])
                  + gate_cap(corner, "nfet", s["latch"]["nfet"]) + inverter_gate(corner, s, "output") + wire["latch"]),
        "tail": (2 * drain_cap(corner, "nfet", s["pair"]["nfet"]) + 2 * drain_cap(corner, "nfet", s["pair_dummy"]["nfet"])
                 + drain_cap(corner, "nfet", s["tail"]["nfet"]) + wire["tail"]),
        "latch_tail": 2 * drain_cap(corner, "nfet", s["latch"]["nfet"]) + drain_cap(corner, "nfet", s["latch_tail"]["nfet"]) + wire["latch_tail"],
        "output": corner.cload + inverter_drain(corner, s, "output") + wire["output"],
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


def discharge(corner, sizes, caps, t12):
    """Preamp drain and latch node levels when clk2 rises.

    The pair empties each drain and, through its switch, the latch node above
    it, which stays one switch gate-source voltage higher.
    """
    pair = sizes["pair"]["nfet"]
    switch = sizes["switch"]["nfet"]
    start = precharge(corner, sizes)
    pre = start
    step = t12 / STEPS
    for _ in range(STEPS):
        current = pair_current(corner, sizes, pre)
        pre = max(pre - current * step / (caps["pre"] + caps["latch"]), 0.0)
    current = pair_current(corner, sizes, pre)
    latch = min(pre + switch_voltage(corner, switch, current, pre), corner.vdd)
    return {"pre": pre, "latch": latch, "precharge": start}


def pair_current(corner, sizes, pre):
    """Current of one side of the pair with both drains at PRE, where Mt1 carries both sides."""
    pair = sizes["pair"]["nfet"]

    def excess(tail):
        return corner.device("nfet", sizes["tail"]["nfet"], corner.vdd, tail)["id"] - 2 * corner.device("nfet", pair, corner.vcm - tail, pre - tail, tail)["id"]

    tail = crossing(excess, 0.0, min(pre, corner.vcm), steps=20)
    return corner.device("nfet", pair, corner.vcm - tail, pre - tail, tail)["id"]


def switch_voltage(corner, switch, current, source):
    """Gate-source voltage of a switch that carries a current with its gate at its drain's level."""
    return crossing(lambda vgs: corner.device("nfet", switch, vgs, vgs, source)["id"] - current, 0.0, corner.vdd - source)


def switching_point(corner, sizes):
    """Input level at which the output inverter's two devices carry equal current."""
    def excess(level):
        pull_down = corner.device("nfet", sizes["output"]["nfet"], level, corner.vdd / 2)["id"]
        pull_up = corner.device("pfet", sizes["output"]["pfet"], corner.vdd - level, corner.vdd / 2)["id"]
        return pull_down - pull_up
    return crossing(excess, 0.0, corner.vdd)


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


def predict_energy(corner, sizes, caps, levels):
    """Supply energy of one period in J, by block."""
    vdd = corner.vdd
    clock = vdd * vdd * (caps["clk_bar"] + caps["clk1"] + caps["clk2_bar"] + caps["clk2"])

    # Both drains empty every evaluation, and the tail is lifted again in reset
    tail_level = max(corner.vcm - corner.device("nfet", sizes["pair"]["nfet"], 1.0, 0.05, 0.75)["vth"], 0.0)
    preamp = vdd * (2 * caps["pre"] * levels["precharge"] + caps["tail"] * tail_level)

    # The losing node falls to ground, the other returns from its level at clk2
    latch_tail_level = levels["precharge"]
    latch = vdd * (caps["latch"] * (2 * vdd - levels["latch"]) + caps["latch_tail"] * latch_tail_level)

    output = vdd * vdd * caps["output"]
    return {"clock": clock, "preamp": preamp, "latch": latch, "output": output, "total": clock + preamp + latch + output}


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


def predict(sizes, corners, design, fit):
    results = {"delay": {}, "t12": {}, "energy": {}, "delay_parts": {}, "energy_parts": {}, "levels": {}}
    for name, corner in corners.items():
        caps = node_caps(corner, sizes, design)
        t12 = predict_t12(corner, sizes, caps)
        levels = discharge(corner, sizes, caps, t12)
        delay = predict_delay(corner, sizes, caps, levels, design["calibration"])
        energy = predict_energy(corner, sizes, caps, levels)
        results["t12"][name] = t12
        results["delay"][name] = delay["total"]
        results["delay_parts"][name] = delay
        results["energy"][name] = energy["total"]
        results["energy_parts"][name] = energy
        results["levels"][name] = levels
    results["sigma"] = predict_sigma(corners[MISMATCH_CORNER], sizes, fit, design["calibration"])
    results["sigma_over_vcm"] = sigma_over_vcm(corners[MISMATCH_CORNER], sizes, fit, design["calibration"])
    results["static_current"] = leakage(corners[STATIC_CORNER], sizes)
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


def judge(results, spec, design, dac_energy):
    """Predicted worst of each row against its limit with our margin, as a share of the allowed figure."""
    rows = spec["rows"]
    margin = design["margin"]
    worst_delay = worst(results["delay"])
    tile_energy = {name: value * 1e12 + reserve_pj(spec["corners"][name], design["reserve"]) + dac_energy[name] * 1e12
                   for name, value in results["energy"].items()}
    worst_energy = worst(tile_energy)
    return {
        "offset_sigma": results["sigma"]["total"] * 1e3 / design["target"]["offset_sigma_mv"],
        "delay": worst_delay[1] * 1e9 / (rows["delay"]["max"] * margin["delay"]),
        "energy": worst_energy[1] / (rows["energy"]["max"] * margin["energy"]),
        "static_current": results["static_current"] * 1e9 / (rows["static_current"]["max"] * margin["static_current"]),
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


def choose(spec, design, fit, corners, dac_energy):
    """Least energy among the pairs that meet every row, and the row that binds."""
    tried = []
    for pair in candidates(design["search"]["pair"]):
        sizes = sizes_with_pair(design, pair)
        results = predict(sizes, corners, design, fit)
        shares = judge(results, spec, design, dac_energy)
        tried.append((pair, sizes, results, shares))
    meeting = [entry for entry in tried if max(entry[3].values()) <= 1.0]
    if not meeting:
        closest = min(tried, key=lambda entry: max(entry[3].values()))
        raise SizerError(f"no pair meets every row; closest {closest[0]} with shares {closest[3]}")
    meeting.sort(key=lambda entry: (worst(entry[2]["energy"])[1], gate_area(entry[0]), entry[0]["fingers"]))
    undrawn = []
    for entry in meeting:
        problem = drawing_problem(entry[1])
        if problem is None:
            break
        undrawn.append((entry[0], problem))
    else:
        raise SizerError(f"none of the {len(meeting)} pairs that meet every row can be drawn; the first refusal was {undrawn[0][1]}")
    pair, sizes, results, shares = entry

    # The binding row is the one that stops a smaller pair
    smaller = [entry for entry in tried if gate_area(entry[0]) < gate_area(pair) and worst(entry[2]["energy"])[1] < worst(results["energy"])[1]]
    binding = "energy"
    if smaller:
        blocked = {}
        for entry in smaller:
            for row, share in entry[3].items():
                if share > 1.0:
                    blocked[row] = blocked.get(row, 0) + 1
        binding = max(blocked, key=lambda row: (blocked[row], row)) if blocked else "energy"
    return {"pair": pair, "sizes": sizes, "results": results, "shares": shares, "binding": binding, "tried": len(tried),
            "meeting": len(meeting), "undrawn": undrawn, "offset_limit_mv": spec["rows"]["offset_sigma"]["max"]}


def drawing_problem(sizes):
    """Why our layout generator refuses these sizes, or None when it draws them."""
    with tempfile.TemporaryDirectory() as work:
        netlist = Path(work) / "crivo_core.spice"
        netlist.write_text(render("crivo_core.spice.j2", sizes, "sizer candidate"))
        try:
            core.build_core(netlist)
        except ValueError as error:
            return str(error)
    return None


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


def report(choice, design):
    results = choice["results"]
    sigma = results["sigma"]
    lines = [f"pair {choice['pair']['fingers']} x {choice['pair']['width']:g} um x {choice['pair']['length']:g} um a side, "
             f"{gate_area(choice['pair']):g} um2; {choice['meeting']} of {choice['tried']} pairs meet every row; binding row {choice['binding']}"]
    for pair, problem in choice["undrawn"]:
        lines.append(f"  passed over {pair['fingers']} x {pair['width']:g} um x {pair['length']:g} um, not drawable: {problem}")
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
    lines.append("corner    t12_ns  delay_ns  latch_ns  output_ns  energy_pj  clock  preamp  latch  output")
    for name in results["delay"]:
        parts = results["energy_parts"][name]
        delay = results["delay_parts"][name]
        lines.append(f"{name:8s} {results['t12'][name] * 1e9:7.3f} {results['delay'][name] * 1e9:9.3f} {delay['latch'] * 1e9:9.3f} "
                     f"{delay['output'] * 1e9:10.3f} {results['energy'][name] * 1e12:10.3f} {parts['clock'] * 1e12:6.3f} "
                     f"{parts['preamp'] * 1e12:7.3f} {parts['latch'] * 1e12:6.3f} {parts['output'] * 1e12:7.3f}")
    lines.append(f"supply current 5 ns after clk2 at {STATIC_CORNER}: {results['static_current'] * 1e9:.2f} nA")
    lines.append("share of each allowed figure: " + ", ".join(f"{row} {share:.2f}" for row, share in choice["shares"].items()))
    trim = choice["trim"]
    lines.append(f"trim DAC: reference of {trim['units']} sinks, cascode width {trim['sizes']['dac_cascode']['nfet']['width']:g} um, "
                 f"full scale {FULL_SCALE} units a half covers {trim['coverage_mv']:.2f} mV against {trim['needed_mv']:.2f} mV")
    lines.append("corner    unit_ua  lsb_mv  bias_v  sink_v  headroom_v  dac_pj")
    for name, point in trim["points"].items():
        lines.append(f"{name:8s} {point['unit_current'] * 1e6:8.4f} {trim['lsb'][name]:7.3f} {point['bias']:7.3f} "
                     f"{point['sink_drain']:7.3f} {point['headroom']:11.3f} {trim['dac_energy'][name] * 1e12:7.3f}")
    return "\n".join(lines)


def predictions(choice, design_path):
    results = choice["results"]
    return {
        "generated_by": "crivo.sizer",
        "design": str(design_path),
        "binding": choice["binding"],
        "passed_over": [{"pair": pair, "refusal": problem} for pair, problem in choice["undrawn"]],
        "shares": choice["shares"],
        "sizes": choice["sizes"],
        "predictions": {
            "offset_sigma": {MISMATCH_CORNER: results["sigma"]["total"] * 1e3},
            "delay": {name: value * 1e9 for name, value in results["delay"].items()},
            "energy": {name: value * 1e12 for name, value in results["energy"].items()},
            "t12": {name: value * 1e9 for name, value in results["t12"].items()},
            "static_current": {STATIC_CORNER: results["static_current"] * 1e9},
        },
        "offset_terms_mv": {term: value * 1e3 for term, value in results["sigma"]["terms"].items()},
        "offset_over_vcm": {f"{vcm:g}": {"sigma_mv": end["total"] * 1e3, "switch_gain": end["switch_gain"],
                                         "terms_mv": {term: value * 1e3 for term, value in end["terms"].items()}}
                            for vcm, end in results["sigma_over_vcm"].items()},
        "energy_parts_pj": {name: {part: value * 1e12 for part, value in parts.items()} for name, parts in results["energy_parts"].items()},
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


def load_corners(spec, directory):
    return {name: Corner(name, corner, directory) for name, corner in spec["corners"].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size crivo_core from the specification, the gm/ID tables and the Pelgrom fit")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--tables", default=str(tables.TABLES))
    parser.add_argument("--pelgrom", default=str(PELGROM))
    parser.add_argument("--output", required=True, help="sizes of crivo_core, TOML")
    parser.add_argument("--trim-output", required=True, help="sizes of the trim DAC and bias, TOML")
    parser.add_argument("--predictions", required=True, help="predictions, JSON")
    args = parser.parse_args(argv)

    try:
        spec = specification(args.limits)
        design = design_choices(args.design)
        fit = mismatch(args.pelgrom)
        corners = load_corners(spec, args.tables)
        trim = size_trim(design, corners)
        choice = choose(spec, design, fit, corners, trim["dac_energy"])
        trim["lsb"] = predict_lsb(trim, corners, choice["pair"], design["calibration"])
        trim["coverage_mv"] = FULL_SCALE * trim["lsb"][MISMATCH_CORNER]
        trim["needed_mv"] = design["trim"]["systematic_mv"] + 3 * choice["results"]["sigma"]["total"] * 1e3
        if trim["coverage_mv"] < trim["needed_mv"]:
            raise SizerError(f"{FULL_SCALE} LSB cover {trim['coverage_mv']:.2f} mV, under the systematic offset plus three sigma, {trim['needed_mv']:.2f} mV")
        choice["trim"] = trim
    except (SizerError, SizeError, tables.TableError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1

    print(report(choice, design))
    write_files({
        args.output: design_text(choice["sizes"], args.design),
        args.trim_output: design_text(trim["sizes"], args.design, TRIM_GROUP_ORDER),
        args.predictions: json.dumps(predictions(choice, args.design), indent=1) + "\n",
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
