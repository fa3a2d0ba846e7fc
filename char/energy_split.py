import argparse
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crivo import energy, sizer, spice, tables
from crivo.spice import SpiceError

SCHEMATIC = Path("build/netlist/crivo_core.spice")
BENCH = Path("benches/decision.sp")
CONFIG = Path("signoff/comparator.toml")
LIMITS = Path("signoff/comparator.limits.toml")
SIZES = Path("design/crivo_core.toml")
CELL = "crivo_core"
PORTS = ("vdd", "vss", "inp", "inn", "clk", "outp", "outn")
CORNERS = ("tt_27", "ff_125")

# As the sign-off tool writes it for its own deck runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The block sources add up to the supply to within this share of it
SUM_TOLERANCE = 1e-3

# The split deck's supply energy and the decision bench's figure agree to
# within this share. They are one circuit, the ammeters aside.
BENCH_TOLERANCE = 0.01

# Period 1 of the decision bench, its first comparison after the settling
# period. Reset runs from its start to clk1 crossing VDD/2, evaluation from
# there to its end.
PERIOD_INDEX = 1
PHASES = ("reset", "evaluation")


class SplitError(Exception):
    pass


# ROLES
# Each device is told by its gate and channel nets, so that the extracted
# netlist, whose devices are X0, X1 ... with drain and source in either
# order, is split like the schematic.
INVERTERS = {
    "clk": ("clock_in", "clk_bar"),
    "clk_bar": ("clock_drive", "clk1"),
    "clk1": ("delay_first", "clk2_bar"),
    "clk2_bar": ("delay_second", "clk2"),
    "latch_minus": ("output", "outp"),
    "latch_plus": ("output", "outn"),
}
OTHER_SIDE = {"latch_minus": "latch_plus", "latch_plus": "latch_minus"}
PRE_OF = {"latch_minus": "pre_minus", "latch_plus": "pre_plus"}

# Stages whose VDD terminals go through an ammeter of their own, named as the
# groups of design/crivo_core.toml. latch is the pull-ups M5 and M6. wiring
# takes the extracted capacitors between VDD and another net.
STAGES = ("clock_in", "clock_drive", "delay_first", "delay_second", "latch", "reset", "output", "equaliser")
INVERTER_STAGES = ("clock_in", "clock_drive", "delay_first", "delay_second", "output")
BLOCKS = {
    "clock_buffer": ("clock_in", "clock_drive"),
    "delay_line": ("delay_first", "delay_second"),
    "reset": ("reset",),
    "pull_ups": ("latch",),
    "output": ("output",),
    "equaliser": ("equaliser",),
    "wiring": ("wiring",),
}
MODELLED = ("clock_buffer", "delay_line", "reset", "pull_ups", "output")

# The model's terms by kind, for the report
TERM_KINDS = {
    "node charge": ("nets", "latch_node", "drains", "tail", "latch_tail"),
    "gate-drain": ("gate_drain", "drain_channel"),
    "pair channel": ("pair_channel",),
    "inverter crowbar": ("crowbar",),
    "latch crowbar": ("reset_crowbar", "feed", "regeneration"),
}

# Levels read from the run, at clk1 for the end of reset and at clk2
LEVELS = {"pre_minus": "clk1", "pre_plus": "clk1", "tail": "clk1", "latch_tail": "clk1", "latch_minus": "clk2", "latch_plus": "clk2"}
FET = re.compile(r"sky130_fd_pr__(nfet|pfet)_g5v0d10v5$", re.I)


def base(net):
    """Net of an extracted node, whose name carries the net's and a suffix after a double underscore."""
    return net.split("__")[0].lower()


def role(kind, gate, channel):
    """(stage, net) of a device by its nets, or None for a device that the split does not meter."""
    gate = base(gate)
    channel = {base(net) for net in channel}
    rail = "vdd" if kind == "pfet" else "vss"
    if gate in INVERTERS and channel == {rail, INVERTERS[gate][1]}:
        return INVERTERS[gate]
    if kind == "pfet" and gate in OTHER_SIDE and channel == {"vdd", OTHER_SIDE[gate]}:
        return ("latch", OTHER_SIDE[gate])
    if kind == "pfet" and gate == "clk1" and channel in ({"vdd", "latch_minus"}, {"vdd", "latch_plus"}):
        return ("reset", (channel - {"vdd"}).pop())
    if kind == "pfet" and gate == "clk1" and channel == {"pre_minus", "pre_plus"}:
        return ("equaliser", "pre_minus")
    if kind == "nfet" and gate in OTHER_SIDE and channel == {OTHER_SIDE[gate], PRE_OF[OTHER_SIDE[gate]]}:
        return ("switch", OTHER_SIDE[gate])
    if kind == "nfet" and gate == "clk2" and channel == {"latch_tail", "vss"}:
        return ("latch_tail", "latch_tail")
    return None


