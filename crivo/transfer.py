import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from crivo import acceptance
from crivo.acceptance import positive

CODES = range(-15, 16)
TYPICAL = "tt_27"

# benches/trim_transfer.sp prints this edge for an offset outside its search window
WINDOW_MV = 25.6

LIMITS = ("lsb_mv", "lsb_tolerance", "step_spread", "systematic_mv")
SIGMA_FIGURE = "spec.offset_sigma"

RESULT = re.compile(r"vos_mv_([mp])(\d+)\s*=\s*(\S+)")
UNDECIDED = "comparisons without a decision"


class TransferError(Exception):
    pass


@dataclass
class Curve:
    corner: str
    offsets: dict | None
    faults: list


def read(path, what):
    try:
        return acceptance.read(path, what)
    except acceptance.AcceptanceError as error:
        raise TransferError(str(error)) from None


# READING


def parse(line):
    """(code, offset in mV) of one result line, or None."""
    match = RESULT.fullmatch(line)
    if not match:
        return None
    sign, magnitude, text = match.groups()
    code = -int(magnitude) if sign == "m" else int(magnitude)
    if code not in CODES or (sign == "m" and code == 0):
        return None
    try:
        value = float(text)
    except ValueError:
        return None
    return (code, value) if math.isfinite(value) else None


def read_curve(folder):
    """The offsets of one corner's run.log and the faults of its lines.

    offsets is None unless every code was read exactly once. Undecided
    comparisons are a fault but leave the curve whole.
    """
    corner = folder.name
    offsets = {}
    repeated = set()
    garbled = False
    faults = []
    for number, line in enumerate(read(folder / "run.log", "log").splitlines(), 1):
        line = line.strip()
        if UNDECIDED in line:
            faults.append(f"{corner} had {line.removeprefix('trim_transfer: ')}")
        if not line.startswith("vos_mv_"):
            continue
        reading = parse(line)
        if reading is None:
            faults.append(f"{corner} log line {number} reads {line!r}")
            garbled = True
            continue
        code, value = reading
        if code in offsets:
            repeated.add(code)
        offsets.setdefault(code, value)

    if repeated:
        faults.append(f"{corner} prints code {listing(sorted(repeated))} more than once")
    missing = [code for code in CODES if code not in offsets]
    if missing:
        faults.append(f"{corner} has no offset for code {listing(missing)}")
    if garbled or repeated or missing:
        offsets = None
    return Curve(corner, offsets, faults)


def read_corners(text):
    """The corners asked for, from a comma list that holds tt_27."""
    corners = [corner.strip() for corner in text.split(",")]
    if not all(corners):
        raise TransferError(f"corner list {text!r} has an empty name")
    repeated = sorted({corner for corner in corners if corners.count(corner) > 1})
    if repeated:
        raise TransferError(f"corner list {text!r} names {', '.join(repeated)} more than once")
    if TYPICAL not in corners:
        raise TransferError(f"corner list {text!r} lacks {TYPICAL}, where the LSB and reach are judged")
    return corners


def read_curves(folder, corners):
    """One curve for each corner asked for, tt_27 first."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TransferError(f"no folder {folder}")
    found = sorted(path.name for path in folder.iterdir() if path.is_dir())
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise TransferError(f"no {', '.join(missing)} folder in {folder}")
    unasked = [corner for corner in found if corner not in corners]
    if unasked:
        raise TransferError(f"{folder} holds {', '.join(unasked)}, not in the corner list")
    curves = [read_curve(folder / corner) for corner in found]
    return sorted(curves, key=lambda curve: curve.corner != TYPICAL)


def read_limits(path):
    """The [trim] figures of the sizer's design file."""
    try:
        document = tomllib.loads(read(path, "design"))
    except tomllib.TOMLDecodeError as error:
        raise TransferError(f"{path} is not TOML: {error}") from None
    trim = document.get("trim")
    if not isinstance(trim, dict):
        raise TransferError(f"{path} has no [trim] table")
    limits = {}
    for key in LIMITS:
        value = trim.get(key)
        if not positive(value):
            raise TransferError(f"{path} gives [trim] {key} as {value!r}, not a positive number")
        limits[key] = float(value)
    return limits


def read_sigma(path):
    """Offset sigma in mV of the last signoff run."""
    try:
        document = json.loads(read(path, "report"))
    except json.JSONDecodeError as error:
        raise TransferError(f"{path} is not JSON: {error}") from None
    try:
        value = document["checks"]["spec"]["figures"][SIGMA_FIGURE]["value"]
    except (KeyError, TypeError):
        raise TransferError(f"{path} has no {SIGMA_FIGURE} figure") from None
    if not positive(value):
        raise TransferError(f"{path} gives {SIGMA_FIGURE} as {value!r}, not a positive number")
    return float(value)


# FIGURES


def listing(codes):
    return ", ".join(f"{code:+d}" for code in codes)


