import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from crivo import junctions, sizer, tables

COMPARE = importlib.util.spec_from_file_location("wiring_compare", Path(__file__).with_name("wiring_compare.py"))
wiring_compare = importlib.util.module_from_spec(COMPARE)
COMPARE.loader.exec_module(wiring_compare)

FEMTO = 1e15


def device_caps(corner, sizes):
    """Capacitance of the devices on each net and side in F: gates, overlaps and drawn junctions, with no wiring."""
    layout = sizer.layout_parasitics(sizes)
    caps = sizer.node_caps(corner, sizes, layout)
    junction = sizer.junction_caps(corner, layout["strips"])
    wire = layout["wiring"]
    found = {}
    for name, nets in sizer.WIRED_NETS.items():
        drawn = max(wire[net] + junction.get(net, 0.0) for net in nets)
        for net in nets:
            found[net] = caps[name] - drawn + junction.get(net, 0.0)
            if name == "output":
                found[net] -= corner.cload
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each switching net's wiring from Magic's extraction beside its devices, both sides apart")
    parser.add_argument("--sizes", default="design/crivo_core.toml")
    parser.add_argument("--extracted", default=str(wiring_compare.EXTRACTED))
    parser.add_argument("--corner", default=sizer.MISMATCH_CORNER)
    args = parser.parse_args(argv)
    try:
        sizes = tomllib.loads(Path(args.sizes).read_text())
        pairs = wiring_compare.read_extracted(args.extracted)
        spec = sizer.specification()
        if args.corner not in spec["corners"]:
            raise sizer.SizerError(f"no corner {args.corner}")
        corner = sizer.Corner(args.corner, spec["corners"][args.corner], tables.TABLES)
        devices = device_caps(corner, sizes)
    except (OSError, tomllib.TOMLDecodeError, wiring_compare.CompareError, sizer.SizerError, junctions.JunctionError, tables.TableError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1

    print(f"| Net | Wiring, extracted (fF) | Devices, {args.corner} (fF) | Other side's wiring | Other side's devices |")
    print("|---|---|---|---|---|")
    for name, nets in sizer.WIRED_NETS.items():
        wires = []
        for net in nets:
            total = sum(value for (first, _), value in pairs.items() if first == net)
            if not total > 0:
                print(f"net_caps: no extracted capacitance on {net}", file=sys.stderr)
                return 1
            wires.append(total)
        cells = [f"{wires[0] * FEMTO:.2f}", f"{devices[nets[0]] * FEMTO:.2f}"]
        cells += [f"{wires[1] * FEMTO:.2f}", f"{devices[nets[1]] * FEMTO:.2f}"] if len(nets) > 1 else ["", ""]
        label = " / ".join(nets)
        print(f"| {label} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