# NETLIST


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise SplitError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_netlist(text):
    """The netlist with an ammeter on every VDD terminal of each stage, and on the switches' and the equaliser's channels.

    Returns the text, the ammeters as {name: [sources]}, the metered devices
    as {(stage, net, kind): [instances]} and the nodes of each net. An
    ammeter is a 0 V source from the original node to a new one, so that its
    current is positive into the device.
    """
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} subcircuits {CELL} in the netlist, one is expected")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise SplitError(f"subcircuit {CELL} has no .ends")

    meters = {}
    added = {}
    devices = {}
    nodes = set()

    def metered(name, node):
        if (name, node) not in added:
            added[(name, node)] = (f"v{name}_{len(added)}", f"split_{len(added)}")
            meters.setdefault(name, []).append(added[(name, node)][0])
        return added[(name, node)][1]

    rewritten = []
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if not words or words[0].startswith("*"):
            rewritten.append(line)
            continue
        letter = words[0][0].lower()
        if letter == "x":
            nodes.update(words[1:5])
            rewritten.append(split_device(words, metered, devices))
        elif letter in "cr" and len(words) >= 4:
            nodes.update(words[1:3])
            rewritten.append(split_passive(words, metered))
        elif any(base(word) == "vdd" for word in words[1:]):
            raise SplitError(f"cannot meter the VDD terminal of {words[0]}: {line.strip()!r}")
        else:
            rewritten.append(line)

    wanted = [(stage, net, kind) for stage, net in set(INVERTERS.values()) for kind in ("nfet", "pfet")]
    wanted += [("latch", "latch_minus", "pfet"), ("latch", "latch_plus", "pfet"), ("reset", "latch_minus", "pfet"),
               ("reset", "latch_plus", "pfet"), ("switch", "latch_minus", "nfet"), ("switch", "latch_plus", "nfet"),
               ("equaliser", "pre_minus", "pfet"), ("latch_tail", "latch_tail", "nfet")]
    missing = sorted(f"{kind} of {stage} on {net}" for stage, net, kind in wanted if (stage, net, kind) not in devices)
    if missing:
        raise SplitError(f"no {', '.join(missing)} in the netlist")

    sources = [f"{name} {node} {new} 0" for (_, node), (name, new) in added.items()]
    lines[starts[0] + 1:ends[0]] = ["* AMMETERS OF THE SUPPLY SPLIT", *sources, *rewritten]
    return "\n".join(lines) + "\n", meters, devices, net_nodes(nodes)


def split_device(words, metered, devices):
    if len(words) < 6:
        raise SplitError(f"device {words[0]} has fewer than four nets and a model")
    match = FET.match(words[5])
    nets = words[1:5]
    if not match:
        if any(base(net) == "vdd" for net in nets):
            raise SplitError(f"cannot meter {words[0]} of model {words[5]} on VDD")
        return " ".join(words)
    kind = match.group(1).lower()
    drain, gate, source, _ = nets
    part = role(kind, gate, (drain, source))
    if part is None:
        if any(base(net) == "vdd" for net in nets):
            raise SplitError(f"{words[0]} sits on VDD but is none of the metered devices")
        return " ".join(words)
    stage, net = part
    devices.setdefault((stage, net, kind), []).append((words[0].lower(), words[5].lower()))
    changed = list(nets)
    for index in (0, 2, 3):
        node = nets[index]
        if base(node) == "vdd":
            changed[index] = metered(f"supply_{stage}", node)
        elif index != 3 and stage == "switch" and base(node) == net:
            changed[index] = metered(f"switch_{net}", node)
        elif index != 3 and stage == "equaliser" and base(node) == "pre_minus":
            changed[index] = metered("equaliser", node)
    return " ".join([words[0], *changed, *words[5:]])


