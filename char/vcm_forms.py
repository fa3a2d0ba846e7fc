import argparse
import csv
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

from crivo import spice
from crivo.netlist import SizeError, changed_sizes, load_sizes, render
from crivo.spice import SpiceError

SIZES = Path("design/crivo_core.toml")
CONFIG = Path("signoff/comparator.toml")
CELL = "crivo_core"
CORNER = "tt_27"
SAMPLES = 40
VCMS = ("1.4", "1.65", "2.2", "3.0")

# The shift is the stretch row's, over the three Vcm values that cm_sweep runs
SHIFT_VCMS = ("1.4", "1.65", "3.0")
SHIFT_LIMIT_MV = 3

# Window of benches/offset.sp. An offset at its edge leaves the sample's
# offset unknown, so a form with one has no sigma.
WINDOW_MV = 102.4

# Rows of our configuration that each form runs at every corner, on the
# schematic, besides the offset bench
ROWS = ("decision", "losing", "recovery", "static")
ROW_FIGURES = ("energy_over_vcm", "delay_over_vcm", "losing_output", "overload_recovery", "static_current", "energy", "delay")

# FORMS
# Each form is the committed design with these size changes, and with
# devices added after a named device of the rendered netlist, which stays
# or goes as the edit says. Widths are per finger, in um.
BEFORE = {
    "tail": {"nfet": {"width": 2.0, "length": 0.5}},
    "pair": {"nfet": {"width": 2.0, "length": 2.0, "fingers": 4}},
    "pair_dummy": {"nfet": {"width": 2.0, "length": 2.0}},
    "delay_first": {"nfet": {"length": 4.0}},
}
FET = "{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_g5v0d10v5 w={width:.3f} l={length:.3f}"

# clk2 from a pull-down that copies the preamp, a pair on INP and INN over a
# clk1 switch, so that the interval shortens as Vcm rises
REPLICA = (
    "XMdl1n",
    False,
    [
        dict(name="XMdl1n", drain="delay_tail", gate="clk1", source="VSS", bulk="VSS", kind="nfet", width=0.42, length=4.0),
        dict(name="XMdrp", drain="clk2_bar", gate="INP", source="delay_tail", bulk="VSS", kind="nfet", width=0.42, length=2.0),
        dict(name="XMdrn", drain="clk2_bar", gate="INN", source="delay_tail", bulk="VSS", kind="nfet", width=0.42, length=2.0),
    ],
)

# A pfet beside each switch, gated by the output that rises when the
# opposite latch node falls, so that the drains precharge to VDD
GATES = (
    "XM4",
    True,
    [
        dict(name="XM3p", drain="latch_minus", gate="OUTN", source="pre_minus", bulk="VDD", kind="pfet", width=0.42, length=1.0),
        dict(name="XM4p", drain="latch_plus", gate="OUTP", source="pre_plus", bulk="VDD", kind="pfet", width=0.42, length=1.0),
    ],
)

FORMS = {
    "before": (BEFORE, None),
    "kept": ({}, None),
    "replica_clk2": ({**BEFORE, "tail": {"nfet": {"width": 1.0, "length": 1.0}}}, REPLICA),
    "transmission_gate": (BEFORE, GATES),
    "pair_32": ({**BEFORE, "tail": {"nfet": {"width": 2.0, "length": 1.0}}, "pair": {"nfet": {"width": 2.0, "length": 2.0, "fingers": 8}},
                 "delay_first": {"nfet": {"length": 5.0}}}, None),
}


class FormError(Exception):
    pass


def form_sizes(name, path=SIZES):
    changes, _ = FORMS[name]
    return changed_sizes(load_sizes(path), changes)


def replace_device(text, edit):
    """The netlist with devices added after the one line of a device, which stays only if the edit keeps it."""
    device, keep, devices = edit
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise FormError(f"{len(found)} lines of {device} in the netlist, one is expected")
    kept = [lines[found[0]]] if keep else []
    lines[found[0]:found[0] + 1] = kept + [FET.format(**fields) for fields in devices]
    return "\n".join(lines) + "\n"


# RUNS


