import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from crivo import spice
from crivo.netlist import SizeError, changed_sizes, load_sizes, render
from crivo.pelgrom import rounded
from crivo.spice import SpiceError

SIZES = Path("design/crivo_core.toml")
CONFIG = Path("signoff/comparator.toml")
CELL = "crivo_core"
BENCH = "offset"
CORNER = "tt_27"
SAMPLES = 40
DECK = "vth"

# Search window of benches/offset.sp. An offset outside it is printed as the
# edge, and such a clipped value would bias the fit.
WINDOW_MV = 102.4

# Pair width and length in um and fingers a side, then changes to other
# groups. Every other size comes from design/crivo_core.toml.
VARIANTS = {
    "v0": (2.0, 1.0, 4, {}),
    "v1": (2.0, 2.0, 4, {}),
    "v2": (3.0, 2.0, 4, {}),
    "v3": (2.0, 2.0, 4, {"latch": {"pfet": {"length": 1.0}}}),
    "v4": (2.0, 2.0, 4, {"switch": {"nfet": {"length": 1.0}}}),
    "v5": (3.0, 1.25, 4, {}),
}

# Each term's group and device type, and the two devices whose threshold
# difference it takes
DIFFERENCES = (
    ("pair", "pair", "nfet", "M1", "M2"),
    ("switch", "switch", "nfet", "M3", "M4"),
    ("latch_pfet", "latch", "pfet", "M5", "M6"),
    ("latch_nfet", "latch", "nfet", "M7", "M8"),
)
TERMS = tuple(term for term, *_ in DIFFERENCES)
REFERRED = TERMS[1:]

FIT_METHOD = (
    "Least squares of each sample's vos_mv on its threshold differences in mV, M1 - M2 as the means over "
    "the fingers, M3 - M4, M5 - M6, M7 - M8, and a constant. Referral gain 1/|coefficient|, term "
    "|coefficient| x sample sigma of the difference, residual rms with 1 degree of freedom taken off."
)

UNKNOWN = "?????????"


class ReferralError(Exception):
    pass


# VARIANTS


def variant_sizes(name, path=SIZES):
    width, length, fingers, changes = VARIANTS[name]
    sizes = load_sizes(path)
    sizes["pair"]["nfet"].update(width=width, length=length, fingers=fingers)
    sizes["pair_dummy"]["nfet"].update(width=width, length=length, fingers=1)
    return changed_sizes(sizes, changes)