def split_passive(words, metered):
    first, second = words[1:3]
    on_vdd = [base(first) == "vdd", base(second) == "vdd"]
    if on_vdd == [True, True] or not any(on_vdd):
        return " ".join(words)
    if words[0][0].lower() == "r":
        raise SplitError(f"resistor {words[0]} joins VDD to {second if on_vdd[0] else first}")
    nodes = [metered("supply_wiring", node) if vdd else node for node, vdd in zip((first, second), on_vdd)]
    return " ".join([words[0], *nodes, *words[3:]])


def net_nodes(nodes):
    """One node of each net, the net's own name where the netlist has it."""
    chosen = {}
    for node in sorted(nodes):
        net = base(node)
        if node.lower() == net or net not in chosen:
            chosen[net] = node
    return chosen


# DECK


def bench_circuit(path=BENCH):
    """The decision bench's lines from after its title up to its control block."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SplitError(f"{path}: {len(starts)} control blocks, one is expected")
    return lines[1:starts[0]]


def energy_row(limits=LIMITS):
    """The energy row's conditions, as its at table gives them."""
    found = [row for row in read_toml(limits).get("spec", []) if row.get("name") == "energy"]
    if len(found) != 1 or "vid" not in found[0].get("at", {}):
        raise SplitError(f"{limits}: one energy row with a vid is expected")
    return found[0]["at"]


def highest_vcm(config=CONFIG):
    """The top of the Vcm range, the highest Vcm of our energy_over_vcm row."""
    found = [row for row in read_toml(config).get("spec", []) if row.get("name") == "energy_over_vcm"]
    if len(found) != 1 or not found[0].get("at", {}).get("vcm"):
        raise SplitError(f"{config}: one energy_over_vcm row with a list of Vcm is expected")
    return max(found[0]["at"]["vcm"])


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SplitError(f"cannot read {path}: {error}") from None


def probe(net, nodes):
    """Voltage of a net in the deck, a port's at the bench's own node."""
    return f"v({net})" if net in PORTS else f"v(xdut.{nodes[net]})"


def channel(instance, model):
    """The drain current magnitude that ngspice keeps for a device of the kit, whose model sits inside a subcircuit."""
    return f"@m.xdut.{instance}.m{model}[id]"


def vectors(meters, devices, nodes):
    """Expression of each vector that the deck integrates, by name."""
    found = {"supply": "-i(vvdd)"}
    for name, sources in meters.items():
        found[name] = " + ".join(f"i(v.xdut.{source})" for source in sources)

    # Crowbar of each inverter, the lesser of the current that its pfet
    # passes from VDD into the output and that its nfet passes from the
    # output to ground. ngspice keeps the magnitude of a channel current,
    # so each is taken only while the output lies between the rails.
    for stage, net in sorted(set(INVERTERS.values())):
        output = probe(net, nodes)
        pushed = " + ".join(channel(*device) for device in devices[(stage, net, "pfet")])
        pulled = " + ".join(channel(*device) for device in devices[(stage, net, "nfet")])
        found[f"push_{stage}_{net}"] = f"({pushed}) * ({output} lt v(vdd))"
        found[f"pull_{stage}_{net}"] = f"({pulled}) * ({output} gt 0)"
        found[f"crowbar_{stage}_{net}"] = (f"(push_{stage}_{net} + pull_{stage}_{net}"
                                           f" - abs(push_{stage}_{net} - pull_{stage}_{net}))/2")
    found["latch_tail"] = " + ".join(channel(*device) for device in devices[("latch_tail", "latch_tail", "nfet")])
    return found


def integrated(name):
    return not name.startswith(("push_", "pull_"))