def simulate(name, work, jobs):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    text = render(f"{CELL}.spice.j2", form_sizes(name), f"{SIZES} as form {name} of char/vcm_forms.py")
    edit = FORMS[name][1]
    if edit is not None:
        text = replace_device(text, edit)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(text)
    config = folder / CONFIG.name
    config.write_text(spice.schematic_config(CONFIG.read_text(), CELL, netlist))

    # signoff sim exits 1 when a row misses, which a form may do. Every
    # figure is read and checked after this.
    runs = {
        "offset": ["offset", "--at", "vcm=" + ",".join(VCMS)],
        "rows": list(ROWS),
    }
    for part, benches in runs.items():
        command = ["signoff", "sim", str(config), *benches, "--schematic", "-j", str(jobs), "--out", str(folder / part)]
        result = subprocess.run(command, capture_output=True, text=True)
        (folder / f"{part}.log").write_text(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise FormError(f"{name}: signoff sim of {part} exited {result.returncode}, see {folder / part}.log")
    return folder


def read_offsets(folder):
    """Each sample's offset in mV at each Vcm, from the runs' logs."""
    offsets = {}
    for vcm in VCMS:
        runs = spice.sample_runs(folder / "spec" / "offset", f"{CORNER}_vcm_{vcm}_sample_")
        if sorted(runs) != list(range(1, SAMPLES + 1)):
            raise FormError(f"{folder}: samples {sorted(runs)} at Vcm {vcm} V, 1 to {SAMPLES} are expected")
        values = []
        for number in sorted(runs):
            try:
                values.append(spice.printed((runs[number] / "run.log").read_text(), "vos_mv"))
            except (SpiceError, OSError) as error:
                raise FormError(f"{runs[number]}: {error}") from None
        offsets[vcm] = values
    return offsets


def read_rows(path):
    """Worst value of each row over the corners, and where, at each Vcm it names."""
    worst = {}
    try:
        own_vcm = f"{spice.load_corner(CORNER)['params']['vcm']:g}"
    except (SpiceError, KeyError) as error:
        raise FormError(f"no Vcm of corner {CORNER} in the specification: {error}") from None
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise FormError(f"cannot read {path}: {error}") from None
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise FormError(f"{path}: garbled line {row}") from None
        if name not in ROW_FIGURES:
            continue
        found = re.search(r"vcm=(\S+)", where)
        vcm = found.group(1) if found else own_vcm
        corner = where.split()[0]
        greater = name not in ("overload_recovery",)
        key = (name, vcm)
        if key not in worst or (value > worst[key][0] if greater else value < worst[key][0]):
            worst[key] = (value, corner)
    missing = [name for name in ROW_FIGURES if not any(key[0] == name for key in worst)]
    if missing:
        raise FormError(f"{path}: no values of {', '.join(missing)}")
    return worst


# FIGURES


def summary(offsets):
    """Sigma at each Vcm and each sample's largest minus smallest offset over the shift's Vcm values."""
    for vcm, values in offsets.items():
        if len(values) != SAMPLES:
            raise FormError(f"{len(values)} offsets at Vcm {vcm} V, {SAMPLES} are expected")
        if any(abs(value) >= WINDOW_MV - 1e-6 for value in values):
            raise FormError(f"an offset at Vcm {vcm} V lies at the edge of the +-{WINDOW_MV} mV window")
    missing = [vcm for vcm in VCMS if vcm not in offsets]
    if missing:
        raise FormError(f"no offsets at Vcm {', '.join(missing)} V")
    shifts = [max(offsets[vcm][index] for vcm in SHIFT_VCMS) - min(offsets[vcm][index] for vcm in SHIFT_VCMS) for index in range(SAMPLES)]
    return {
        "sigma_mv": {vcm: statistics.stdev(offsets[vcm]) for vcm in VCMS},
        "shift_mv": shifts,
        "shift_median_mv": statistics.median(shifts),
        "shift_worst_mv": max(shifts),
        "within_limit": sum(shift <= SHIFT_LIMIT_MV for shift in shifts),
    }


def report(name, figures, rows):
    sigmas = ", ".join(f"{vcm} V {figures['sigma_mv'][vcm]:.2f}" for vcm in VCMS)
    lines = [f"{name}: sigma {sigmas} mV; shift median {figures['shift_median_mv']:.1f} mV, worst {figures['shift_worst_mv']:.1f} mV, "
             f"{figures['within_limit']} of {SAMPLES} within {SHIFT_LIMIT_MV} mV"]
    for (row, vcm), (value, corner) in sorted(rows.items()):
        lines.append(f"  {row} at Vcm {vcm} V: {value:.4g} at {corner}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset, energy and delay over Vcm of the forms of crivo_core that were tried")
    parser.add_argument("--work", type=Path, default=Path("build/vcm_forms"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--form", action="append", choices=list(FORMS), help="all forms by default")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"{args.jobs} jobs, at least 1 is needed")

    document = {}
    try:
        for name in args.form or list(FORMS):
            folder = simulate(name, args.work, args.jobs)
            figures = summary(read_offsets(folder / "offset"))
            rows = read_rows(folder / "rows" / "spec" / "values.csv")
            print(report(name, figures, rows), flush=True)
            document[name] = {**figures, "rows": {f"{row} {vcm}": {"worst": value, "corner": corner} for (row, vcm), (value, corner) in rows.items()}}
    except (FormError, SpiceError, SizeError, OSError) as error:
        print(f"vcm_forms: {error}", file=sys.stderr)
        return 1
    (args.work / "vcm_forms.json").write_text(json.dumps(document, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
