import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# char/ is not a package, so the script is loaded from its file
SPEC = importlib.util.spec_from_file_location("print_step", ROOT / "char/print_step.py")
print_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(print_step)

# run.log of sample 2 at 50 ps from the offset trial on the extracted core,
# with the node tables after the first comparison cut
CAPTURED = (ROOT / "tests/cases/print_step_offset_run.txt").read_text()
CHATTER = [line for line in CAPTURED.splitlines() if not print_step.FIGURE_LINE.match(line)]

STEPS = "1e-11,5e-11"
SIGNOFF_OK = "$ signoff sim build/comparator.toml offset\nNot a sign-off. Extracted netlists\nsignoff sim exited 0\n"


def write_run(spec, folder, lines):
    (spec / folder).mkdir(parents=True)
    (spec / folder / "run.log").write_text("\n".join(CHATTER[:40] + lines + CHATTER[40:]) + "\n")


def make_work(tmp_path, runs, bench="offset", signoff=SIGNOFF_OK):
    """A --work folder with signoff's log and one run folder for each entry of runs."""
    work = tmp_path / "work"
    spec = work / "sim" / "spec" / bench
    spec.mkdir(parents=True)
    if signoff is not None:
        (work / "signoff.log").write_text(signoff)
    for folder, lines in runs.items():
        write_run(spec, folder, lines)
    return work


def offset_runs(reference, others, samples=(1, 2)):
    """Offset runs at tt_27, vos_mv given by step for each sample."""
    runs = {}
    for sample in samples:
        runs[f"tt_27_print_step_1e-11_sample_{sample}"] = ["outp_end            =  3.300000e+00", f"vos_mv = {reference}"]
        for step, value in others.items():
            runs[f"tt_27_print_step_{step}_sample_{sample}"] = ["outp_end            =  3.300001e+00", f"vos_mv = {value}"]
    return runs


def study(tmp_path, capsys, runs, steps=STEPS, bench="offset", signoff=SIGNOFF_OK):
    work = make_work(tmp_path, runs, bench, signoff)
    code = print_step.main([bench, "--steps", steps, "--read", str(work)])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def answer(out):
    return [line for line in out.splitlines() if line.startswith("longest step:")]


# READING


def test_captured_log():
    figures = print_step.read_figures(CAPTURED)
    assert list(figures) == ["outp_end", "outn_end", "vos_mv"]
    assert len(figures["outp_end"]) == len(figures["outn_end"]) == 10
    assert figures["vos_mv"] == [1.5]
    assert figures["outp_end"][0] == 4.205975e-07


def test_trailers_of_measures():
    figures = print_step.read_figures("loser_peak          =  9.524743e-02 at=  3.092500e-08\n"
                                      "charge              =  -3.82775e-13 from=  2.00000e-08 to=  4.00000e-08\n"
                                      "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    assert figures == {"loser_peak": [9.524743e-02], "charge": [-3.82775e-13]}


def test_folder_names_group_by_all_but_the_step(tmp_path):
    work = make_work(tmp_path, {
        "ff_125_print_step_1e-10_vcm_3.0_vid_0.001": ["delay_ns = 0.5"],
        "ff_125_print_step_1e-11_vcm_3.0_vid_0.001": ["delay_ns = 0.5"],
    }, bench="decision")
    runs, errors = print_step.read_runs(work / "sim", "decision", [1e-11, 1e-10])
    assert errors == []
    assert {(run.group, run.step) for run in runs} == {("ff_125_vcm_3.0_vid_0.001", 1e-11), ("ff_125_vcm_3.0_vid_0.001", 1e-10)}


# TOLERANCES

ABSOLUTE = [(name, tolerance) for name, tolerance in print_step.FIGURES.items() if not isinstance(tolerance, str) and tolerance > 0]
SCALAR = [(name, tolerance) for name, tolerance in ABSOLUTE if name not in print_step.SIGNED_CODES]
EXACT = [name for name, tolerance in print_step.FIGURES.items() if tolerance == 0]


def test_table_holds_the_issue_figures():
    assert dict(ABSOLUTE) == {"trim_code": 1, "delay_ns": 0.005, "t12_ns": 0.005, "energy_pj": 0.005,
                              "loser_peak_v": 0.01, "idd_na": 0.5, "vos_mv": 0.2, "vos_trim_mv": 0.2,
                              "vos_trim_level_mv": 0.2, "vos_low_level_mv": 0.2, "vos_high_level_mv": 0.2,
                              "shift_mv": 0.4, "shift_from_trim_level_mv": 0.4}
    assert EXACT == ["recovered", "trim_pass"]


@pytest.mark.parametrize("name, tolerance", SCALAR)
@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.0, True), (1.001, False)])
def test_absolute_tolerance(tmp_path, capsys, name, tolerance, factor, holds):
    base = 0.4585
    runs = {
        "tt_27_print_step_1e-11": [f"{name} = {base}"],
        "tt_27_print_step_5e-11": [f"{name} = {base + factor * tolerance:.10g}"],
    }
    code, out, err = study(tmp_path, capsys, runs, bench="decision")
    assert code == 0, err
    assert answer(out) == (["longest step: 5e-11 s, within every tolerance at it and every shorter step"] if holds
                           else ["longest step: none, 5e-11 s already leaves a tolerance"])