def control(found, devices, nodes):
    saved = " ".join(channel(*device) for key in sorted(devices) for device in devices[key])
    lines = [
        ".control",
        f"save all {saved}",
        "let period = period_value",
        "let midpoint = vdd_value/2",
        "let stop = 3*period",
        "tran $&print_step_value $&stop",
        f"let begin = {PERIOD_INDEX}*period",
        "let start = begin + period/2",
        "let end = begin + period",
        "meas tran clk1_time when v(xdut.clk1)=$&midpoint rise=1 from=$&start to=$&end",
        "meas tran clk2_time when v(xdut.clk2)=$&midpoint rise=1 from=$&start to=$&end",
        'echo "split time clk1 = $&clk1_time"',
        'echo "split time clk2 = $&clk2_time"',
    ]
    for net, clock in LEVELS.items():
        lines += [f"meas tran level_{net} find v(xdut.{nodes[net]}) at=$&{clock}_time",
                  f'echo "split level {net} = $&level_{net}"']
    for name, expression in found.items():
        lines.append(f"let {name} = {expression}")
        if integrated(name):
            lines += [f"meas tran {name}_reset integ {name} from=$&begin to=$&clk1_time",
                      f"meas tran {name}_evaluation integ {name} from=$&clk1_time to=$&end"]
            lines += [f'echo "split charge {name} {phase} = $&{name}_{phase}"' for phase in PHASES]
    lines.append(".endc")
    return lines


def deck(netlist, corner, vcm, vid, found, devices, nodes):
    params = corner["params"]
    return "\n".join([
        f"* crivo_core supply split at {corner['name']}, Vcm {vcm:g} V, written by char/energy_split.py",
        *spice.library_section(corner["process"]),
        ".option seed=1 klu",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param fclk={params['fclk']}",
        f".param cload={params['cload']}",
        f".param vcm={vcm}",
        f".param vid={vid}",
        f".include {Path(netlist).resolve()}",
        *bench_circuit(),
        *control(found, devices, nodes),
        ".end",
        "",
    ])


# RESULTS

LINE = re.compile(r"split (charge) (\w+) (reset|evaluation) = (\S+)|split (time) (clk1|clk2) = (\S+)|split (level) (\w+) = (\S+)")