def variant_config(text, netlist):
    """signoff's configuration with the cell's schematic at NETLIST and no layout."""
    try:
        text = spice.schematic_config(text, CELL, netlist)
    except SpiceError as error:
        raise ReferralError(f"{CONFIG}: {error}") from None
    cells = [cell for cell in tomllib.loads(text).get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1 or cells[0].get("schematic") != str(netlist) or cells[0].get("layout") != "":
        raise ReferralError(f"{CONFIG}: the schematic and layout lines are not those of cell {CELL}")
    return text


def simulate(name, sizes, work, jobs, vcm=None):
    """Offset bench on the variant's schematic, the folder of signoff's run."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(render(f"{CELL}.spice.j2", sizes, f"{SIZES} as variant {name} of char/referral_gains.py"))
    config = folder / CONFIG.name
    config.write_text(variant_config(CONFIG.read_text(), netlist))

    out = folder / BENCH
    log = folder / "signoff.log"
    command = ["signoff", "sim", str(config), BENCH, "--schematic", "-j", str(jobs), "--out", str(out)]
    if vcm is not None:
        command += ["--at", f"vcm={vcm}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row misses, as the offset row does at Vcm
    # 3.0 V. Every sample's own vos_mv is read and checked after this.
    if result.returncode not in (0, 1):
        raise ReferralError(f"{name}: signoff sim exited {result.returncode}, see {log}")
    return out


def sample_folders(out, vcm=None):
    prefix = f"{CORNER}_sample_" if vcm is None else f"{CORNER}_vcm_{vcm}_sample_"
    folders = spice.sample_runs(out / "spec" / BENCH, prefix)
    if len(folders) < SAMPLES:
        raise ReferralError(f"{out}: {len(folders)} samples at {CORNER}, the fit takes {SAMPLES}")
    return [folders[number] for number in sorted(folders)]


# NGSPICE


def vth_deck(bench):
    """The sample's own deck up to its control block, then an operating point and the thresholds."""
    lines = bench.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise ReferralError("no .control line in run.sp")
    return "\n".join(lines[:starts[0]] + [".control", "set num_threads=1", "op", "show all : vth", ".endc", ".end", ""])


def run_vth(folder, init):
    # Without signoff's .spiceinit the Monte Carlo draw is not the bench's
    return spice.run(vth_deck((folder / "run.sp").read_text()), folder, DECK, init=init)


# PARSING


def read_offset(log):
    """vos_mv of one sample from its run.log, in mV."""
    try:
        value = spice.printed(log, "vos_mv")
    except SpiceError as error:
        raise ReferralError(str(error)) from None
    if abs(value) >= WINDOW_MV - 1e-6:
        raise ReferralError(f"vos_mv {value} is at the edge of the +-{WINDOW_MV} mV window")
    return value


def read_thresholds(output):
    """Threshold in V of each MOSFET in the output of show all : vth, by instance path.

    ngspice cuts names to 21 characters, as in m.xdut.xm1_0.msky130_, so the
    instance path is taken from between m. and the last dot. A threshold that
    ngspice could not give is None.
    """
    thresholds = {}
    devices = None
    for line in output.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            devices = fields[1:]
        elif fields[0] == "vth" and devices is not None:
            values = fields[1:]
            if len(values) != len(devices):
                raise ReferralError(f"{len(values)} thresholds for {len(devices)} devices in {line.strip()!r}")
            for device, value in zip(devices, values):
                if not device.startswith("m.") or device.count(".") < 2:
                    continue
                path = device[2:device.rindex(".")]
                if path in thresholds:
                    raise ReferralError(f"device {path} appears twice in the vth output")
                if value == UNKNOWN:
                    thresholds[path] = None
                    continue
                try:
                    thresholds[path] = float(value)
                except ValueError:
                    thresholds[path] = math.nan
                if not math.isfinite(thresholds[path]):
                    raise ReferralError(f"vth of {path} reads {value!r}, not a number or {UNKNOWN}")
            devices = None
    return thresholds


def instances(device, fingers):
    """Instance paths of a device as crivo_core.spice.j2 names its fingers."""
    if fingers == 1:
        return [f"xdut.x{device.lower()}"]
    return [f"xdut.x{device.lower()}_{finger}" for finger in range(fingers)]


def mean_threshold(thresholds, device, fingers):
    values = []
    for path in instances(device, fingers):
        if path not in thresholds:
            raise ReferralError(f"no vth of {path}")
        if thresholds[path] is None:
            raise ReferralError(f"vth of {path} is {UNKNOWN}")
        values.append(thresholds[path])
    return sum(values) / len(values)


def threshold_differences(thresholds, sizes):
    """Threshold differences of the device pairs in mV, in the order of TERMS."""
    differences = []
    for _, group, kind, plus, minus in DIFFERENCES:
        fingers = sizes[group][kind]["fingers"]
        differences.append(1e3 * (mean_threshold(thresholds, plus, fingers) - mean_threshold(thresholds, minus, fingers)))
    return differences


def sample(folder, init, sizes):
    try:
        offset = read_offset((folder / "run.log").read_text())
        differences = threshold_differences(read_thresholds(run_vth(folder, init)), sizes)
    except ReferralError as error:
        raise ReferralError(f"{folder}: {error}") from None
    return offset, differences


# REGRESSION


def regress(offsets, differences):
    """Coefficients of the offset on the threshold differences and what they refer to the input."""
    offsets = np.asarray(offsets, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 2 or differences.shape != (offsets.size, len(TERMS)):
        raise ReferralError(f"differences of shape {differences.shape} for {offsets.size} samples and {len(TERMS)} terms")
    matrix = np.column_stack([differences, np.ones(offsets.size)])
    unknowns = matrix.shape[1]
    if offsets.size < unknowns:
        raise ReferralError(f"{offsets.size} samples for {unknowns} unknowns")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(offsets))):
        raise ReferralError("offsets or differences hold NaN or infinite values")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, offsets, rcond=None)
    if rank < unknowns:
        raise ReferralError(f"rank {rank} of {unknowns}, some differences do not vary on their own")

    # The residual rms is taken over n - 1, like the sample sigma of the
    # offset that it is set against
    residual = offsets - matrix @ coefficients
    spreads = differences.std(axis=0, ddof=1)
    slopes = dict(zip(TERMS, coefficients[:-1].tolist()))
    return {
        "coefficients": {**slopes, "constant": float(coefficients[-1])},
        "referral_gains": {term: 1 / abs(slopes[term]) for term in REFERRED},
        "dvth_sigma_mv": dict(zip(TERMS, spreads.tolist())),
        "terms_mv": {term: abs(slopes[term]) * spread for term, spread in zip(TERMS, spreads.tolist())},
        "vos_sigma_mv": float(offsets.std(ddof=1)),
        "residual_rms_mv": float(np.sqrt(np.sum(residual**2) / (offsets.size - 1))),
    }


