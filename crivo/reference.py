import argparse
import json
import math
import sys

from crivo import sizer, tables
from crivo.netlist import MIN_RESISTOR_LENGTH, RESISTOR_WIDTHS, SizeError, check_resistor, check_size

GROUP_ORDER = ("reference_diode", "reference_source", "reference_resistor", "reference_mirror", "reference_output",
               "startup_capacitor", "startup_injector", "startup_sense")
FIXED = ("reference_mirror", "reference_output", "startup_capacitor", "startup_injector", "startup_sense")
ROW = "reference_current"

# RES_XHIGH_PO
# The kit's model of the resistor, read from models_resistors.spice: a body of
# sheet x leff / weff and two heads, each with its own temperature
# coefficients about 25 C. The poly CD shift of the ss and ff corners enters
# weff in um at 1e-8 and is left out.
# ngspice 45 applies the heads' coefficients but not the body's, whose value
# is an expression of its voltage, so the body is flat in temperature as
# simulated. We predict as simulated, and with the body's coefficients too.
SHEET_OHM = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING_WIDTH = 0.69
CROWDING = 0.0672
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
NOMINAL_TEMP = 25.0

# Loop currents searched for, in A
LOWEST_CURRENT = 1e-9
HIGHEST_CURRENT = 1e-4


class ReferenceError(Exception):
    pass


# RESISTOR


def body_tc1(sheet=SHEET_OHM):
    return -1.47e-3 - 5e-7 * sheet


def resistor_parts(width, temp, sheet=SHEET_OHM, body_tc=False):
    """Body resistance per um of effective length and resistance of one head, in ohms, at TEMP."""
    drawn = width - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width, 0.0)
    rise = temp - NOMINAL_TEMP
    body = sheet / drawn
    if body_tc:
        body *= 1 + body_tc1(sheet) * rise + BODY_TC2 * rise ** 2
    head = HEAD_OHM_UM / (drawn + HEAD_WIDTH) * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise ** 2)
    return body, head


def resistance(size, temp, sheet=SHEET_OHM, body_tc=False):
    body, head = resistor_parts(size["width"], temp, sheet, body_tc)
    return body * (size["length"] - LENGTH_LOSS) + 2 * head


def length_for(ohms, width, temp, step, sheet=SHEET_OHM):
    """Drawn length, on a grid of STEP um, nearest to a resistance at TEMP."""
    body, head = resistor_parts(width, temp, sheet)
    length = (ohms - 2 * head) / body + LENGTH_LOSS
    return round(round(length / step) * step, 6)


# LOOP


def gate_voltage(corner, kind, size, current, top):
    """Gate-source voltage of a diode-connected device that carries CURRENT."""
    return sizer.crossing(lambda vgs: corner.device(kind, size, vgs, vgs)["id"] - current, 0.0, top, steps=24)


def branch(corner, sizes, current, vdd):
    """Mirror gate, diode gate and diode current with CURRENT in the source branch."""
    mirror = sizes["reference_mirror"]["pfet"]
    diode = sizes["reference_diode"]["nfet"]
    gate_p = gate_voltage(corner, "pfet", mirror, current, vdd)

    # The diode's mirror device sits at a longer drain than the diode
    # connected one, so the two branch currents differ a little
    diode_current = current
    for _ in range(3):
        gate_n = gate_voltage(corner, "nfet", diode, diode_current, vdd)
        diode_current = corner.device("pfet", mirror, gate_p, vdd - gate_n)["id"]
    gate_n = gate_voltage(corner, "nfet", diode, diode_current, vdd)
    return gate_p, gate_n, diode_current


def source_current(corner, sizes, gate_p, gate_n, drop, vdd):
    return corner.device("nfet", sizes["reference_source"]["nfet"], gate_n - drop, vdd - gate_p - drop, drop)["id"]


def operating_point(corner, sizes, ohms, vdd, load_v):
    """Currents of the loop at one corner and supply, the running solution of the two."""
    def shortfall(exponent):
        current = 10 ** exponent
        gate_p, gate_n, _ = branch(corner, sizes, current, vdd)
        return current - source_current(corner, sizes, gate_p, gate_n, current * ohms, vdd)

    low, high = math.log10(LOWEST_CURRENT), math.log10(HIGHEST_CURRENT)
    if shortfall(low) >= 0 or shortfall(high) <= 0:
        raise ReferenceError(f"{corner.name}: the loop has no running solution between {LOWEST_CURRENT:g} and "
                             f"{HIGHEST_CURRENT:g} A with {ohms / 1e3:.2f} kOhm")
    current = 10 ** sizer.crossing(shortfall, low, high, steps=30)
    return currents(corner, sizes, current, vdd, load_v)


