import argparse
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

import gdstk

from crivo.layout import wiring
from crivo.layout.core import build_core

CELL = "crivo_core"
SWITCHING = ("clk_bar", "clk1", "clk2_bar", "clk2", "pre_minus", "pre_plus", "latch_minus", "latch_plus", "tail", "latch_tail", "OUTP", "OUTN")
EXTRACTED = Path("build/signoff/comparator/netlists/crivo_core.spice")
# The flat copy of the layout that signoff's RC extraction read, from the same run
LAYOUT = Path("build/signoff/comparator/cells/crivo_core/rc/flat.gds")

# Largest part by which our total of a switching net may stand off Magic's
TOLERANCE = 0.10
FEMTO = 1e15


class CompareError(Exception):
    pass


# MAGIC'S EXTRACTION


def net_of(piece):
    """Net of a piece of a net that Magic split with resistors, named like clk1__label7xn15."""
    return piece.split("__", 1)[0]


def read_extracted(path, cell=CELL):
    """Capacitance between each pair of nets in Magic's netlist, keyed by both orders.

    A capacitor between two pieces of one net counts as nothing.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    pairs, inside, found = defaultdict(float), False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1:2] == [cell]
            found |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            try:
                if len(words) != 4:
                    raise ValueError
                value = float(words[3])
            except ValueError:
                raise CompareError(f"{path}, line {number}: not a capacitor of two nodes and a value in F: {line.strip()}") from None
            first, second = net_of(words[1]), net_of(words[2])
            if first != second:
                pairs[(first, second)] += value
                pairs[(second, first)] += value
    if not found:
        raise CompareError(f"{path}: no subcircuit {cell}")
    return dict(pairs)


# OUR ESTIMATE


def read_layout(path):
    try:
        library = gdstk.read_gds(path)
    except (OSError, RuntimeError) as error:
        raise CompareError(f"{path}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CompareError(f"{path}: {len(tops)} top cells, not one")
    return tops[0].flatten()


def shape_counts(cell):
    shapes = wiring.read_shapes(cell)
    return Counter(zip(shapes.layers, map(tuple, shapes.boxes)))


def check_layout(drawing, layout):
    """The drawing must be the layout that Magic extracted, pins aside."""
    drawn, read = shape_counts(drawing.cell), shape_counts(read_layout(layout))
    if drawn != read:
        extra, missing = sum((drawn - read).values()), sum((read - drawn).values())
        raise CompareError(f"the drawing differs from {layout}: {extra} shapes more, {missing} fewer")


# COMPARISON


def rows_of(estimate, pairs, nets=SWITCHING):
    """Magic's and our capacitance of each net to the supplies and to other signals, in F."""
    rows = []
    for net in nets:
        theirs = {other: value for (first, other), value in pairs.items() if first == net}
        if not theirs:
            raise CompareError(f"{net}: no capacitor in Magic's netlist")
        if net not in estimate.nets:
            raise CompareError(f"{net}: no conductor in the drawing")
        supplies = sum(value for other, value in theirs.items() if other in wiring.SUPPLIES)
        signals = sum(value for other, value in theirs.items() if other not in wiring.SUPPLIES)
        rows.append({"net": net, "magic_supplies": supplies, "magic_signals": signals, "supplies": estimate.supplies(net), "signals": estimate.signals(net)})
    for row in rows:
        row["ratio"] = (row["supplies"] + row["signals"]) / (row["magic_supplies"] + row["magic_signals"])
    return rows


def worst(rows):
    """The row whose total stands farthest from Magic's, by name on a tie."""
    if not rows:
        raise CompareError("no nets to compare")
    return max(rows, key=lambda row: (abs(row["ratio"] - 1), row["net"]))


def within(row):
    return abs(row["ratio"] - 1) <= TOLERANCE


def print_report(rows, estimate, seconds):
    print("| Net | Supplies, Magic (fF) | Ours | Signals, Magic (fF) | Ours | Total, Magic (fF) | Ours | Ours / Magic |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        magic = row["magic_supplies"] + row["magic_signals"]
        ours = row["supplies"] + row["signals"]
        print(f"| {row['net']} | {row['magic_supplies'] * FEMTO:.2f} | {row['supplies'] * FEMTO:.2f} | {row['magic_signals'] * FEMTO:.2f} "
              f"| {row['signals'] * FEMTO:.2f} | {magic * FEMTO:.2f} | {ours * FEMTO:.2f} | {row['ratio']:.3f} |")
    print()
    layers = [layer for layer in wiring.CONDUCTORS if any(layer in estimate.layers[row["net"]] for row in rows)]
    print("| Net | " + " | ".join(f"{layer} (um2, um)" for layer in layers) + " |")
    print("|---|" + "---|" * len(layers))
    for row in rows:
        cells = [estimate.layers[row["net"]].get(layer, (0.0, 0.0)) for layer in layers]
        print(f"| {row['net']} | " + " | ".join(f"{area:.2f}, {perimeter:.1f}" for area, perimeter in cells) + " |")
    print()
    print(f"estimate of every net: {seconds * 1000:.0f} ms")
    far = worst(rows)
    verdict = "within" if within(far) else "outside"
    print(f"worst: {far['net']} at {far['ratio']:.3f} of Magic's total, {verdict} {TOLERANCE:.0%}")


# MAIN


def main(argv=None):
    parser = argparse.ArgumentParser(description="Our wiring estimate of crivo_core's switching nets against Magic's extraction")
    parser.add_argument("--netlist", type=Path, required=True, help="the rendered netlist that the layout was drawn from")
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="the GDS that Magic extracted for --extracted")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    args = parser.parse_args(argv)
    try:
        drawing = build_core(args.netlist)
        check_layout(drawing, args.layout)
        pairs = read_extracted(args.extracted)
        start = time.perf_counter()
        estimate = wiring.extract(drawing)
        seconds = time.perf_counter() - start
        rows = rows_of(estimate, pairs)
    except (CompareError, wiring.WiringError, ValueError, OSError) as error:
        print(f"wiring_compare: {error}", file=sys.stderr)
        return 1
    print_report(rows, estimate, seconds)
    return 0 if all(within(row) for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
