import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

TOLERANCE = 0.35

# Spec rows the sizer predicts, with the unit signoff writes for each
UNITS = {"offset_sigma": "mV", "delay": "ns", "energy": "pJ"}

NETLISTS = ("layout", "schematic")
HEADER = ["row", "where", "value", "unit", "netlist"]
LISTING = "crivo:acceptance:"


class AcceptanceError(Exception):
    pass


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError(f"no {what} file {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AcceptanceError(f"can't read {what} file {path}: {error}") from None


# PREDICTIONS


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def load_predictions(path):
    """{figure: {corner: value}} for the figures that are spec rows."""
    try:
        document = json.loads(read(path, "predictions"))
    except json.JSONDecodeError as error:
        raise AcceptanceError(f"{path} is not JSON: {error}") from None
    if not isinstance(document, dict) or "predictions" not in document:
        raise AcceptanceError(f"{path} has no predictions")
    section = document["predictions"]
    if not isinstance(section, dict) or not section:
        raise AcceptanceError(f"{path} has an empty predictions section")

    predictions = {}
    for figure, corners in section.items():
        if figure not in UNITS:
            continue
        if not isinstance(corners, dict) or not corners:
            raise AcceptanceError(f"{path} predicts {figure} at no corner")
        for corner, value in corners.items():
            if not positive(value):
                raise AcceptanceError(f"{path} predicts {figure} at {corner} as {value!r}, not a positive number")
        predictions[figure] = dict(corners)
    if not predictions:
        raise AcceptanceError(f"{path} predicts none of {', '.join(UNITS)}")
    return predictions


# SIMULATED VALUES


def corner_of(where):
    match = re.match(r"[^\s,]+", where.strip())
    return match.group(0) if match else None


def load_values(paths, figures):
    """{(figure, corner, netlist): greatest value} over every file.

    The delay bench writes one line per input sign, and the row judges the
    greater, so the greatest of the lines at one corner stands.
    """
    simulated = {}
    for path in paths:
        reader = csv.reader(read(path, "values").splitlines())
        try:
            header = next(reader, None)
            if header != HEADER:
                raise AcceptanceError(f"{path} does not start with the header {','.join(HEADER)}")
            for fields in reader:
                if not fields:
                    continue
                place = f"{path} line {reader.line_num}"
                if len(fields) != len(HEADER):
                    raise AcceptanceError(f"{place} has {len(fields)} fields, not {len(HEADER)}")
                row, where, text, unit, netlist = fields
                if row not in figures:
                    continue

                # Predictions hold at the corner's own Vcm
                if re.search(r"(^|[\s,])vcm=", where):
                    continue

                corner = corner_of(where)
                if corner is None:
                    raise AcceptanceError(f"{place} names no corner")
                try:
                    value = float(text)
                except ValueError:
                    raise AcceptanceError(f"{place} reads {row} as {text!r}") from None
                if not math.isfinite(value):
                    raise AcceptanceError(f"{place} reads {row} as {text!r}")
                if unit != UNITS[row]:
                    raise AcceptanceError(f"{place} gives {row} in {unit!r}, not {UNITS[row]}")
                if netlist not in NETLISTS:
                    raise AcceptanceError(f"{place} names the netlist {netlist!r}, not {' or '.join(NETLISTS)}")

                key = (row, corner, netlist)
                simulated[key] = max(value, simulated.get(key, value))
        except csv.Error as error:
            raise AcceptanceError(f"{path} line {reader.line_num}: {error}") from None
    return simulated


# PENDING


def load_listed(path):
    """{figure: reason} of the crivo:acceptance rows in signoff/pending."""
    listed = {}
    for line in read(path, "pending").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not key.startswith(LISTING):
            continue
        if not reason:
            raise AcceptanceError(f"{path}: {key} needs its reason on the same line")
        listed[key.removeprefix(LISTING)] = reason[0].strip()
    return listed


# COMPARISON


@dataclass
class Comparison:
    figure: str
    corner: str
    netlist: str
    predicted: float
    simulated: float | None
    verdict: str

    @property
    def ratio(self):
        return self.predicted / self.simulated if self.simulated else math.inf

    def text(self):
        start = f"{self.figure:<13}{self.corner:<9}{self.netlist:<11}{self.predicted:>#11.4g}"
        if self.simulated is None:
            return f"{start}{'-':>11}{'-':>8}  {self.verdict}"
        return f"{start}{self.simulated:>#11.4g}{self.ratio:>8.3f}  {self.verdict}"


def within(predicted, simulated):
    return abs(predicted - simulated) <= TOLERANCE * abs(simulated)


def compare(predictions, simulated, listed):
    comparisons = []
    for figure, corners in predictions.items():
        for corner, predicted in corners.items():
            for netlist in NETLISTS:
                value = simulated.get((figure, corner, netlist))
                if value is None:
                    verdict = "missing"
                elif within(predicted, value):
                    verdict = "pass"
                elif listing(figure, netlist, listed):
                    verdict = "listed miss"
                else:
                    verdict = "miss"
                comparisons.append(Comparison(figure, corner, netlist, predicted, value, verdict))
    return comparisons


def listing(figure, netlist, listed):
    """The listed key that covers a figure on a netlist: FIGURE:NETLIST, or FIGURE for both netlists."""
    for key in (f"{figure}:{netlist}", figure):
        if key in listed:
            return key
    return None


def stale(comparisons, listed):
    """Listed keys under which nothing misses."""
    missed = {listing(comparison.figure, comparison.netlist, listed) for comparison in comparisons if comparison.verdict == "listed miss"}
    return [key for key in listed if key not in missed]


def plural(count, word, words):
    return f"{count} {word if count == 1 else words}"


def report(comparisons, unmet, listed, pending):
    """Printed lines and whether the check passes."""
    lines = [f"{'figure':<13}{'corner':<9}{'netlist':<11}{'predicted':>11}{'simulated':>11}{'ratio':>8}  verdict"]
    lines += [comparison.text() for comparison in comparisons]

    verdicts = [comparison.verdict for comparison in comparisons]
    predicted = {comparison.figure for comparison in comparisons}
    predicted |= {f"{comparison.figure}:{comparison.netlist}" for comparison in comparisons}
    for figure in unmet:
        if figure in predicted:
            lines.append(f"{LISTING}{figure} is listed in {pending} but met; remove the row")
        else:
            lines.append(f"{LISTING}{figure} is listed in {pending} but not predicted; remove the row")

    failures = []
    if verdicts.count("miss"):
        failures.append(plural(verdicts.count("miss"), "miss", "misses"))
    if verdicts.count("missing"):
        failures.append(f"{verdicts.count('missing')} missing")
    failures += [f"{figure} listed but {'met' if figure in predicted else 'not predicted'}" for figure in unmet]
    excused = [figure for figure in listed if figure not in unmet]

    if failures:
        lines.append(f"acceptance: FAIL ({', '.join(failures)})")
    elif excused:
        lines.append(f"acceptance: pass with listed misses ({', '.join(excused)})")
    else:
        lines.append("acceptance: pass")
    return lines, not failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.acceptance", description="sizer predictions of crivo_core against signoff's simulated values")
    parser.add_argument("--predictions", type=Path, default=Path("build/sizer/crivo_core.json"))
    parser.add_argument("--values", type=Path, action="append", required=True, help="a values.csv of signoff, given once for layout and once for schematic")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    args = parser.parse_args(argv)
    try:
        predictions = load_predictions(args.predictions)
        simulated = load_values(args.values, set(predictions))
        listed = load_listed(args.pending)
    except AcceptanceError as error:
        print(f"acceptance: FAIL ({error})", file=sys.stderr)
        return 1

    comparisons = compare(predictions, simulated, listed)
    lines, passed = report(comparisons, stale(comparisons, listed), listed, args.pending)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