def currents(corner, sizes, current, vdd, load_v):
    gate_p, gate_n, diode_current = branch(corner, sizes, current, vdd)
    iref = corner.device("pfet", sizes["reference_output"]["pfet"], gate_p, vdd - load_v)["id"]
    return {"iref": iref, "supply": iref + current + diode_current, "source": current, "gate_p": vdd - gate_p, "gate_n": gate_n}


def resistor_for(corner, sizes, target, vdd, load_v):
    """Resistance that gives the target IREF at the design corner."""
    current = target
    for _ in range(4):
        gate_p, gate_n, _ = branch(corner, sizes, current, vdd)
        if source_current(corner, sizes, gate_p, gate_n, 0.0, vdd) <= current:
            raise ReferenceError(f"{corner.name}: the source device carries no more than the diode at "
                                 f"{current * 1e6:.3g} uA, so no resistor closes the loop")
        drop = sizer.crossing(lambda level: current - source_current(corner, sizes, gate_p, gate_n, level, vdd),
                              0.0, gate_n, steps=30)
        ohms = drop / current
        current *= target / currents(corner, sizes, current, vdd, load_v)["iref"]
    return ohms


# SHAPES


def candidate_sizes(design, ratio, width):
    search = design["search"]["reference"]
    unit = {"width": width, "length": search["length"], "fingers": search["fingers"]}
    sizes = {group: dict(design["fixed"][group]) for group in FIXED}
    sizes["reference_diode"] = {"nfet": unit}
    sizes["reference_source"] = {"nfet": dict(unit, fingers=unit["fingers"] * ratio)}
    for group, kinds in sizes.items():
        for kind, size in kinds.items():
            check_size(group, kind, size)
    return sizes


def spread(values):
    """Greatest over least of the corners' values."""
    if not values:
        raise ReferenceError("no corners to take the spread of")
    if min(values.values()) <= 0:
        raise ReferenceError(f"a corner's value is not positive: {values}")
    return max(values.values()) / min(values.values())


def predict(sizes, corners, temps, reference):
    """IREF, supply current and change per volt at every corner."""
    low, high = reference["supply_v"]
    results = {}
    for name, corner in corners.items():
        ohms = resistance(sizes["reference_resistor"]["resistor"], temps[name])
        nominal = operating_point(corner, sizes, ohms, corner.vdd, reference["load_v"])
        ends = [operating_point(corner, sizes, ohms, vdd, reference["load_v"])["iref"] for vdd in (low, high)]
        drifting = resistance(sizes["reference_resistor"]["resistor"], temps[name], body_tc=True)
        results[name] = {
            "iref_ua": nominal["iref"] * 1e6,
            "iref_body_tc_ua": operating_point(corner, sizes, drifting, corner.vdd, reference["load_v"])["iref"] * 1e6,
            "supply_ua": nominal["supply"] * 1e6,
            "per_volt_pct": (ends[1] - ends[0]) / (high - low) / nominal["iref"] * 100,
            "resistor_kohm": ohms / 1e3,
            "gate_p_v": nominal["gate_p"],
            "gate_n_v": nominal["gate_n"],
        }
    return results


def size_reference(design, corners, temps):
    """The resistor and source ratio of least spread over the corners, with the IREF of each corner."""
    reference = design["reference"]
    search = design["search"]["reference"]
    base = corners[reference["corner"]]
    target = reference["target_ua"] * 1e-6
    tried = []
    for ratio in search["ratios"]:
        for width in search["widths"]:
            sizes = candidate_sizes(design, ratio, width)
            ohms = resistor_for(base, sizes, target, base.vdd, reference["load_v"])
            length = length_for(ohms, reference["resistor_width"], temps[reference["corner"]], reference["length_step"])
            resistor = {"width": reference["resistor_width"], "length": length}
            if not MIN_RESISTOR_LENGTH <= length <= reference["longest_resistor"]:
                raise ReferenceError(f"ratio {ratio}, width {width:g} um: the resistor of {ohms / 1e3:.2f} kOhm is "
                                     f"{length:g} um long, outside {MIN_RESISTOR_LENGTH:g} to {reference['longest_resistor']:g} um")
            check_resistor("reference_resistor", resistor)
            sizes["reference_resistor"] = {"resistor": resistor}
            results = predict(sizes, corners, temps, reference)
            area = sum(size["width"] * size["length"] * size["fingers"] for group in ("reference_diode", "reference_source")
                       for size in sizes[group].values())
            tried.append({"ratio": ratio, "width": width, "sizes": sizes, "results": results, "area": area,
                          "spread": spread({name: point["iref_ua"] for name, point in results.items()})})
    if not tried:
        raise ReferenceError("[search.reference] holds no ratio or width")
    return min(tried, key=lambda entry: (round(entry["spread"], 3), entry["area"])), len(tried)


# INPUTS


