import argparse
import re
import subprocess
import sys
from pathlib import Path

from crivo import spice

CONFIG = Path("signoff/comparator.toml")
DECK = Path("char/trim_vcm.sp")
BENCH = "trim_vcm"
CORNER = "tt_27"
SAMPLES = 8
JOBS = 3
FIGURES = ("trim_code", "vos_1p4_mv", "vos_1p65_mv", "vos_3p0_mv", "shift_mv")
OFFSETS = FIGURES[1:4]

# Window of char/trim_vcm.sp. An offset outside it is printed as the edge,
# which leaves the shift unknown.
WINDOW_MV = 102.4
SHIFT_LIMIT_MV = 3

BENCH_ENTRY = f"""
# Trimmed offset over Vcm, char/trim_vcm.py
[[bench]]
name = "{BENCH}"
deck = "{DECK}"
cell = "crivo_tile"
"""


class TrimVcmError(Exception):
    pass


# SIGNOFF RUN


def simulate(work, code_zero, jobs):
    config = work / CONFIG.name
    config.write_text(CONFIG.read_text() + BENCH_ENTRY)

    name = "code_zero" if code_zero else "trimmed"
    out = work / name
    log = work / f"{name}.log"
    command = ["signoff", "sim", str(config), BENCH, "--schematic", "--corner", CORNER,
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)]
    if code_zero:
        command += ["--at", "search=0"]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimVcmError(f"signoff sim exited {result.returncode}, see {log}")
    return out


def sample_folders(out):
    folders = {}
    for folder in (out / "spec" / BENCH).glob(f"{CORNER}_*sample_*"):
        number = folder.name.rpartition("_sample_")[2]
        if number.isdigit():
            folders[int(number)] = folder
    if sorted(folders) != list(range(1, SAMPLES + 1)):
        raise TrimVcmError(f"{out}: samples {sorted(folders)} at {CORNER}, 1 to {SAMPLES} are expected")
    return folders


# PARSING


def read_figures(log):
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = spice.printed(log, name)
        except spice.SpiceError as error:
            undecided = re.findall(r"^trim_vcm: .*$", log, flags=re.M)
            raise TrimVcmError(undecided[0] if undecided else str(error)) from None
    return figures


# MAIN


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of crivo_tile at Vcm 1.4, 1.65 and 3.0 V at the trim code found at 1.65 V")
    parser.add_argument("--work", type=Path, default=Path("build/trim_vcm"))
    parser.add_argument("--code-zero", action="store_true", help="skip the trim search and keep code zero")
    parser.add_argument("-j", dest="jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        args.work.mkdir(parents=True, exist_ok=True)
        out = simulate(args.work, args.code_zero, args.jobs)
        rows = {}
        for number, folder in sorted(sample_folders(out).items()):
            try:
                rows[number] = read_figures((folder / "run.log").read_text())
            except TrimVcmError as error:
                raise TrimVcmError(f"{folder}: {error}") from None
    except (TrimVcmError, OSError) as error:
        print(f"trim_vcm: {error}", file=sys.stderr)
        return 1

    print("| Sample | Code | Vos at 1.4 V (mV) | Vos at 1.65 V (mV) | Vos at 3.0 V (mV) | Shift (mV) |")
    print("|---|---|---|---|---|---|")
    for number, row in rows.items():
        cells = [f"{row[name]:.2f}" for name in OFFSETS]
        print(f"| {number} | {row['trim_code']:.0f} | {' | '.join(cells)} | {row['shift_mv']:.2f} |")
    largest = max(row["shift_mv"] for row in rows.values())
    print(f"largest shift {largest:.2f} mV, limit {SHIFT_LIMIT_MV} mV")

    clipped = [number for number, row in rows.items() if any(abs(row[name]) >= WINDOW_MV - 1e-6 for name in OFFSETS)]
    if clipped:
        print(f"trim_vcm: samples {clipped} have an offset at the edge of the +-{WINDOW_MV} mV window", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