def test_one_bisection_interval_as_printed(tmp_path, capsys):
    # -5.9 - -5.7 is 0.20000000000000018 in binary
    code, out, err = study(tmp_path, capsys, offset_runs(-5.9, {"5e-11": -5.7}))
    assert code == 0, err
    assert "| vos_mv | 0.2 | 0.2 | tt_27_print_step_5e-11_sample_1, value 1 | 2 of 2 | yes |" in out
    assert answer(out) == ["longest step: 5e-11 s, within every tolerance at it and every shorter step"]


@pytest.mark.parametrize("name", EXACT)
@pytest.mark.parametrize("value, holds", [("1", True), ("1.0", True), ("1.000001", False), ("0", False)])
def test_exact(tmp_path, capsys, name, value, holds):
    runs = {"tt_27_print_step_1e-11_sample_1": [f"{name} = 1"], "tt_27_print_step_5e-11_sample_1": [f"{name} = {value}"]}
    code, out, err = study(tmp_path, capsys, runs, bench="trim")
    assert code == 0, err
    assert (f"| {name} | exact |" in out) and ("| yes |" in out) == holds
    assert answer(out)[0].startswith("longest step: 5e-11 s" if holds else "longest step: none")


@pytest.mark.parametrize("reference, other, holds", [
    (19, 20, True), (20, 19, True), (3, 1, False), (1, 3, False),
    (0, 16, True), (16, 0, True), (17, 1, False), (1, 17, False), (16, 17, True), (18, 16, False)])
def test_signed_trim_code(tmp_path, capsys, reference, other, holds):
    runs = {"tt_27_print_step_1e-11_sample_1": [f"trim_code = {reference}"],
            "tt_27_print_step_5e-11_sample_1": [f"trim_code = {other}"]}
    code, out, err = study(tmp_path, capsys, runs, bench="trim")
    assert code == 0, err
    assert answer(out)[0].startswith("longest step: 5e-11 s" if holds else "longest step: none")


@pytest.mark.parametrize("value", ["32", "-1", "2.5"])
def test_trim_code_out_of_range_fails(tmp_path, capsys, value):
    runs = {"tt_27_print_step_1e-11_sample_1": ["trim_code = 2"], "tt_27_print_step_5e-11_sample_1": [f"trim_code = {value}"]}
    code, out, err = study(tmp_path, capsys, runs, bench="trim")
    assert code != 0
    assert "not a whole number from 0 to 31" in err


def test_measure_is_printed_not_judged(tmp_path, capsys):
    # The last decision flips: outp_end moves by VDD, vos_mv by one interval
    runs = {
        "tt_27_print_step_1e-11_sample_1": ["outp_end            =  3.300000e+00", "vos_mv = 1.5"],
        "tt_27_print_step_5e-11_sample_1": ["outp_end            =  4.110836e-07", "vos_mv = 1.7"],
    }
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 0, err
    assert "| outp_end | feeds vos_mv, trim_code, trim_pass, vos_trim_mv and the cm_sweep figures | 3.3 |" in out
    assert "not judged |" in out
    assert answer(out)[0].startswith("longest step: 5e-11 s")


# LONGEST STEP


def four_steps(failing):
    values = {"2e-11": 1.5, "5e-11": 1.5, "1e-10": 1.5}
    for step in failing:
        values[step] = 2.1
    return offset_runs(1.5, values)


@pytest.mark.parametrize("steps", ["1e-11,2e-11,5e-11,1e-10", "1e-10,5e-11,2e-11,1e-11", "5e-11,1e-11,1e-10,2e-11"])
def test_longest_step_in_any_order(tmp_path, capsys, steps):
    code, out, err = study(tmp_path, capsys, four_steps([]), steps=steps)
    assert code == 0, err
    assert answer(out) == ["longest step: 1e-10 s, within every tolerance at it and every shorter step"]
    assert [line for line in out.splitlines() if line.startswith("STEP")] == ["STEP 2e-11 s", "STEP 5e-11 s", "STEP 1e-10 s"]


