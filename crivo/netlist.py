import argparse
import math
import tomllib
from pathlib import Path

import jinja2

from crivo.layout.core import junctions
from crivo.layout.reading import parse_netlist

TEMPLATES = Path(__file__).parent / "templates"

# Model bins of the 5 V devices
MIN_WIDTH = 0.42
MIN_LENGTH = 0.5

# Cells that hold crivo_core's devices, which the layout generator draws
LAID_OUT = ("crivo_core", "crivo_tile")

# Widths that the kit draws res_xhigh_po in, and the shortest body we use
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_RESISTOR_LENGTH = 0.5


class SizeError(ValueError):
    pass


def check_size(group, kind, size):
    where = f"{group}.{kind}"
    if not isinstance(size, dict):
        raise SizeError(f"{where}: expected a table of width, length and fingers")
    for key in ("width", "length", "fingers"):
        if key not in size:
            raise SizeError(f"{where}: {key} is missing")
    width, length, fingers = size["width"], size["length"], size["fingers"]
    for key, value in (("width", width), ("length", length)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{where}: {key} {value!r} is not a number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError(f"{where}: fingers {fingers!r} is not a whole number of at least 1")
    if width < MIN_WIDTH:
        raise SizeError(f"{where}: width {width} um is under {MIN_WIDTH} um")
    if length < MIN_LENGTH:
        raise SizeError(f"{where}: length {length} um is under {MIN_LENGTH} um")
    extra = set(size) - {"width", "length", "fingers"}
    if extra:
        raise SizeError(f"{where}: unknown keys {sorted(extra)}")


def check_resistor(group, size):
    where = f"{group}.resistor"
    if not isinstance(size, dict):
        raise SizeError(f"{where}: expected a table of width and length")
    for key in ("width", "length"):
        if key not in size:
            raise SizeError(f"{where}: {key} is missing")
        value = size[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{where}: {key} {value!r} is not a number")
    if size["width"] not in RESISTOR_WIDTHS:
        raise SizeError(f"{where}: width {size['width']} um is not one of the kit's {RESISTOR_WIDTHS}")
    if size["length"] < MIN_RESISTOR_LENGTH:
        raise SizeError(f"{where}: length {size['length']} um is under {MIN_RESISTOR_LENGTH} um")
    extra = set(size) - {"width", "length"}
    if extra:
        raise SizeError(f"{where}: unknown keys {sorted(extra)}")


def load_sizes(path):
    try:
        sizes = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from error
    for group, kinds in sizes.items():
        if not isinstance(kinds, dict):
            raise SizeError(f"{group}: expected a table")
        for kind, size in kinds.items():
            if kind == "resistor":
                check_resistor(group, size)
            elif kind in ("nfet", "pfet"):
                check_size(group, kind, size)
            else:
                raise SizeError(f"{group}: unknown device type {kind}")
    return sizes


def changed_sizes(sizes, changes):
    """SIZES with each group's device sizes updated from CHANGES, every size checked."""
    for group, kinds in changes.items():
        for kind, size in kinds.items():
            sizes[group][kind].update(size)
    for group, kinds in sizes.items():
        for kind, size in kinds.items():
            check_size(group, kind, size)
    return sizes


def merge_sizes(paths):
    merged = {}
    for path in paths:
        for group, kinds in load_sizes(path).items():
            if group in merged:
                raise SizeError(f"{path}: group {group} is in an earlier sizes file too")
            merged[group] = kinds
    return merged


# One environment for the process, which compiles each template once and
# again only when its file changes
ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template_name, sizes, design_name, **names):
    template = ENVIRONMENT.get_template(template_name)
    return template.render(s=sizes, design_name=design_name, **names)


def core_instances(sizes):
    """crivo_core at SIZES as the layout generator reads it."""
    return parse_netlist(render("crivo_core.spice.j2", sizes, "the junction pass of crivo.netlist"), "crivo_core")


def junctions_for_sizes(sizes):
    """Junctions of crivo_core's instances at SIZES, from the strips that the layout generator draws."""
    return junctions(core_instances(sizes))


def render_cell(cell, sizes, design_name):
    """A cell's netlist, with ad, as, pd and ps on every device of crivo_core that it holds."""
    if cell not in LAID_OUT:
        return render(f"{cell}.spice.j2", sizes, design_name)
    text = render(f"{cell}.spice.j2", sizes, design_name, junctions=junctions_for_sizes(sizes))

    # Every device of the core carries a junction, and no other device
    carried = sorted(line.split()[0] for line in text.splitlines() if " ad=" in line)
    expected = sorted("X" + item.name for fingers in core_instances(sizes).devices.values() for item in fingers)
    if carried != expected:
        missing = sorted(set(expected) - set(carried))
        extra = sorted(set(carried) - set(expected))
        raise ValueError(f"{cell}: junctions missing on {missing}, unexpected on {extra}, or given twice")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a cell's netlist from its template and sizes")
    parser.add_argument("cell")
    parser.add_argument("--sizes", required=True, action="append", help="a sizes file; the tile takes two")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    sizes = merge_sizes(args.sizes)
    text = render_cell(args.cell, sizes, " and ".join(Path(path).as_posix() for path in args.sizes))

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