# MAIN


def characterise(name, work, jobs, vcm=None):
    sizes = variant_sizes(name)
    out = simulate(name, sizes, work, jobs, vcm)
    folders = sample_folders(out, vcm)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sample, folder, out / "spice", sizes) for folder in folders]
        rows = [future.result() for future in futures]
    offsets = [offset for offset, _ in rows]
    differences = [row for _, row in rows]

    width, length, fingers, changes = VARIANTS[name]
    return {
        "pair": {"width": width, "length": length, "fingers": fingers},
        "changes": changes,
        "samples": len(rows),
        **regress(offsets, differences),
        "vos_mv": offsets,
        "dvth_mv": {term: [row[index] for row in differences] for index, term in enumerate(TERMS)},
    }


def summary(name, result):
    coefficients = result["coefficients"]
    gains = result["referral_gains"]
    terms = result["terms_mv"]
    return (
        f"{name}: coef pair {coefficients['pair']:.3f} switch {coefficients['switch']:.4f} "
        f"latch_pfet {coefficients['latch_pfet']:.4f} latch_nfet {coefficients['latch_nfet']:.4f} "
        f"constant {coefficients['constant']:.3f}, "
        f"gain switch {gains['switch']:.2f} latch_pfet {gains['latch_pfet']:.1f} latch_nfet {gains['latch_nfet']:.1f}, "
        f"terms pair {terms['pair']:.3f} switch {terms['switch']:.3f} latch_pfet {terms['latch_pfet']:.3f} "
        f"latch_nfet {terms['latch_nfet']:.3f} mV, "
        f"sigma {result['vos_sigma_mv']:.3f} mV, residual rms {result['residual_rms_mv']:.3f} mV"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Referral gains of the switches and latch of crivo_core from the offset bench")
    parser.add_argument("--work", type=Path, default=Path("build/referral"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--variant", action="append", choices=list(VARIANTS), help="all variants by default")
    parser.add_argument("--vcm", help="input common mode in V, as the bench's signoff run names it; the corner's by default")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"{args.jobs} jobs, at least 1 is needed")

    results = {}
    try:
        for name in args.variant or list(VARIANTS):
            results[name] = characterise(name, args.work, args.jobs, args.vcm)
            print(summary(name, results[name]), flush=True)
    except (ReferralError, SpiceError, SizeError, OSError) as error:
        print(f"referral_gains: {error}", file=sys.stderr)
        return 1

    document = rounded({"corner": CORNER, "vcm": args.vcm, "fit": FIT_METHOD, "variants": results})
    name = "referral_gains.json" if args.vcm is None else f"referral_gains_vcm_{args.vcm}.json"
    (args.work / name).write_text(json.dumps(document, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
