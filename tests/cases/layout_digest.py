import argparse
import hashlib
import tempfile
from pathlib import Path

from crivo.layout.core import build_core
from crivo.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = Path(__file__).with_name("crivo_core_shapes.txt")


def shapes(cell):
    """Polygons and labels of a cell by layer, points in nm, sorted.

    The order in which the generator adds polygons follows string hashing,
    so only the sorted shapes compare between runs.
    """
    layers = {}
    for polygon in cell.polygons:
        points = tuple((round(x * 1000), round(y * 1000)) for x, y in polygon.points)
        layers.setdefault(f"polygons {polygon.layer}/{polygon.datatype}", []).append(repr(points))
    for label in cell.labels:
        x, y = label.origin
        layers.setdefault(f"labels {label.layer}/{label.texttype}", []).append(repr((label.text, round(x * 1000), round(y * 1000))))
    return {layer: sorted(items) for layer, items in layers.items()}


def digest(cell):
    """Count and hash of the shapes on each layer."""
    result = {}
    for layer, items in shapes(cell).items():
        value = hashlib.sha256("\n".join(items).encode()).hexdigest()
        result[layer] = f"{len(items)} {value}"
    return result


def draw(sizes_path):
    text = render("crivo_core.spice.j2", load_sizes(sizes_path), str(sizes_path))
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "crivo_core.spice"
        netlist.write_text(text)
        return build_core(netlist).cell


def read(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by"):
        raise ValueError(f"{path}: no header naming its generator")
    result = {}
    for line in lines[1:]:
        kind, layer, count, value = line.split()
        result[f"{kind} {layer}"] = f"{count} {value}"
    if not result:
        raise ValueError(f"{path}: no layers")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the digest of crivo_core's shapes, layer by layer")
    parser.add_argument("--sizes", default="design/crivo_core.toml")
    parser.add_argument("--output", default=str(FIXTURE))
    args = parser.parse_args(argv)

    layers = digest(draw(ROOT / args.sizes))
    lines = [f"# Written by tests/cases/layout_digest.py from {args.sizes}: count and sha256 of crivo_core's shapes per layer"]
    lines += [f"{layer} {value}" for layer, value in sorted(layers.items())]
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
