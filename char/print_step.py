import argparse
import math
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/comparator.toml")
PARAMETER = "print_step"
JOBS = 2

# TOLERANCES
# Largest absolute difference from the reference run, in the unit that the
# bench prints. Zero is exact. A text entry is a measure that only feeds the
# figures it names: its differences are printed but not judged, since a
# bisection whose last decision flips moves outp_end by VDD and vos_mv by the
# one interval that vos_mv allows.
FIGURES = {
    # Decisions, exact
    "recovered": 0,
    "trim_pass": 0,

    # One code, read as a signed code
    "trim_code": 1,

    # Absolute
    "delay_ns": 0.005,
    "t12_ns": 0.005,
    "energy_pj": 0.005,
    "loser_peak_v": 0.01,
    "idd_na": 0.5,
    # One bisection interval
    "vos_mv": 0.2,
    "vos_trim_mv": 0.2,
    "vos_trim_level_mv": 0.2,
    "vos_low_level_mv": 0.2,
    "vos_high_level_mv": 0.2,
    # Two bisection intervals, a difference of two offsets
    "shift_mv": 0.4,
    "shift_from_trim_level_mv": 0.4,

    # Measures, not judged
    "outp_end": "vos_mv, trim_code, trim_pass, vos_trim_mv and the cm_sweep figures",
    "outn_end": "vos_mv, trim_code, trim_pass, vos_trim_mv and the cm_sweep figures",
    "clk1_time": "t12_ns",
    "clk2_time": "t12_ns, delay_ns, idd_na",
    "winner_time": "delay_ns",
    "winner_end": "delay_ns, recovered",
    "loser_end": "delay_ns, recovered",
    "loser_peak": "loser_peak_v",
    "charge": "energy_pj",
    "bias_charge": "energy_pj",
    "supply_current": "idd_na",
}

# A trim code is sign and magnitude, TRIM4 and TRIM3 to TRIM0. Read as a
# signed code, 0 and 16 are the same DAC state, no unit on either half. A
# sample whose residual lies within a hair of a bit's boundary keeps or drops
# that bit with any change of step, which moves its code by one.
SIGNED_CODES = ("trim_code",)

# Printed numbers carry binary rounding, so a difference of exactly one
# tolerance, such as one bisection interval, can read a hair above it
ROUNDING = 1e-9

NOT_STEPPED = {"dac_headroom": "its bias and DAC figures come from a DC sweep and an operating point, without a transient"}

# Lines as signoff reads them, with ngspice's vector prefixes
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)
STEP_PART = re.compile(rf"(?:^|_){PARAMETER}_([^_]+)(?=_|$)")

EXIT_LINE = re.compile(r"signoff sim exited (-?\d+)")
FAILED_GROUP = re.compile(r"runs failed: |; see \S+$")
ROW_LINE = re.compile(r"row (\S+), (not measured|missed)\b")


class PrintStepError(Exception):
    pass


@dataclass
class Run:
    name: str
    step: float
    group: str
    figures: dict


@dataclass
class Difference:
    largest: float = 0.0
    where: str = ""
    differing: int = 0
    values: int = 0
    outside: int = 0


@dataclass
class StepResult:
    step: float
    differences: dict = field(default_factory=dict)

    @property
    def within(self):
        return all(difference.outside == 0 for difference in self.differences.values())


# STEPS


def parse_steps(text):
    words = [word.strip() for word in text.split(",")]
    if any(not NUMBER.fullmatch(word) for word in words):
        raise PrintStepError(f"--steps {text!r}: plain numbers in seconds, with commas between them")
    steps = sorted(float(word) for word in words)
    if len(steps) < 2 or any(step <= 0 for step in steps) or len(set(steps)) != len(steps):
        raise PrintStepError(f"--steps {text!r}: two or more different positive steps")
    return steps


def step_of(value, steps):
    for step in steps:
        if math.isclose(value, step, rel_tol=1e-9):
            return step
    return None


def shown(step):
    return f"{step:g}"


# SIGNOFF RUN


