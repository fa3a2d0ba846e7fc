import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

LIMITS = Path("signoff/comparator.limits.toml")
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# ngspice goes on after some errors and still exits 0
FAILURE = re.compile(r"error|aborted|cannot|can't find|unknown (subckt|model|device)|singular matrix|timestep too small", re.I)


class SpiceError(Exception):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library {path}")
    return path


def check_device(device):
    if device not in DEVICES:
        raise SpiceError(f"unknown device {device}; the 5 V devices are {', '.join(DEVICES)}")
    return device


def polarity(device):
    """+1 for the nfet, -1 for the pfet, whose voltages and currents a deck turns over."""
    return 1 if check_device(device).startswith("nfet") else -1


def corners(limits=LIMITS):
    try:
        text = Path(limits).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {limits}: {error}") from None
    return {corner["name"]: corner for corner in tomllib.loads(text)["corner"]}


def load_corner(name, limits=LIMITS):
    known = corners(limits)
    if name not in known:
        raise SpiceError(f"no corner {name} in {limits}; known corners are {', '.join(known)}")
    return known[name]


def run(deck, work, name, init=None):
    """Write a deck to WORK/NAME.sp, run ngspice in batch on one thread, return its output.

    INIT is a folder whose .spiceinit ngspice reads, as signoff sets one for
    its bench runs. Its Monte Carlo draw differs without that file.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.sp"
    path.write_text(deck)
    log = work / f"{name}.out"
    environment = None if init is None else {**os.environ, "SPICE_USERINIT_DIR": str(Path(init).resolve())}
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or FAILURE.search(output):
        raise SpiceError(f"ngspice failed on {path}, see {log}")
    return output


def read_raw(path):
    """Vectors of a real ngspice binary raw file, by name, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count in the header") from None
    if count != len(names):
        raise SpiceError(f"{path}: header names {len(names)} variables, counts {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpiceError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: data holds NaN or infinite values")
    return {name: values[:, index].copy() for index, name in enumerate(names)}
