import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, special

from crivo import netlist, sizer, spice, tables

BENCH = Path("benches/noise.sp")
SIZES = Path("build/sizer/crivo_core.toml")
PREAMP_TEMPLATE = "crivo_preamp_noise.spice.j2"
BOLTZMANN = 1.380649e-23

# As the sign-off tool writes it for its own deck runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# DENSITY
# The white part is read at 100 MHz, well above the flicker corner and below
# the drain poles of the held preamp, which the transient has of its own.
# The grid runs from 10 kHz so that the flicker corner is found on it.
WHITE_FREQUENCY = 1e8
NOISE_GRID = "dec 10 1e4 1e10"

# TRANSIENT
# Decisions cycle through LEVELS inputs about the offset, SPREAD expected
# sigmas apart end to end
DECISIONS = 128
LEVELS = 8
SPREAD = 5.0
NOISE_STEP = 100e-12

# FIT
# A sigma under a twentieth of the level step means the decisions did not
# overlap, and one over twice the span means they barely moved
SIGMA_FLOOR_OF_STEP = 0.05
SIGMA_CEILING_OF_SPAN = 2.0


class NoiseError(Exception):
    pass


# PREAMP DECKS


def preamp_deck(sizes, vcm, vdd, hold, resistances=None, design_name=str(SIZES)):
    """The preamp alone, its switches fully on, or as resistors where RESISTANCES gives them."""
    return netlist.render(PREAMP_TEMPLATE, sizes, design_name, vcm=vcm, vdd=vdd, hold=hold, resistances=resistances)


def operating_point_control(level):
    """Moves the hold sources until the drains sit at LEVEL, and prints the switches' voltages and currents."""
    return f"""
.control
let target = {level:.6g}
let hold = target
let k = 0
while k < 6
  alter vhold_minus dc = $&hold
  alter vhold_plus dc = $&hold
  op
  let hold = hold + target - (v(pre_minus) + v(pre_plus))/2
  let k = k + 1
end
let tail_v = v(tail)
let minus_v = v(latch_minus) - v(pre_minus)
let plus_v = v(latch_plus) - v(pre_plus)
let tail_a = i(vsense_tail)
let minus_a = i(vsense_minus)
let plus_a = i(vsense_plus)
let hold_minus = v(latch_minus)
let hold_plus = v(latch_plus)
echo "point tail_v $&tail_v"
echo "point minus_v $&minus_v"
echo "point plus_v $&plus_v"
echo "point tail_a $&tail_a"
echo "point minus_a $&minus_a"
echo "point plus_a $&plus_a"
echo "point hold_minus $&hold_minus"
echo "point hold_plus $&hold_plus"
.endc
"""


NOISE_CONTROL = f"""
.control
set sqrnoise
set wr_vecnames
set wr_singlescale
noise v(out) vin {NOISE_GRID} 1
setplot noise1
wrdata spectra.txt all
setplot noise2
wrdata totals.txt all
.endc
"""


def deck_text(header, body, control):
    # ngspice's noise analysis refuses KLU, which the sign-off header sets
    return "\n".join(["* crivo_core preamp noise", f".include {header}", ".option sparse", body, control, ".end", ""])


def read_point(output):
    """The operating point lines that operating_point_control prints."""
    found = {}
    for match in re.finditer(r"^point (\w+) (\S+)\s*$", output, re.M):
        found[match.group(1)] = number(match.group(2), match.group(1))
    wanted = ("tail_v", "minus_v", "plus_v", "tail_a", "minus_a", "plus_a", "hold_minus", "hold_plus")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise NoiseError(f"the operating point printed no {', '.join(missing)}")
    return found


def on_resistances(point):
    """Each switch's voltage over its current at the operating point, in ohms."""
    resistances = {}
    for name in ("tail", "minus", "plus"):
        volts, amperes = point[f"{name}_v"], point[f"{name}_a"]
        if not volts > 0 or not amperes > 0:
            raise NoiseError(f"switch {name} carries {amperes:g} A at {volts:g} V, not a switch that is on")
        resistances[name] = volts / amperes
    return resistances


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{what} reads {text!r}")
    return value


# NOISE OUTPUT