def reference_choices(design, path):
    for section in ("reference", "search", "fixed"):
        if section not in design:
            raise ReferenceError(f"{path}: section [{section}] is missing")
    reference = design["reference"]
    for key in ("target_ua", "load_v", "length_step", "longest_resistor"):
        value = reference.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ReferenceError(f"{path}: [reference] {key} {value!r} is not a positive number")
    supply = reference.get("supply_v")
    if not isinstance(supply, list) or len(supply) != 2 or not all(isinstance(value, (int, float)) for value in supply) \
            or not 0 < supply[0] < supply[1]:
        raise ReferenceError(f"{path}: [reference] supply_v {supply!r} is not a rising pair of levels")
    if reference.get("resistor_width") not in RESISTOR_WIDTHS:
        raise ReferenceError(f"{path}: [reference] resistor_width {reference.get('resistor_width')!r} is not one of {RESISTOR_WIDTHS}")
    search = design["search"].get("reference")
    if not isinstance(search, dict):
        raise ReferenceError(f"{path}: section [search.reference] is missing")
    for key in ("ratios", "widths"):
        if not isinstance(search.get(key), list) or not search[key]:
            raise ReferenceError(f"{path}: [search.reference] {key} is missing or empty")
    for ratio in search["ratios"]:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 2:
            raise ReferenceError(f"{path}: [search.reference] ratio {ratio!r} is not a whole number of at least 2")
    missing = [group for group in FIXED if group not in design["fixed"]]
    if missing:
        raise ReferenceError(f"{path}: no fixed size for {', '.join(missing)}")
    try:
        candidate_sizes(design, search["ratios"][0], search["widths"][0])
    except (SizeError, KeyError, TypeError) as error:
        raise ReferenceError(f"{path}: {error}") from None
    return reference


def corner_temps(spec, corners, reference, path):
    if reference["corner"] not in corners:
        raise ReferenceError(f"{path}: [reference] corner {reference['corner']!r} is not a corner of the specification")
    return {name: float(spec["corners"][name]["temp"]) for name in corners}


# OUTPUT


def report(choice, tried, row):
    resistor = choice["sizes"]["reference_resistor"]["resistor"]
    lines = [f"reference: source ratio {choice['ratio']}, diode {choice['sizes']['reference_diode']['nfet']['fingers']} x "
             f"{choice['width']:g} um, resistor {resistor['width']:g} um x {resistor['length']:g} um; "
             f"spread {choice['spread']:.3f} over the corners, least of {tried}",
             "corner    iref_ua  supply_ua  per_volt_pct  resistor_kohm  row      iref_body_tc_ua"]
    for name, point in choice["results"].items():
        within = row["min"] <= point["iref_ua"] <= row["max"]
        lines.append(f"{name:8s} {point['iref_ua']:8.3f} {point['supply_ua']:10.3f} {point['per_volt_pct']:13.3f} "
                     f"{point['resistor_kohm']:14.3f}  {'within ' if within else 'outside'}  {point['iref_body_tc_ua']:8.3f}")
    return "\n".join(lines)


def predictions(choice, design_path):
    return {
        "generated_by": "crivo.reference",
        "design": str(design_path),
        "ratio": choice["ratio"],
        "spread": choice["spread"],
        "sizes": choice["sizes"],
        "predictions": {key: {name: point[key] for name, point in choice["results"].items()}
                        for key in ("iref_ua", "supply_ua", "per_volt_pct", "resistor_kohm", "gate_p_v", "gate_n_v", "iref_body_tc_ua")},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size crivo_ref from the specification and the gm/ID tables")
    parser.add_argument("--design", default=str(sizer.DESIGN))
    parser.add_argument("--limits", default=str(sizer.LIMITS))
    parser.add_argument("--tables", default=str(tables.TABLES))
    parser.add_argument("--output", required=True, help="sizes of crivo_ref, TOML")
    parser.add_argument("--predictions", required=True, help="predictions, JSON")
    args = parser.parse_args(argv)

    try:
        spec = sizer.specification(args.limits)
        if ROW not in spec["rows"] or not {"min", "max"} <= set(spec["rows"][ROW]):
            raise ReferenceError(f"{args.limits}: row {ROW} with a min and a max is missing")
        design = sizer.read_toml(args.design, "design file")
        reference = reference_choices(design, args.design)
        corners = sizer.load_corners(spec, args.tables)
        temps = corner_temps(spec, corners, reference, args.design)
        choice, tried = size_reference(design, corners, temps)
    except (ReferenceError, sizer.SizerError, SizeError, tables.TableError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 1

    print(report(choice, tried, spec["rows"][ROW]))
    sizer.write_files({
        args.output: sizer.design_text(choice["sizes"], args.design, GROUP_ORDER, "crivo.reference"),
        args.predictions: json.dumps(predictions(choice, args.design), indent=1) + "\n",
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