@pytest.mark.parametrize("steps", ["1e-11,2e-11,5e-11,1e-10", "1e-10,5e-11,2e-11,1e-11"])
def test_longer_step_passing_after_a_failure(tmp_path, capsys, steps):
    code, out, err = study(tmp_path, capsys, four_steps(["5e-11"]), steps=steps)
    assert code == 0, err
    assert "1e-10 s: every value within its tolerance" in out
    assert "5e-11 s: 2 values outside their tolerance" in out
    assert answer(out) == ["longest step: 2e-11 s, within every tolerance at it and every shorter step"]


def test_first_step_failing(tmp_path, capsys):
    code, out, err = study(tmp_path, capsys, four_steps(["2e-11"]), steps="1e-11,2e-11,5e-11,1e-10")
    assert code == 0, err
    assert answer(out) == ["longest step: none, 2e-11 s already leaves a tolerance"]


def test_longest_of_results_in_either_order():
    passing, failing = print_step.Difference(), print_step.Difference(outside=1)
    results = [print_step.StepResult(step, {"vos_mv": difference})
               for step, difference in ((2e-11, passing), (5e-11, failing), (1e-10, passing))]
    assert print_step.longest(results) == 2e-11
    assert print_step.longest(results[::-1]) == 2e-11


# ERRORS


def test_run_missing_at_one_step(tmp_path, capsys):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    del runs["tt_27_print_step_5e-11_sample_2"]
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert out == ""
    assert "print_step: tt_27_sample_2: no run at 5e-11 s" in err


def test_figure_missing(tmp_path, capsys):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    runs["tt_27_print_step_5e-11_sample_1"] = ["outp_end            =  3.300001e+00", "offset: 1 comparisons without a decision"]
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert "print_step: tt_27_print_step_5e-11_sample_1: prints no vos_mv, which other runs print" in err


@pytest.mark.parametrize("times", [1, 3])
def test_figure_repeated_a_different_number_of_times(tmp_path, capsys, times):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    runs["tt_27_print_step_1e-11_sample_2"] = ["outp_end            =  3.300000e+00"] * 2 + ["vos_mv = 1.5"]
    runs["tt_27_print_step_5e-11_sample_2"] = ["outp_end            =  3.300000e+00"] * times + ["vos_mv = 1.5"]
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert (f"print_step: tt_27_print_step_5e-11_sample_2: outp_end printed {times} times, "
            f"2 times in tt_27_print_step_1e-11_sample_2") in err


@pytest.mark.parametrize("line, message", [
    ("vos_mv = 1.5.2", "vos_mv '1.5.2' is not a number"),
    ("vos_mv = 1.5mV", "vos_mv '1.5mV' is not a number"),
    ("vos_mv = ", "vos_mv '' is not a number"),
    ("vos_mv = nan", "vos_mv is nan"),
    ("vos_mv = -inf", "vos_mv is -inf"),
    ("meas tran outp_end find v(outp) at=4e-08 failed!", "measure outp_end failed"),
])
def test_garbled_value(tmp_path, capsys, line, message):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    runs["tt_27_print_step_5e-11_sample_1"] = ["outp_end            =  3.300001e+00", line]
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert "print_step: tt_27_print_step_5e-11_sample_1: line " in err
    assert message in err


def test_unknown_figure(tmp_path, capsys):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    runs["tt_27_print_step_1e-11_sample_1"].append("vos_uv = 1500")
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert "print_step: tt_27_print_step_1e-11_sample_1: vos_uv not in the table of char/print_step.py" in err


def test_step_not_asked_for(tmp_path, capsys):
    code, out, err = study(tmp_path, capsys, offset_runs(1.5, {"5e-11": 1.5, "2e-11": 1.5}))
    assert code == 1
    assert "print_step: tt_27_print_step_2e-11_sample_1: print_step 2e-11 is not among --steps" in err


def test_folder_without_a_step(tmp_path, capsys):
    runs = offset_runs(1.5, {"5e-11": 1.5})
    runs["tt_27_sample_3"] = ["vos_mv = 1.5"]
    code, out, err = study(tmp_path, capsys, runs)
    assert code == 1
    assert "print_step: tt_27_sample_3: no single print_step in the folder's name" in err