def simulate(args, steps):
    args.work.mkdir(parents=True, exist_ok=True)
    log = args.work / "signoff.log"
    command = ["signoff", "sim", str(args.config), args.bench, "--at", f"{PARAMETER}={','.join(map(shown, steps))}",
               "-j", str(args.jobs), "--out", str(args.work / "sim")]
    if args.schematic:
        command.append("--schematic")
    if args.corner:
        command += ["--corner", ",".join(args.corner)]
    if args.samples is not None:
        command += ["--samples", str(args.samples)]
    for at in args.at:
        command += ["--at", at]

    with open(log, "w") as stream:
        stream.write(f"$ {shlex.join(command)}\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True)
        stream.write(f"signoff sim exited {result.returncode}\n")


def check_simulation(work, bench):
    """Errors of signoff's run, and the rows that it judged missed.

    signoff sim exits non-zero for a row outside its limit as well as for a
    failed run. A missed row is only printed: the study judges each value
    against the reference run, not against the row's limit.
    """
    log = work / "signoff.log"
    if not log.is_file():
        return [f"no {log}, so the simulation's outcome is unknown"], []
    lines = log.read_text(errors="replace").splitlines()
    exit_line = EXIT_LINE.fullmatch(lines[-1]) if lines else None
    if not exit_line:
        return [f"{log} does not end with signoff's exit code"], []
    code = int(exit_line[1])

    errors = [f"signoff sim: {line}" for line in lines if line.startswith(f"{bench} ") and FAILED_GROUP.search(line)]
    errors += [f"signoff sim: {line}" for line in lines if (row := ROW_LINE.match(line)) and row[2] == "not measured"]
    errors += [f"signoff sim: {line}" for line in lines if line.startswith("SIGNOFF ")]
    missed = [line for line in lines if (row := ROW_LINE.match(line)) and row[2] == "missed"]
    if code != 0 and not errors and not missed:
        errors.append(f"signoff sim exited {code} without a failed run or a missed row, see {log}")
    return errors, missed


# READING


def read_figures(text):
    """{name: [values in printed order]} of the lines 'name = number' of one run.log."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise PrintStepError(f"line {number}: measure {failed[1] or failed[2]} failed")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if NOT_FINITE.fullmatch(value):
            raise PrintStepError(f"line {number}: {name} is {value}")
        if not NUMBER.fullmatch(value):
            raise PrintStepError(f"line {number}: {name} {value!r} is not a number: {line.strip()!r}")
        figures.setdefault(name, []).append(float(value))
    return figures


def read_runs(folder, bench, steps):
    """The runs of signoff's folder, and the errors of reading them."""
    spec = folder / "spec" / bench
    if not spec.is_dir():
        return [], [f"no run folder {spec}"]
    runs, errors = [], []
    for path in sorted(path for path in spec.iterdir() if path.is_dir()):
        parts = STEP_PART.findall(path.name)
        value = float(parts[0]) if len(parts) == 1 and NUMBER.fullmatch(parts[0]) else None
        if value is None:
            errors.append(f"{path.name}: no single {PARAMETER} in the folder's name")
            continue
        step = step_of(value, steps)
        if step is None:
            errors.append(f"{path.name}: {PARAMETER} {parts[0]} is not among --steps")
            continue
        log = path / "run.log"
        if not log.is_file():
            errors.append(f"{path.name}: no run.log")
            continue
        try:
            figures = read_figures(log.read_text(errors="replace"))
        except PrintStepError as error:
            errors.append(f"{path.name}: {error}")
            continue
        if not figures:
            errors.append(f"{path.name}: no line 'name = number'")
            continue
        unknown = [name for name in figures if name not in FIGURES]
        if unknown:
            errors.append(f"{path.name}: {', '.join(unknown)} not in the table of char/print_step.py")
            continue
        group = STEP_PART.sub("", path.name, count=1).strip("_")
        runs.append(Run(path.name, step, group, figures))
    if not runs and not errors:
        errors.append(f"no run folder in {spec}")
    return runs, errors


# COMPARISON


def arrange(runs, steps):
    """{group: {step: run}}, and the errors of runs missing or incomplete."""
    groups, errors = {}, []
    for run in runs:
        found = groups.setdefault(run.group, {})
        if run.step in found:
            errors.append(f"{run.name}: a second run of {run.group} at {shown(run.step)} s, besides {found[run.step].name}")
        found[run.step] = run

    names = list(dict.fromkeys(name for run in runs for name in run.figures))
    for group, found in groups.items():
        missing = [shown(step) for step in steps if step not in found]
        if missing:
            errors.append(f"{group}: no run at {', '.join(missing)} s")
        for run in found.values():
            absent = [name for name in names if name not in run.figures]
            if absent:
                errors.append(f"{run.name}: prints no {', '.join(absent)}, which other runs print")
        reference = found.get(steps[0])
        if reference is None:
            continue
        for run in found.values():
            for name, values in run.figures.items():
                count = len(reference.figures.get(name, []))
                if run is not reference and count and len(values) != count:
                    errors.append(f"{run.name}: {name} printed {len(values)} times, {count} times in {reference.name}")
    return groups, errors


def signed_code(code):
    if code != int(code) or not 0 <= code <= 31:
        raise PrintStepError(f"trim code {code:g} is not a whole number from 0 to 31")
    return -(code - 16) if code >= 16 else code


def within(difference, tolerance):
    return difference <= tolerance * (1 + ROUNDING)


def compare(groups, steps):
    """One StepResult for each step but the reference, shortest first."""
    results = []
    for step in steps[1:]:
        result = StepResult(step)
        for group in sorted(groups):
            reference, run = groups[group][steps[0]], groups[group][step]
            for name, values in run.figures.items():
                difference = result.differences.setdefault(name, Difference())
                for index, (value, wanted) in enumerate(zip(values, reference.figures[name]), 1):
                    if name in SIGNED_CODES:
                        value, wanted = signed_code(value), signed_code(wanted)
                    gap = abs(value - wanted)
                    difference.values += 1
                    difference.differing += gap != 0
                    tolerance = FIGURES[name]
                    if not isinstance(tolerance, str) and not within(gap, tolerance):
                        difference.outside += 1
                    if gap > difference.largest or not difference.where:
                        difference.largest = gap
                        difference.where = f"{run.name}, value {index}"
        results.append(result)
    return results


def longest(results):
    """The longest step that holds with every shorter one, or None."""
    found = None
    for result in sorted(results, key=lambda result: result.step):
        if not result.within:
            break
        found = result.step
    return found


# REPORT


def tolerance_text(name):
    tolerance = FIGURES[name]
    if isinstance(tolerance, str):
        return f"feeds {tolerance}"
    return "exact" if tolerance == 0 else f"{tolerance:g}"


def verdict(name, difference):
    if isinstance(FIGURES[name], str):
        return "not judged"
    return "yes" if difference.outside == 0 else f"no, {difference.outside} outside"


def print_report(bench, steps, groups, results, missed):
    print(f"{bench}: {len(groups)} runs at each step, reference {shown(steps[0])} s")
    for line in missed:
        print(f"signoff, not judged here: {line}")
    judged = [name for name in FIGURES if not isinstance(FIGURES[name], str)]
    for result in results:
        print()
        print(f"STEP {shown(result.step)} s")
        print("| Figure | Tolerance | Largest difference | Where | Values that differ | Within |")
        print("|---|---|---|---|---|---|")
        order = sorted(result.differences, key=lambda name: (name not in judged, list(FIGURES).index(name)))
        for name in order:
            difference = result.differences[name]
            where = difference.where if difference.differing else "none differs"
            print(f"| {name} | {tolerance_text(name)} | {difference.largest:.6g} | {where} "
                  f"| {difference.differing} of {difference.values} | {verdict(name, difference)} |")
        outside = sum(difference.outside for difference in result.differences.values())
        state = f"{outside} values outside their tolerance" if outside else "every value within its tolerance"
        print(f"{shown(result.step)} s: {state}")
    print()
    found = longest(results)
    if found is None:
        print(f"longest step: none, {shown(min(result.step for result in results))} s already leaves a tolerance")
    else:
        print(f"longest step: {shown(found)} s, within every tolerance at it and every shorter step")


# MAIN


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Longest print step at which a bench's figures match the shortest step's")
    parser.add_argument("bench")
    parser.add_argument("--steps", required=True, help="print steps in seconds, with commas; the shortest is the reference")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--corner", action="extend", nargs="+", default=[])
    parser.add_argument("--samples", type=int)
    parser.add_argument("--at", action="extend", nargs="+", default=[], metavar="NAME=VALUES")
    parser.add_argument("-j", dest="jobs", type=int, default=JOBS)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--read", type=Path, metavar="FOLDER", help="the --work folder of an earlier run, read without simulating")
    args = parser.parse_args(argv)

    if args.read and (args.schematic or args.corner or args.samples is not None or args.at or args.work):
        parser.error("--read takes no simulation options and no --work")
    if not args.read and not args.work:
        parser.error("--work or --read is needed")
    if any(at.split("=", 1)[0] == PARAMETER for at in args.at):
        parser.error(f"{PARAMETER} comes from --steps")
    return args


def main(argv=None):
    args = parse_arguments(argv)
    try:
        if args.bench in NOT_STEPPED:
            raise PrintStepError(f"{args.bench} has no print step: {NOT_STEPPED[args.bench]}")
        steps = parse_steps(args.steps)
        if not args.read:
            simulate(args, steps)
        work = args.read or args.work
        errors, missed = check_simulation(work, args.bench)
        runs, reading = read_runs(work / "sim", args.bench, steps)
        groups, arranging = arrange(runs, steps)
        errors += reading + arranging
    except (PrintStepError, OSError) as error:
        errors = [str(error)]

    if not errors:
        try:
            results = compare(groups, steps)
        except PrintStepError as error:
            errors = [str(error)]

    if errors:
        for error in errors:
            print(f"print_step: {error}", file=sys.stderr)
        return 1
    print_report(args.bench, steps, groups, results, missed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