def read_columns(path):
    """Vectors that ngspice's wrdata wrote with their names, one column each."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise NoiseError(f"{path}: no names and values")
    names, rows = lines[0], lines[1:]
    for index, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise NoiseError(f"line {index} of {path} has {len(row)} values for {len(names)} names")
    # A negative density comes out as nan or -nan where ngspice takes a root
    try:
        values = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    return {name: values[:, index] for index, name in enumerate(names)}


def check_contributions(columns, where):
    """Fails on a noise generator of any device that is negative or NaN anywhere.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so a
    switch left in the .noise deck reads low or NaN (finding 7 of the plan
    review).
    """
    generators = [name for name in columns if name.startswith(("onoise.", "onoise_")) and name not in ("onoise_spectrum", "onoise_total")]
    if not generators:
        raise NoiseError(f"{where}: no device contributions, run .noise with a summary every point")
    bad = []
    for name in generators:
        values = columns[name]
        if np.isnan(values).any() or (values < 0).any():
            bad.append(f"{name} reads {values[np.isnan(values) | (values < 0)][0]:g}")
    for name in ("inoise_spectrum", "onoise_spectrum", "inoise_total", "onoise_total"):
        if name in columns and (np.isnan(columns[name]).any() or (columns[name] < 0).any()):
            bad.append(f"{name} is negative or NaN")
    if bad:
        raise NoiseError(f"{where}: negative or NaN noise, {'; '.join(bad)}")
    return generators


def white_density(spectra, frequency=WHITE_FREQUENCY):
    """Input-referred white density in V^2/Hz at FREQUENCY, and the flicker corner in Hz.

    The flicker generators are taken out of the total at FREQUENCY. The
    corner is the lowest grid frequency at which they fall under half of the
    total.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in spectra:
            raise NoiseError(f"the noise spectra hold no {name}")
    order = np.argsort(spectra["frequency"])
    spectra = {name: values[order] for name, values in spectra.items()}
    grid = spectra["frequency"]
    flicker = sum((values for name, values in spectra.items() if name.endswith("1overf")), np.zeros_like(grid))
    total = spectra["onoise_spectrum"]
    if not (total > 0).all():
        raise NoiseError("the output noise is not positive at every frequency")
    share = flicker / total
    index = int(np.argmin(np.abs(np.log(grid / frequency))))
    if not math.isclose(grid[index], frequency, rel_tol=1e-6):
        raise NoiseError(f"the noise grid has no point at {frequency:g} Hz")
    density = spectra["inoise_spectrum"][index] * (1 - share[index])
    below = np.flatnonzero(share < 0.5)
    if len(below) == 0 or below[0] == 0:
        raise NoiseError(f"no flicker corner on the grid from {grid[0]:g} to {grid[-1]:g} Hz")
    return density, float(grid[below[0]])


def trnoise_amplitude(density, step):
    """rms NA of a white trnoise source of one-sided DENSITY in V^2/Hz at sample time STEP.

    A sequence of variance NA^2 at a rate of 1/NT spreads over 0 to 1/(2 NT),
    so its one-sided density is 2 NA^2 NT.
    """
    if not density > 0 or not step > 0:
        raise NoiseError(f"density {density:g} V^2/Hz and step {step:g} s must both be positive")
    return math.sqrt(density / (2 * step))


# DECISIONS


def read_offset(output):
    """Offset in mV that the noise-free search found."""
    try:
        return spice.printed(output, "offset_mv")
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def read_decisions(output):
    """(input in V, 1 for a positive decision or 0) for each decision the bench printed."""
    undecided = re.findall(r"^decision \S+ undecided\s*$", output, re.M)
    if undecided:
        raise NoiseError(f"{len(undecided)} comparisons without a decision")
    told = re.search(r"^noise: .*$", output, re.M)
    if told:
        raise NoiseError(f"the bench says {told.group(0)!r}")
    decisions = []
    for match in re.finditer(r"^decision (.*)$", output, re.M):
        words = match.group(1).split()
        if len(words) != 2 or words[1] not in ("0", "1"):
            raise NoiseError(f"unreadable decision line {match.group(0)!r}")
        decisions.append((number(words[0], "a decision's input"), int(words[1])))
    return decisions


