import argparse
import re
import subprocess
import sys
from pathlib import Path

from crivo import spice
from crivo.spice import SpiceError

PERIOD = 20e-9
EDGE = 100e-12

# Alternating signs, largest first, so that each comparison follows one of the
# other sign and the drains never see a long run of one sign
STEPS_MV = (3.0, 2.0, 1.5, 1.0, 0.75, 0.5, 0.25)


class StaircaseError(Exception):
    pass


def sequence(steps):
    inputs = []
    for step in steps:
        if step <= 0:
            raise StaircaseError(f"step {step} mV is not positive")
        inputs += [step, -step]
    return inputs


def deck(netlist, corner, vcm, inputs):
    vdd = corner["vdd"]
    params = corner["params"]
    plus, minus = [f"0 {vcm}"], [f"0 {vcm}"]
    level_plus = level_minus = vcm
    for index, vid_mv in enumerate(inputs):
        change = (index + 1.25) * PERIOD
        half = vid_mv * 1e-3 / 2
        plus += [f"{change:.4e} {level_plus}", f"{change + EDGE:.4e} {vcm + half}"]
        minus += [f"{change:.4e} {level_minus}", f"{change + EDGE:.4e} {vcm - half}"]
        level_plus, level_minus = vcm + half, vcm - half
    lines = [
        "* offset staircase",
        *spice.library_section(corner["process"]),
        f".include {Path(netlist).resolve()}",
        f".temp {corner['temp']}",
        ".option klu",
        f"Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vclk CLK 0 pulse(0 {vdd} {PERIOD / 2:.4e} {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
        f"Vp INP 0 pwl({' '.join(plus)})",
        f"Vn INN 0 pwl({' '.join(minus)})",
        "Xdut VDD VSS INP INN CLK OUTP OUTN crivo_core",
        f"Cp OUTP 0 {params['cload']}",
        f"Cn OUTN 0 {params['cload']}",
        ".control",
        "set num_threads=1",
        f"tran 10p {(len(inputs) + 1) * PERIOD:.4e}",
    ]

    # Period 0 settles, period k + 1 decides input k
    for index in range(len(inputs)):
        end = (index + 2) * PERIOD - 0.1e-9
        lines.append(f"meas tran outp_{index} find v(outp) at={end:.4e}")
        lines.append(f"meas tran outn_{index} find v(outn) at={end:.4e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decisions(output, inputs, vdd):
    """Sign decided for each input, +1 for OUTP high and OUTN low."""
    result = {}
    for index, vid_mv in enumerate(inputs):
        levels = []
        for side in ("outp", "outn"):
            match = re.search(rf"^{side}_{index}\s*=\s*(\S+)", output, re.M)
            if not match:
                raise StaircaseError(f"no {side}_{index} in the ngspice output")
            try:
                levels.append(float(match.group(1)))
            except ValueError:
                raise StaircaseError(f"{side}_{index} reads {match.group(1)!r}") from None
        # Settled rails only, 9.9 ns after the clock edge
        high = [level > 0.9 * vdd for level in levels]
        low = [level < 0.1 * vdd for level in levels]
        if high[0] and low[1]:
            result[vid_mv] = 1
        elif low[0] and high[1]:
            result[vid_mv] = -1
        else:
            raise StaircaseError(f"no decision at {vid_mv:+g} mV: OUTP {levels[0]:.3g} V, OUTN {levels[1]:.3g} V")
    return result


def bracket(decided):
    """Offset bounds in mV from the inputs decided negative and positive.

    None stands for an open side, where every input within the window was
    decided the same way. Decisions that do not change sign once fail.
    """
    below = [vid for vid, sign in decided.items() if sign < 0]
    above = [vid for vid, sign in decided.items() if sign > 0]
    low = max(below) if below else None
    high = min(above) if above else None
    if low is not None and high is not None and low >= high:
        raise StaircaseError(f"decisions change sign more than once: {low:+g} mV negative, {high:+g} mV positive")
    return low, high


def measure(netlist, corner_name, vcm, steps=STEPS_MV, work=Path("build/char/staircase")):
    if not Path(netlist).is_file():
        raise StaircaseError(f"no netlist file {netlist}")
    try:
        corner = spice.load_corner(corner_name)
    except SpiceError as error:
        raise StaircaseError(str(error)) from None
    inputs = sequence(steps)
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"staircase_{corner_name}_{vcm}.sp"
    path.write_text(deck(netlist, corner, vcm, inputs))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if run.returncode != 0 or re.search(r"error|aborted", run.stdout + run.stderr, re.I):
        (work / f"{path.stem}.out").write_text(run.stdout + run.stderr)
        raise StaircaseError(f"ngspice failed, see {work / path.stem}.out")
    return bracket(decisions(run.stdout, inputs, corner["vdd"]))


def describe(low, high, window):
    if low is None:
        return f"offset_mv below {-window:+g}"
    if high is None:
        return f"offset_mv above {window:+g}"
    return f"offset_mv between {low:+g} and {high:+g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivo.staircase", description="bounds of crivo_core's offset from a staircase of decisions")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--vcm", type=float, action="append")
    args = parser.parse_args(argv)
    try:
        for vcm in args.vcm or [1.65]:
            low, high = measure(args.netlist, args.corner, vcm)
            print(f"{args.corner} vcm {vcm}: {describe(low, high, max(STEPS_MV))}")
    except (StaircaseError, SpiceError) as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
