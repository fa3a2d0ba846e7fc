import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

LIMITS = Path("signoff/comparator.limits.toml")
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")

# ngspice goes on after some errors and still exits 0
FAILURE = re.compile(r"error|aborted|cannot|can't find|unknown (subckt|model|device)|singular matrix|timestep too small", re.I)


class SpiceError(Exception):
    pass


# MODEL LIBRARY


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library {path}")
    return path


def library_section(section, library=None):
    """Lines of one section of a model library, to stand in place of its .lib line.

    Every .include comes out with an absolute path and every nested
    .lib FILE SECTION is expanded in place. ngspice's own .lib costs seconds
    of CPU a process on the kit's combined library (doc/ci_time.md). Comments
    and blank lines are left out, and any line other than .param, its
    continuations, .include and .lib fails.
    """
    path = models() if library is None else Path(library)
    return expand(path, section, [])


def expand(library, section, parents):
    library = absolute(library)
    if (library, section) in parents:
        chain = " -> ".join(f"{name} of {file}" for file, name in [*parents, (library, section)])
        raise SpiceError(f"section {section} of {library} includes itself: {chain}")
    known = library_sections(library)
    if section not in known:
        raise SpiceError(f"no section {section} in {library}; known sections are {', '.join(known)}")

    lines = []
    loads = 0
    in_param = False
    for number, line in known[section]:
        words = line.split()
        where = f"line {number} of {library}, section {section}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword.startswith("+"):
            if not in_param:
                raise SpiceError(f"{where}: continuation of no .param line: {line.strip()!r}")
            lines.append(line)
            continue
        in_param = keyword == ".param"
        if in_param:
            lines.append(line)
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise SpiceError(f"{where}: .include takes one path: {line.strip()!r}")
            lines.append(f".include {named_file(library, words[1], where)}")
            loads += 1
        elif keyword == ".lib":
            if len(words) != 3:
                raise SpiceError(f"{where}: .lib in a section takes a file and a section: {line.strip()!r}")
            lines += expand(named_file(library, words[1], where), words[2], [*parents, (library, section)])
            loads += 1
        else:
            raise SpiceError(f"{where}: cannot expand {line.strip()!r}")
    if not loads:
        raise SpiceError(f"section {section} of {library} includes no file")
    return lines


def absolute(path):
    # Symbolic links stay, so that the paths stay under PDK_ROOT
    return Path(os.path.normpath(Path(path).absolute()))


def named_file(library, name, where):
    """A file named in a library, relative to the library's folder as ngspice takes it."""
    path = absolute(library.parent / name.strip("\"'"))
    if not path.is_file():
        raise SpiceError(f"{where}: no file {path}")
    return path


def library_sections(path):
    """Numbered lines of each section of a library file, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read model library {path}: {error}") from None
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            if current is not None:
                raise SpiceError(f"line {number} of {path}: section {words[1]} starts inside section {current}")
            if words[1] in found:
                raise SpiceError(f"line {number} of {path}: section {words[1]} defined twice")
            current = words[1]
            found[current] = []
        elif keyword == ".endl":
            if current is None:
                raise SpiceError(f"line {number} of {path}: .endl outside a section")
            if len(words) > 1 and words[1] != current:
                raise SpiceError(f"line {number} of {path}: .endl {words[1]} closes section {current}")
            current = None
        elif current is not None:
            found[current].append((number, line))
    if current is not None:
        raise SpiceError(f"{path}: section {current} has no .endl")
    if not found:
        raise SpiceError(f"{path}: no .lib section")
    return found


# DEVICES AND CORNERS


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


# NGSPICE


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


def schematic_config(text, cell, netlist):
    """A signoff configuration with CELL's schematic at NETLIST and no layout."""
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.strip() == "[[cell]]"]
    ours = [index for index in starts if index + 1 < len(lines) and lines[index + 1].strip() == f'name = "{cell}"']
    if len(ours) != 1:
        raise SpiceError(f"{len(ours)} [[cell]] tables named {cell}, one is expected")
    end = next((index for index in range(ours[0] + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    schematics = layouts = 0
    for index in range(ours[0], end):
        if lines[index].startswith("schematic = "):
            lines[index] = f"schematic = {json.dumps(str(netlist))}\n"
            schematics += 1
        elif lines[index].startswith("layout = "):
            lines[index] = 'layout = ""\n'
            layouts += 1
    if schematics != 1 or layouts != 1:
        raise SpiceError(f"{schematics} schematic and {layouts} layout lines in cell {cell}, one of each is expected")
    return "".join(lines)


def sample_runs(folder, prefix):
    """{sample number: run folder} of the runs under FOLDER named PREFIX and a number."""
    runs = {}
    for run in Path(folder).glob(prefix + "*"):
        number = run.name.removeprefix(prefix)
        if number.isdigit():
            runs[int(number)] = run
    return runs


def printed(output, name):
    """The value of the one line NAME = value in a bench's output."""
    lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", output, re.M)
    if not lines:
        raise SpiceError(f"no line {name} = number")
    if len(lines) > 1:
        raise SpiceError(f"{len(lines)} lines of {name}, one is expected")
    text = lines[0].strip()
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SpiceError(f"{name} reads {text!r}, not a number")
    return value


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


# COMMAND


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.spice", description="lines of a section of the kit's model library, in place of its .lib line")
    parser.add_argument("section")
    parser.add_argument("--library", help="library file, the kit's combined library by default")
    args = parser.parse_args(argv)
    try:
        lines = library_section(args.section, args.library)
    except SpiceError as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
