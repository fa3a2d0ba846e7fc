import re
from dataclasses import dataclass
from pathlib import Path

from crivo.layout.primitives import nm

MODELS = {
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet",
    "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
}


@dataclass
class Instance:
    name: str
    device: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass
class Netlist:
    name: str
    ports: list
    devices: dict


def parse_length(text):
    value = text.lower().rstrip("u")
    return nm(float(value))


def read_netlist(path, cell):
    return parse_netlist(Path(path).read_text(), cell, path)


def parse_netlist(text, cell, path="netlist"):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("x"):
            raise ValueError(f"{path}: no layout for {line}")
        elif inside:
            name, drain, gate, source, bulk, model = words[:6]
            if model not in MODELS:
                raise ValueError(f"{name}: no layout for model {model}")
            params = dict(word.split("=", 1) for word in words[6:])
            try:
                width, length = parse_length(params["w"]), parse_length(params["l"])
            except (KeyError, ValueError):
                raise ValueError(f"{name}: no width and length in {line}") from None
            instance = name[1:]
            match = re.fullmatch(r"(.+)_(\d+)", instance)
            device = match.group(1) if match else instance
            devices.setdefault(device, []).append(Instance(instance, device, MODELS[model], drain, gate, source, bulk, width, length))
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return Netlist(cell, ports, devices)