def slope(offsets):
    """Least-squares LSB in mV over the signed code."""
    codes = list(CODES)
    mean_code = sum(codes) / len(codes)
    mean_offset = sum(offsets[code] for code in codes) / len(codes)
    covariance = sum((code - mean_code) * (offsets[code] - mean_offset) for code in codes)
    return covariance / sum((code - mean_code) ** 2 for code in codes)


def steps(offsets):
    """Rise in mV from each code to the next."""
    return {code: offsets[code + 1] - offsets[code] for code in CODES[:-1]}


def reaches(offsets):
    """Distance in mV from code 0 to each end, negative half first."""
    return abs(offsets[CODES[0]] - offsets[0]), abs(offsets[CODES[-1]] - offsets[0])


def need(limits, sigma):
    return limits["systematic_mv"] + 3 * sigma


# JUDGING


def judge(curve, limits, sigma):
    """Failures of one corner's curve."""
    failures = list(curve.faults)
    offsets = curve.offsets
    if offsets is None:
        return failures
    corner = curve.corner

    edge = [code for code in CODES if abs(offsets[code]) >= WINDOW_MV]
    if edge:
        failures.append(f"{corner} offset at the window edge for code {listing(edge)}")

    rises = steps(offsets)
    falling = [code for code, rise in rises.items() if rise <= 0]
    if falling:
        first = falling[0]
        failures.append(f"{corner} does not rise from code {first:+d} to {first + 1:+d} ({rises[first]:+.2f} mV)")

    # Polarity of TRIM4 against the port table
    for sign, way in ((1, "up"), (-1, "down")):
        wrong = [sign * k for k in range(1, CODES[-1] + 1) if sign * (offsets[sign * k] - offsets[0]) <= 0]
        if wrong:
            code = wrong[0]
            failures.append(f"{corner} code {code:+d} moves the offset by {offsets[code] - offsets[0]:+.2f} mV, not {way}")

    lsb = slope(offsets)
    if corner == TYPICAL:
        tolerance = limits["lsb_tolerance"]
        if abs(lsb / limits["lsb_mv"] - 1) > tolerance:
            low, high = limits["lsb_mv"] * (1 - tolerance), limits["lsb_mv"] * (1 + tolerance)
            failures.append(f"{corner} LSB {lsb:.3f} mV outside {low:.2f} to {high:.2f} mV")

    if lsb <= 0:
        failures.append(f"{corner} LSB {lsb:.3f} mV is not positive, so the step spread can't be judged")
    else:
        spread = limits["step_spread"]
        wide = [code for code, rise in rises.items() if abs(rise / lsb - 1) > spread]
        if wide:
            first = wide[0]
            failures.append(f"{corner} step from code {first:+d} to {first + 1:+d} is {rises[first] / lsb:.2f} LSB, outside {1 - spread:.2f} to {1 + spread:.2f}")

    if corner == TYPICAL:
        for half, reach in zip(("negative", "positive"), reaches(offsets)):
            if reach < need(limits, sigma):
                failures.append(f"{corner} {half} half reaches {reach:.2f} mV, short of {need(limits, sigma):.2f} mV")
    return failures


# REPORT


def row(curve, failures):
    result = "fail" if failures else "pass"
    if curve.offsets is None:
        return f"{curve.corner:<8}" + f"{'-':>9}" * 5 + f"  {result}"
    rises = steps(curve.offsets).values()
    figures = [slope(curve.offsets), min(rises), max(rises), *reaches(curve.offsets)]
    return f"{curve.corner:<8}" + "".join(f"{figure:>9.3f}" for figure in figures) + f"  {result}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.transfer", description="check of the trim transfer curves of benches/trim_transfer.sp")
    parser.add_argument("folder", type=Path, help="the bench's folder of signoff sim, one folder per corner")
    parser.add_argument("--design", type=Path, default=Path("design/crivo_sizer.toml"))
    parser.add_argument("--report", type=Path, default=Path("build/signoff/comparator/report.json"))
    parser.add_argument("--corners", required=True, help="comma list of the corners the run holds, tt_27 among them")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.corners)
        limits = read_limits(args.design)
        sigma = read_sigma(args.report)
        curves = read_curves(args.folder, corners)
    except TransferError as error:
        print(f"trim transfer: fail ({error})")
        return 2

    print(f"{'corner':<8}{'LSB':>9}{'least':>9}{'greatest':>9}{'reach -':>9}{'reach +':>9}  result")
    failures = {curve.corner: judge(curve, limits, sigma) for curve in curves}
    for curve in curves:
        print(row(curve, failures[curve.corner]))
    print(f"Figures in mV. The reach needed at {TYPICAL} is {need(limits, sigma):.3f} mV, from an offset sigma of {sigma:.3f} mV.")

    found = [failure for corner in failures.values() for failure in corner]
    for failure in found:
        print(failure)
    if found:
        corners = [corner for corner, listed in failures.items() if listed]
        count = f"{len(found)} failure" if len(found) == 1 else f"{len(found)} failures"
        print(f"trim transfer: fail ({count} at {', '.join(corners)})")
        return 1
    print("trim transfer: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