def fit_normal(decisions, minimum=DECISIONS):
    """Mean and sigma in V of a normal whose distribution gives the share of positive decisions."""
    if len(decisions) < minimum:
        raise NoiseError(f"{len(decisions)} decisions, fewer than {minimum}")
    inputs = np.array([value for value, _ in decisions], dtype=float)
    outcomes = np.array([outcome for _, outcome in decisions], dtype=float)
    if outcomes.min() == outcomes.max():
        raise NoiseError(f"all {len(decisions)} decisions went one way")
    levels = np.unique(inputs)
    if len(levels) < 2:
        raise NoiseError("the decisions were all at one input")
    span = levels[-1] - levels[0]
    step = np.min(np.diff(levels))

    def misfit(parameters):
        mean, log_sigma = parameters
        chance = special.ndtr((inputs - mean) / math.exp(log_sigma))
        chance = np.clip(chance, 1e-300, 1 - 1e-16)
        return -np.sum(outcomes * np.log(chance) + (1 - outcomes) * np.log1p(-chance))

    start = [float(np.mean(inputs)), math.log(span / 4)]
    result = optimize.minimize(misfit, start, method="Nelder-Mead",
                               options={"xatol": 1e-4, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise NoiseError(f"the fit did not converge: {result.message}")
    mean, sigma = float(result.x[0]), math.exp(result.x[1])
    if not levels[0] <= mean <= levels[-1]:
        raise NoiseError(f"fitted mean {mean * 1e3:.4g} mV outside the inputs, {levels[0] * 1e3:.4g} to {levels[-1] * 1e3:.4g} mV")
    if sigma < SIGMA_FLOOR_OF_STEP * step:
        raise NoiseError(f"fitted sigma {sigma * 1e3:.4g} mV under {SIGMA_FLOOR_OF_STEP:g} of the input step, the decisions do not overlap")
    if sigma > SIGMA_CEILING_OF_SPAN * span:
        raise NoiseError(f"fitted sigma {sigma * 1e3:.4g} mV over {SIGMA_CEILING_OF_SPAN:g} times the input span")
    return mean, sigma


# HAND FIGURE


def hand_figure(corner_name, sizes, design, limits=sizer.LIMITS, directory=tables.TABLES, gamma=2 / 3):
    """Input-referred noise in V of the preamp drains at clk2, from the sizer's own figures.

    Each drain holds kT/C after reset. While the pair integrates, its channel
    noise adds 2 gamma G kT/C on each drain, G being the gain at clk2. Both
    drains referred through G give the figure, once for the gain gm t12 / C
    and once for the switch referral gain of the sizer's calibration.
    """
    conditions, corner = load_corner(corner_name, limits, directory)
    caps = sizer.node_caps(corner, sizes, sizer.layout_parasitics(sizes))
    capacitance = caps["pre"] + caps["latch"]
    t12 = sizer.predict_t12(corner, sizes, caps)
    level = sizer.discharge(corner, sizes, caps, t12)["pre"]
    pair = sizes["pair"]["nfet"]
    gm = corner.device("nfet", pair, corner.vcm - sizer.TAIL_V, level - sizer.TAIL_V, sizer.TAIL_V)["gm"]

    calibration = design["calibration"]
    area = sizer.gate_area(pair)
    gains = {
        "derived": gm * t12 / capacitance,
        "calibration": calibration["switch_gain"] * (area / calibration["switch_gain_area_um2"]) ** calibration["switch_gain_exponent"],
    }
    thermal = BOLTZMANN * (float(conditions["temp"]) + 273.15)
    reset = 2 * thermal / capacitance
    figure = {"capacitance": capacitance, "gm": gm, "t12": t12}
    for name, gain in gains.items():
        integration = 2 * 2 * gamma * gain * thermal / capacitance
        figure[name] = {
            "gain": gain,
            "reset": math.sqrt(reset) / gain,
            "integration": math.sqrt(integration) / gain,
            "total": math.sqrt(reset + integration) / gain,
        }
    return figure


# BENCH


def load_corner(corner_name, limits, directory):
    spec = sizer.specification(limits)
    if corner_name not in spec["corners"]:
        raise NoiseError(f"no corner {corner_name} in {limits}")
    return spec["corners"][corner_name], sizer.Corner(corner_name, spec["corners"][corner_name], directory)


def drain_level(corner_name, sizes, design, limits=sizer.LIMITS, directory=tables.TABLES):
    """The sizer's drain level at clk2 in V, and its clk1 to clk2 time in s."""
    _, corner = load_corner(corner_name, limits, directory)
    caps = sizer.node_caps(corner, sizes, sizer.layout_parasitics(sizes))
    t12 = sizer.predict_t12(corner, sizes, caps)
    return sizer.discharge(corner, sizes, caps, t12)["pre"], t12


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set; the bench runs under signoff as a command")
    return value


def run_spice(deck, work, name):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    try:
        return spice.run(deck, work, name, init=work)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def measure_density(header, sizes, vcm, vdd, level, work):
    """White density and flicker corner of the preamp with its switches as their on-resistance."""
    hold = {"minus": level, "plus": level}
    body = preamp_deck(sizes, vcm, vdd, hold)
    point = read_point(run_spice(deck_text(header, body, operating_point_control(level)), work, "operating_point"))
    resistances = on_resistances(point)
    hold = {"minus": point["hold_minus"], "plus": point["hold_plus"]}
    body = preamp_deck(sizes, vcm, vdd, hold, resistances)
    run_spice(deck_text(header, body, NOISE_CONTROL), work, "noise")
    check_contributions(read_columns(work / "totals.txt"), "noise totals")
    spectra = read_columns(work / "spectra.txt")
    check_contributions(spectra, "noise spectra")
    density, corner = white_density(spectra)
    return density, corner, resistances


def transient_deck(header, cells, amplitude, step, spread, bench=BENCH):
    lines = Path(bench).read_text().splitlines()[1:]
    parameters = [f".param noise_amplitude = {amplitude:.6g}", f".param noise_step = {step:.6g}", f".param spread = {spread:.6g}"]
    return "\n".join(["* crivo_core noise bench", f".include {header}", f".include {cells}", *parameters, *lines, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.noise", description="input-referred noise of crivo_core, as a signoff command bench")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--design", default=str(sizer.DESIGN))
    parser.add_argument("--step", type=float, help="trnoise sample time NT in s, else SIGNOFF_NOISE_STEP or the default")
    parser.add_argument("--hand", metavar="CORNER", help="print the hand figure at CORNER and run nothing")
    args = parser.parse_args(argv)

    try:
        sizes = netlist.load_sizes(args.sizes)
        design = sizer.design_choices(args.design)
        if args.hand:
            figure = hand_figure(args.hand, sizes, design)
            print(f"drain capacitance {figure['capacitance'] * 1e15:.2f} fF, pair gm {figure['gm'] * 1e3:.4f} mS, t12 {figure['t12'] * 1e9:.3f} ns")
            for gain in ("derived", "calibration"):
                print(f"{gain} gain {figure[gain]['gain']:.2f}")
                for name in ("reset", "integration", "total"):
                    print(f"  {name}_mv = {figure[gain][name] * 1e3:.4f}")
            return 0

        work = Path(setting("SIGNOFF_DIR"))
        header = setting("SIGNOFF_HEADER")
        cells = setting("SIGNOFF_NETLIST")
        corner = setting("SIGNOFF_CORNER")
        vcm = number(setting("SIGNOFF_VCM"), "SIGNOFF_VCM")
        vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")

        step = args.step
        if step is None:
            given = os.environ.get("SIGNOFF_NOISE_STEP")
            step = number(given, "SIGNOFF_NOISE_STEP") if given else NOISE_STEP

        level, t12 = drain_level(corner, sizes, design)
        density, flicker_corner, resistances = measure_density(header, sizes, vcm, vdd, level, work / "preamp")
        amplitude = trnoise_amplitude(density, step)

        # The expected sigma only spaces the inputs; the fit does not read it
        expected = math.sqrt(density / (2 * t12))
        spread = SPREAD * expected / (LEVELS - 1)
        output = run_spice(transient_deck(header, cells, amplitude, step, spread), work / "transient", "transient")
        decisions = read_decisions(output)
        offset = read_offset(output)
        mean, sigma = fit_normal(decisions)
    except (NoiseError, netlist.SizeError, sizer.SizerError, tables.TableError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"drain_v = {level:.4f}")
    print(f"tail_ohm = {resistances['tail']:.1f}")
    print(f"switch_minus_ohm = {resistances['minus']:.1f}")
    print(f"switch_plus_ohm = {resistances['plus']:.1f}")
    print(f"density_nv = {math.sqrt(density) * 1e9:.4f}")
    print(f"flicker_corner_mhz = {flicker_corner / 1e6:.4g}")
    print(f"trnoise_mv = {amplitude * 1e3:.4f}")
    print(f"offset_mv = {offset:.4f}")
    print(f"mean_mv = {mean * 1e3:.4f}")
    print(f"vn_mv = {sigma * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