def test_run_without_log(tmp_path, capsys):
    work = make_work(tmp_path, offset_runs(1.5, {"5e-11": 1.5}))
    (work / "sim/spec/offset/tt_27_print_step_5e-11_sample_1/run.log").unlink()
    code = print_step.main(["offset", "--steps", STEPS, "--read", str(work)])
    assert code == 1
    assert "print_step: tt_27_print_step_5e-11_sample_1: no run.log" in capsys.readouterr().err


def test_no_runs(tmp_path, capsys):
    code, out, err = study(tmp_path, capsys, {})
    assert code == 1
    assert "print_step: no run folder in" in err


# SIGNOFF'S OUTCOME

FAILED = ("$ signoff sim build/comparator.toml offset\n"
          "offset tt_27 print_step=5e-11 mismatch: 1 of 2 runs failed: ngspice failed at tt_27: Timestep too small; "
          "see build/work/sim/spec/offset/tt_27_print_step_5e-11_sample_2/run.log\n"
          "row offset_sigma, not measured: ngspice failed at tt_27: Timestep too small\n"
          "Not a sign-off. Extracted netlists\nsignoff sim exited 1\n")
MISSED = ("$ signoff sim build/comparator.toml offset\n"
          "offset tt_27 print_step=1e-11 mismatch: vos_mv=-7.1..4.1(sigma 7.92)\n"
          "row offset_sigma, missed: 8.061017 mV (at most 6) at tt_27 print_step=5e-11, sigma of 2 samples\n"
          "Not a sign-off. Extracted netlists\nsignoff sim exited 1\n")


def test_failed_run(tmp_path, capsys):
    code, out, err = study(tmp_path, capsys, offset_runs(1.5, {"5e-11": 1.5}), signoff=FAILED)
    assert code == 1
    assert "tt_27_print_step_5e-11_sample_2/run.log" in err
    assert "print_step: signoff sim: row offset_sigma, not measured" in err


def test_missed_row_is_left_to_the_comparison(tmp_path, capsys):
    code, out, err = study(tmp_path, capsys, offset_runs(1.5, {"5e-11": 1.5}), signoff=MISSED)
    assert code == 0, err
    assert "signoff, not judged here: row offset_sigma, missed" in out


@pytest.mark.parametrize("signoff, message", [
    (None, "signoff.log, so the simulation's outcome is unknown"),
    ("$ signoff sim build/comparator.toml offset\n", "does not end with signoff's exit code"),
    ("SIGNOFF ERROR: the deck of bench offset never uses {print_step}\nsignoff sim exited 2\n", "SIGNOFF ERROR"),
    ("Not a sign-off.\nsignoff sim exited 1\n", "exited 1 without a failed run or a missed row"),
])
def test_unknown_outcome(tmp_path, capsys, signoff, message):
    code, out, err = study(tmp_path, capsys, offset_runs(1.5, {"5e-11": 1.5}), signoff=signoff)
    assert code == 1
    assert message in err


# COMMAND LINE


def test_options_passed_on(tmp_path, capsys, monkeypatch):
    commands = []

    def run(command, stdout, **options):
        commands.append(command)
        stdout.write("Not a sign-off.\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(print_step.subprocess, "run", run)
    work = tmp_path / "work"
    code = print_step.main(["decision", "--steps", "5e-11,1e-11", "--schematic", "--corner", "tt_27", "ff_125",
                            "--samples", "3", "--at", "vcm=1.4,3.0", "-j", "2", "--work", str(work)])
    assert commands == [["signoff", "sim", "signoff/comparator.toml", "decision", "--at", "print_step=1e-11,5e-11",
                         "-j", "2", "--out", str(work / "sim"), "--schematic", "--corner", "tt_27,ff_125",
                         "--samples", "3", "--at", "vcm=1.4,3.0"]]
    assert (work / "signoff.log").read_text().endswith("Not a sign-off.\nsignoff sim exited 0\n")
    # No run folders behind the stand-in
    assert code == 1
    assert "no run folder" in capsys.readouterr().err


def test_dc_bench_refused(capsys):
    assert print_step.main(["dac_headroom", "--steps", STEPS, "--work", "unused"]) == 1
    assert "dac_headroom has no print step" in capsys.readouterr().err


@pytest.mark.parametrize("steps", ["1e-11", "1e-11,1e-11", "10p,50p", "0,1e-11"])
def test_bad_steps(capsys, steps):
    assert print_step.main(["offset", "--steps", steps, "--read", "unused"]) == 1
    assert "--steps" in capsys.readouterr().err


def test_step_parameter_refused_in_at():
    with pytest.raises(SystemExit):
        print_step.main(["offset", "--steps", STEPS, "--at", "print_step=1e-10", "--work", "unused"])