def parse(output, names):
    """Charges in C of the integrated vectors by (name, phase), clk1's and clk2's times and the levels, from the deck's output."""
    found = {"charge": {}, "time": {}, "level": {}}
    for line in output.splitlines():
        if not line.startswith("split "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SplitError(f"unparsed line {line.strip()!r}")
        words = [word for word in match.groups() if word is not None]
        kind, key, text = words[0], tuple(words[1:-1]), words[-1]
        value = number(text, f"{line.strip()!r} holds no number")
        key = key if len(key) > 1 else key[0]
        if key in found[kind]:
            raise SplitError(f"{line.strip()!r} is printed twice")
        found[kind][key] = value
    expected = {
        "charge": {(name, phase) for name in names for phase in PHASES},
        "time": {"clk1", "clk2"},
        "level": set(LEVELS),
    }
    for kind, keys in expected.items():
        missing = sorted(" ".join(key) if isinstance(key, tuple) else key for key in keys - set(found[kind]))
        if missing:
            raise SplitError(f"no {kind} line of {', '.join(missing)}")
        unknown = sorted(" ".join(key) if isinstance(key, tuple) else key for key in set(found[kind]) - keys)
        if unknown:
            raise SplitError(f"{kind} lines of unknown {', '.join(unknown)}")
    return found


def blocks(charges, vdd, tolerance=SUM_TOLERANCE):
    """Energy in J of each block and of its parts, from the integrated charges."""
    def total(name):
        return sum(charges[(name, phase)] for phase in PHASES)

    missing = [stage for stage in STAGES if (f"supply_{stage}", "reset") not in charges]
    if missing:
        raise SplitError(f"no supply charge of {', '.join(missing)}")
    result = {}
    for block, stages in BLOCKS.items():
        result[block] = vdd * sum(total(f"supply_{stage}") for stage in stages if (f"supply_{stage}", "reset") in charges)
    crowbar = {stage: 0.0 for stage in INVERTER_STAGES}
    for stage, net in set(INVERTERS.values()):
        crowbar[stage] += total(f"crowbar_{stage}_{net}")
    parts = {
        "crowbar": {
            "clock_buffer": vdd * (crowbar["clock_in"] + crowbar["clock_drive"]),
            "delay_line": vdd * (crowbar["delay_first"] + crowbar["delay_second"]),
            "output": vdd * crowbar["output"],
        },
        "preamp_reset": vdd * (charges[("switch_latch_minus", "reset")] + charges[("switch_latch_plus", "reset")]),
        "preamp_evaluation": vdd * (charges[("switch_latch_minus", "evaluation")] + charges[("switch_latch_plus", "evaluation")]),
        "equaliser_channel": vdd * total("equaliser"),
        "reset_crowbar": vdd * charges[("latch_tail", "reset")],
        "latch_tail_evaluation": vdd * charges[("latch_tail", "evaluation")],
    }
    supply = vdd * total("supply")
    check_sum(result, supply, tolerance)
    return {"blocks": result, "parts": parts, "supply": supply}


def check_sum(result, supply, tolerance=SUM_TOLERANCE):
    summed = sum(result.values())
    if not supply > 0:
        raise SplitError(f"supply energy {supply:.4g} J is not positive")
    if abs(summed - supply) > tolerance * supply:
        raise SplitError(f"the blocks add up to {summed * 1e12:.4f} pJ and the supply gave {supply * 1e12:.4f} pJ, "
                         f"more than {tolerance:.1%} apart")


def check_bench(supply, bench, tolerance=BENCH_TOLERANCE):
    if not abs(supply - bench) <= tolerance * bench:
        raise SplitError(f"the split deck's supply gave {supply * 1e12:.4f} pJ and the decision bench "
                         f"{bench * 1e12:.4f} pJ, more than {tolerance:.0%} apart")


# MODEL


def model(corner_name, vcm, sizes, layout, run, directory):
    """crivo.energy's blocks as the sizer calls them, and at the run's t12 and latch level."""
    limits = spice.load_corner(corner_name)
    corner = sizer.Corner(corner_name, {**limits, "params": {**limits["params"], "vcm": vcm}}, directory)
    caps = sizer.node_caps(corner, sizes, layout)
    t12 = sizer.predict_t12(corner, sizes, caps)
    levels = sizer.discharge(corner, sizes, caps, t12)
    run_levels = {**levels, "latch": run["latch"]}
    reset = energy.reset_levels(corner, sizes, caps)
    gates, drains = energy.clock_charges(corner, sizes, reset, levels["latch"])
    chain = energy.clock_chain(corner, sizes, {net: caps[net] + (gates[net] + drains[net]) / corner.vdd for net in gates})
    return {
        "predicted": energy.block_energy(corner, sizes, caps, levels, t12),
        "predicted_terms": energy.block_terms(corner, sizes, caps, levels, t12),
        "run": energy.block_energy(corner, sizes, caps, run_levels, run["t12"]),
        "run_terms": energy.block_terms(corner, sizes, caps, run_levels, run["t12"]),
        "t12": t12,
        "latch": levels["latch"],
        "reset_levels": reset,
        "chain_t12": chain["t12"],
    }


def netlist_layout(text):
    """Wiring and junctions of each net of a netlist, as sizer.node_caps takes them from a drawing.

    The wiring is the capacitors on the net, where a capacitor between two
    of the nets counts on both. A junction strip is a device's kind, the
    area in um2 and perimeter in um of its terminal on the net, and its
    width in um, from ad, pd, as and ps. The schematic has neither.
    """
    spelled = {base(net): net for nets in sizer.WIRED_NETS.values() for net in nets}
    wiring = {net: 0.0 for net in spelled.values()}
    strips = {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise SplitError(f"capacitor line {line.strip()!r} has no value")
            value = number(words[3], words[0])
            for node in set(words[1:3]):
                if base(node) in spelled:
                    wiring[spelled[base(node)]] += value
        elif words[0][0].lower() == "x" and len(words) > 5 and FET.match(words[5]):
            kind = FET.match(words[5]).group(1).lower()
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            width = number(values.get("w", ""), words[0])
            for node, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
                if base(node) in spelled and area in values:
                    strips.setdefault(spelled[base(node)], []).append(
                        (kind, number(values[area], words[0]), number(values.get(perimeter, ""), words[0]), width))
    return {"wiring": wiring, "strips": strips}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SplitError(f"{where}, {text!r} is not a number")
    return value


# RUNS


def simulate(label, netlist, corner_name, vcm, work, vid):
    corner = spice.load_corner(corner_name)
    folder = work / label / f"{corner_name}_vcm_{vcm:g}"
    folder.mkdir(parents=True, exist_ok=True)
    text, meters, devices, nodes = split_netlist(Path(netlist).read_text())
    for net in LEVELS:
        if net not in nodes:
            raise SplitError(f"{netlist}: no node of net {net}")
    split = folder / f"{CELL}_split.spice"
    split.write_text(f"* {netlist} with the ammeters of char/energy_split.py\n" + text)
    found = vectors(meters, devices, nodes)
    (folder / ".spiceinit").write_text(SPICEINIT)
    output = spice.run(deck(split, corner, vcm, vid, found, devices, nodes), folder, "split", init=folder)
    return parse(output, [name for name in found if integrated(name)])


def run_bench(label, netlist, corner_name, vcm, work, vid):
    """Energy of period 1 from signoff's run of the decision bench on NETLIST."""
    folder = work / label / f"{corner_name}_vcm_{vcm:g}" / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / CONFIG.name
    config.write_text(spice.schematic_config(CONFIG.read_text(), CELL, Path(netlist).resolve()))
    command = ["signoff", "sim", str(config), "decision", "--schematic", "--corner", corner_name,
               "--at", f"vid={vid:g}", "--at", f"vcm={vcm:g}", "-j", "1", "--out", str(folder / "run")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row misses. The figure is read either way.
    if result.returncode not in (0, 1):
        raise SplitError(f"signoff sim exited {result.returncode}, see {folder / 'sim.log'}")
    runs = sorted((folder / "run" / "spec" / "decision").glob(f"{corner_name}_*/run.log"))
    if len(runs) != 1:
        raise SplitError(f"{len(runs)} decision runs of {corner_name} under {folder}, one is expected")
    return bench_energy(runs[0].read_text())


def bench_energy(output):
    """Energy in J of the first comparison that the decision bench prints."""
    values = re.findall(r"^energy_pj = (.*)$", output, re.M)
    if len(values) != 2:
        raise SplitError(f"{len(values)} energy_pj lines in the decision bench's log, two are expected")
    try:
        value = float(values[PERIOD_INDEX - 1])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SplitError(f"energy_pj reads {values[PERIOD_INDEX - 1]!r}")
    return value * 1e-12


# REPORT


def report(case, split, bench, times, levels, predicted):
    label, corner, vcm = case
    run_t12 = times["clk2"] - times["clk1"]
    lines = [f"{label} {corner} Vcm {vcm:g} V: supply {split['supply'] * 1e12:.3f} pJ, decision bench {bench * 1e12:.3f} pJ, "
             f"t12 {run_t12 * 1e9:.3f} ns (sizer {predicted['t12'] * 1e9:.3f} ns, clock chain {predicted['chain_t12'] * 1e9:.3f} ns)",
             "| Block | Measured (pJ) | Crowbar in it | Model | Model at the run's t12 and latch level |",
             "|---|---|---|---|---|"]
    for block, value in split["blocks"].items():
        crowbar = split["parts"]["crowbar"].get(block)
        modelled = [f"{predicted[key][block] * 1e12:.3f}" if block in MODELLED else "" for key in ("predicted", "run")]
        lines.append(f"| {block} | {value * 1e12:.3f} | {'' if crowbar is None else f'{crowbar * 1e12:.3f}'} | {modelled[0]} | {modelled[1]} |")
    lines.append(f"| total | {sum(split['blocks'].values()) * 1e12:.3f} | | {predicted['predicted']['total'] * 1e12:.3f} "
                 f"| {predicted['run']['total'] * 1e12:.3f} |")
    vdd = float(spice.load_corner(corner)["vdd"])
    kinds = {kind: 0.0 for kind in TERM_KINDS}
    for found in predicted["predicted_terms"].values():
        for term, value in found.items():
            kinds[next(kind for kind, names in TERM_KINDS.items() if term in names)] += vdd * value
    lines.append("model terms: " + ", ".join(f"{kind} {value * 1e12:.3f}" for kind, value in kinds.items()) + " pJ")
    terms = predicted["run_terms"]
    filled = vdd * (terms["reset"]["drains"] + terms["reset"]["tail"] + terms["reset"]["pair_channel"])
    lines.append(f"preamp's share of reset {split['parts']['preamp_reset'] * 1e12:.3f} pJ, model {filled * 1e12:.3f}; "
                 f"reset crowbar {split['parts']['reset_crowbar'] * 1e12:.3f} pJ, model {vdd * terms['reset']['reset_crowbar'] * 1e12:.3f}")
    lines.append("crowbar model at the run's t12 and latch level: " + ", ".join(
        f"{block} {vdd * terms[block]['crowbar'] * 1e12:.3f}" for block in ("clock_buffer", "delay_line", "output")) + " pJ")
    model_levels = predicted["reset_levels"]
    lines.append(f"levels: pre {levels['pre_minus']:.3f}/{levels['pre_plus']:.3f} V (model {model_levels['pre']:.3f}), "
                 f"tail {levels['tail']:.3f} ({model_levels['tail']:.3f}), latch tail {levels['latch_tail']:.3f} "
                 f"({model_levels['latch_tail']:.3f}), latch at clk2 {levels['latch_minus']:.3f}/{levels['latch_plus']:.3f} "
                 f"(discharge at the predicted t12 {predicted['latch']:.3f})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply charge of crivo_core split by block over one comparison of the decision bench, against the energy model")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="schematic netlist, modelled with its own junctions and no wiring")
    parser.add_argument("--extracted", type=Path, help="extracted netlist, modelled with its own capacitors and junctions")
    parser.add_argument("--corner", action="append", help=f"{' and '.join(CORNERS)} by default")
    parser.add_argument("--vcm", action="append", type=float, help="the corner's own and the top of the energy_over_vcm row's by default")
    parser.add_argument("--sizes", type=Path, default=SIZES)
    parser.add_argument("--tables", type=Path, default=tables.TABLES)
    parser.add_argument("--work", type=Path, default=Path("build/energy_split"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"{args.jobs} jobs, at least 1 is needed")

    try:
        given = {"schematic": args.schematic}
        if args.extracted is not None:
            given["extracted"] = args.extracted

        # The split and the bench read one copy, which a later build or
        # signoff run cannot change between them
        netlists = {}
        for label, path in given.items():
            if not path.is_file():
                raise SplitError(f"no {label} netlist {path}")
            netlists[label] = args.work / label / f"{CELL}.spice"
            netlists[label].parent.mkdir(parents=True, exist_ok=True)
            netlists[label].write_text(path.read_text())
        sizes = read_toml(args.sizes)
        layouts = {label: netlist_layout(path.read_text()) for label, path in netlists.items()}
        vid = energy_row()["vid"]
        cases = []
        for corner in args.corner or CORNERS:
            own = spice.load_corner(corner)["params"]["vcm"]
            for vcm in args.vcm or sorted({own, highest_vcm()}):
                cases += [(label, corner, vcm) for label in netlists]
        with ThreadPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(lambda case: simulate(case[0], netlists[case[0]], case[1], case[2], args.work, vid), cases))
            benches = list(pool.map(lambda case: run_bench(case[0], netlists[case[0]], case[1], case[2], args.work, vid), cases))
        document = {}
        for case, found, bench in zip(cases, runs, benches):
            label, corner, vcm = case
            vdd = float(spice.load_corner(corner)["vdd"])
            split = blocks(found["charge"], vdd)
            check_bench(split["supply"], bench)
            t12 = found["time"]["clk2"] - found["time"]["clk1"]
            latch = (found["level"]["latch_minus"] + found["level"]["latch_plus"]) / 2
            predicted = model(corner, vcm, sizes, layouts[label], {"t12": t12, "latch": latch}, args.tables)
            print(report(case, split, bench, found["time"], found["level"], predicted) + "\n", flush=True)
            document[f"{label} {corner} {vcm:g}"] = {
                "measured_pj": {block: value * 1e12 for block, value in split["blocks"].items()},
                "supply_pj": split["supply"] * 1e12,
                "bench_pj": bench * 1e12,
                "parts_pj": {name: ({key: value * 1e12 for key, value in part.items()} if isinstance(part, dict) else part * 1e12)
                             for name, part in split["parts"].items()},
                "t12_ns": t12 * 1e9,
                "levels_v": found["level"],
                "model_pj": {key: {block: value * 1e12 for block, value in predicted[key].items()} for key in ("predicted", "run")},
                "model_terms_fc": {key: {block: {term: value * 1e15 for term, value in terms.items()} for block, terms in predicted[key].items()}
                                   for key in ("predicted_terms", "run_terms")},
                "predicted_t12_ns": predicted["t12"] * 1e9,
                "chain_t12_ns": predicted["chain_t12"] * 1e9,
                "reset_levels_v": predicted["reset_levels"],
            }
    except (SplitError, SpiceError, sizer.SizerError, energy.EnergyError, tables.TableError, OSError) as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1
    (args.work / "energy_split.json").write_text(json.dumps(document, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
