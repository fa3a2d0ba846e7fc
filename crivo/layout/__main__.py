import argparse
from pathlib import Path

from crivo.layout.core import build_core

CELLS = {"crivo_core": build_core}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a cell's layout from its rendered netlist")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    layout = CELLS[args.cell](args.netlist)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(output)
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"{args.cell}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
