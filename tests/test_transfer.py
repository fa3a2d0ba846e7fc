import json

import pytest

from crivo import transfer

DESIGN = "[trim]\nlsb_mv = 1.0\nlsb_tolerance = 0.2\nstep_spread = 0.5\nsystematic_mv = 0.5\n"

# Needs a reach of 3.5 mV, which no case below comes near unless it sets its own
SIGMA = 1.0

CHATTER = ["No. of Data Rows : 826", "outp_end            =  3.075849e-06", "outn_end            =  3.300001e+00"]


def linear(lsb=1.0):
    return {code: lsb * code for code in transfer.CODES}


def log(offsets):
    return [f"vos_mv_{'m' if code < 0 else 'p'}{abs(code)} = {value:g}" for code, value in offsets.items()]


def report(sigma):
    return {"checks": {"spec": {"figures": {"spec.offset_sigma": {"value": sigma, "recorded": False}}}}}


def run(tmp_path, capsys, corners, document=None, design=DESIGN, asked=None):
    folder = tmp_path / "trim_transfer"
    for corner, lines in corners.items():
        (folder / corner).mkdir(parents=True)
        if lines is not None:
            (folder / corner / "run.log").write_text("\n".join(CHATTER + lines) + "\n")
    if design is not None:
        (tmp_path / "crivo_sizer.toml").write_text(design)
    if isinstance(document, str):
        (tmp_path / "report.json").write_text(document)
    elif document is not None:
        (tmp_path / "report.json").write_text(json.dumps(document))
    asked = ",".join(corners) if asked is None else asked
    code = transfer.main([str(folder), "--design", str(tmp_path / "crivo_sizer.toml"), "--report", str(tmp_path / "report.json"), "--corners", asked])
    return code, capsys.readouterr().out.splitlines()


def failures(printed):
    """The lines between the figures' note and the verdict."""
    note = next(index for index, line in enumerate(printed) if line.startswith("Figures in mV."))
    return printed[note + 1:-1]


def row_of(printed, corner):
    return next(line.split() for line in printed if line.startswith(corner))


# NORMAL CURVES


def test_linear_curves_pass(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, {"ss_125": log(linear(1.1)), "tt_27": log(linear())}, report(4.0))
    assert code == 0
    assert printed[1].split() == ["tt_27", "1.000", "1.000", "1.000", "15.000", "15.000", "pass"]
    assert printed[2].split() == ["ss_125", "1.100", "1.100", "1.100", "16.500", "16.500", "pass"]
    assert printed[-1] == "trim transfer: pass"


def test_slope_by_hand():
    offsets = {code: 2.0 * code if code > 0 else code for code in transfer.CODES}
    assert transfer.slope(offsets) == pytest.approx(1.5)


# SHAPE


@pytest.mark.parametrize("corner", ["tt_27", "ff_m40"])
def test_first_falling_step_named(tmp_path, capsys, corner):
    offsets = linear()
    offsets[-9] = -10.0
    offsets[5] = 3.9
    corners = {"tt_27": log(linear()), corner: log(offsets)}
    code, printed = run(tmp_path, capsys, corners, report(SIGMA))
    assert code == 1
    assert f"{corner} does not rise from code -10 to -9 (+0.00 mV)" in printed
    assert not any("from code +4 to +5 (" in line for line in printed)
    assert printed[-1] == f"trim transfer: fail (2 failures at {corner})"


# A step spread of 1.2 lets a step of any rise from -0.2 to 2.2 LSB pass that
# check, so only the rise limit judges a step next to zero
@pytest.mark.parametrize("rise, code", [(0.01, 0), (-0.01, 1)])
def test_rise_next_to_zero(tmp_path, capsys, rise, code):
    offsets = linear()
    offsets[-9] = offsets[-10] + rise
    design = DESIGN.replace("step_spread = 0.5", "step_spread = 1.2")
    result, printed = run(tmp_path, capsys, {"tt_27": log(offsets)}, report(SIGMA), design)
    assert result == code
    assert failures(printed) == ([f"tt_27 does not rise from code -10 to -9 ({rise:+.2f} mV)"] if code else [])


def test_sign_swapped_curve_fails(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, {"tt_27": log(linear(-1.0))}, report(SIGMA))
    assert code == 1
    assert "tt_27 does not rise from code -15 to -14 (-1.00 mV)" in printed
    assert "tt_27 code +1 moves the offset by -1.00 mV, not up" in printed
    assert "tt_27 code -1 moves the offset by +1.00 mV, not down" in printed
    assert "tt_27 LSB -1.000 mV outside 0.80 to 1.20 mV" in printed


@pytest.mark.parametrize("code, offset, message", [
    (1, -0.1, "tt_27 code +1 moves the offset by -0.10 mV, not up"),
    (-1, 0.1, "tt_27 code -1 moves the offset by +0.10 mV, not down"),
])
def test_polarity_of_each_half(tmp_path, capsys, code, offset, message):
    offsets = linear()
    offsets[code] = offset
    result, printed = run(tmp_path, capsys, {"tt_27": log(offsets)}, report(SIGMA))
    assert result == 1
    assert message in printed


# With all rises above zero the curve can't move the wrong way, so a wrong
# polarity next to zero comes with a falling step
@pytest.mark.parametrize("code, offset, named", [
    (1, 0.01, []),
    (-1, -0.01, []),
    (1, -0.01, ["tt_27 does not rise from code +0 to +1 (-0.01 mV)", "tt_27 code +1 moves the offset by -0.01 mV, not up"]),
    (-1, 0.01, ["tt_27 does not rise from code -1 to +0 (-0.01 mV)", "tt_27 code -1 moves the offset by +0.01 mV, not down"]),
])
def test_polarity_next_to_zero(tmp_path, capsys, code, offset, named):
    offsets = linear()
    offsets[code] = offset
    design = DESIGN.replace("step_spread = 0.5", "step_spread = 1.2")
    result, printed = run(tmp_path, capsys, {"tt_27": log(offsets)}, report(SIGMA), design)
    assert result == (1 if named else 0)
    assert failures(printed) == named


# LIMITS


@pytest.mark.parametrize("lsb, code", [(1.21, 1), (1.19, 0), (0.79, 1), (0.81, 0)])
def test_lsb_band_at_tt_27(tmp_path, capsys, lsb, code):
    result, printed = run(tmp_path, capsys, {"tt_27": log(linear(lsb))}, report(SIGMA))
    assert result == code
    assert (f"tt_27 LSB {lsb:.3f} mV outside 0.80 to 1.20 mV" in printed) == bool(code)


@pytest.mark.parametrize("lsb", [0.7, 1.4])
def test_other_corners_report_lsb_and_reach_only(tmp_path, capsys, lsb):
    code, printed = run(tmp_path, capsys, {"tt_27": log(linear()), "ss_m40": log(linear(lsb))}, report(4.0))
    assert code == 0
    assert row_of(printed, "ss_m40")[1] == f"{lsb:.3f}"


# A step at either end weighs an eighth of the step from 0 to +1 in the
# least-squares slope, so an eighth of the change taken from that step holds
# the LSB at 1 mV
@pytest.mark.parametrize("where", [-15, 14])
@pytest.mark.parametrize("change, code", [(0.51, 1), (-0.51, 1), (0.49, 0), (-0.49, 0)])
def test_step_spread(tmp_path, capsys, where, change, code):
    rises = {step: 1.0 for step in transfer.CODES[:-1]}
    rises[where] += change
    rises[0] -= change / 8
    offsets = {-15: -15.0}
    for step in transfer.CODES[:-1]:
        offsets[step + 1] = offsets[step] + rises[step]
    result, printed = run(tmp_path, capsys, {"tt_27": log(offsets)}, report(SIGMA))
    assert result == code
    figures = [float(figure) for figure in row_of(printed, "tt_27")[1:4]]
    assert figures == pytest.approx([1.0, *sorted([1 + change, 1 - change / 8])], abs=1e-3)
    named = f"tt_27 step from code {where:+d} to {where + 1:+d} is {1 + change:.2f} LSB, outside 0.50 to 1.50"
    assert (named in printed) == bool(code)


@pytest.mark.parametrize("middle, sigma, short", [(0.05, 4.84, "positive"), (-0.05, 4.84, "negative"), (0.05, 4.81, None), (-0.05, 4.81, None)])
def test_reach_of_each_half(tmp_path, capsys, middle, sigma, short):
    offsets = linear()
    offsets[0] = middle
    code, printed = run(tmp_path, capsys, {"tt_27": log(offsets)}, report(sigma))
    assert code == (1 if short else 0)
    assert [line for line in printed if "half reaches" in line] == ([f"tt_27 {short} half reaches 14.95 mV, short of 15.02 mV"] if short else [])


# LOG LINES


def without(line):
    return lambda lines: [other for other in lines if other != line]


@pytest.mark.parametrize("change, message", [
    (without("vos_mv_p7 = 7"), "tt_27 has no offset for code +7"),
    (lambda lines: lines + ["vos_mv_m3 = -3"], "tt_27 prints code -3 more than once"),
    (lambda lines: [line.replace("p3 = 3", "p3 = 3.0.1") for line in lines], "tt_27 log line 22 reads 'vos_mv_p3 = 3.0.1'"),
    (lambda lines: [line.replace("p3 = 3", "p3 = nan") for line in lines], "tt_27 log line 22 reads 'vos_mv_p3 = nan'"),
    (lambda lines: [line.replace("p3 = 3", "p3 =") for line in lines], "tt_27 log line 22 reads 'vos_mv_p3 ='"),
    (lambda lines: lines + ["vos_mv_m0 = 0"], "tt_27 log line 35 reads 'vos_mv_m0 = 0'"),
    (lambda lines: lines + ["vos_mv_p16 = 16"], "tt_27 log line 35 reads 'vos_mv_p16 = 16'"),
])
def test_unread_codes_fail(tmp_path, capsys, change, message):
    code, printed = run(tmp_path, capsys, {"tt_27": change(log(linear()))}, report(SIGMA))
    assert code == 1
    assert message in printed
    assert row_of(printed, "tt_27")[1:] == ["-"] * 5 + ["fail"]


def test_undecided_comparisons_fail(tmp_path, capsys):
    lines = log(linear()) + ["trim_transfer: 2 comparisons without a decision"]
    code, printed = run(tmp_path, capsys, {"tt_27": lines}, report(SIGMA))
    assert code == 1
    assert "tt_27 had 2 comparisons without a decision" in printed


# A curve moved as a whole keeps its LSB, steps and reach, so only the edge
# can fail it. 25.575 mV is the largest offset the bench prints short of the
# 25.6 mV edge, the middle of its last 0.05 mV interval.
@pytest.mark.parametrize("corner", ["tt_27", "ss_125"])
@pytest.mark.parametrize("end, top, code", [(15, 25.6, 1), (-15, -25.6, 1), (15, 25.575, 0), (-15, -25.575, 0)])
def test_window_edge(tmp_path, capsys, corner, end, top, code):
    offsets = {step: value + top - end for step, value in linear().items()}
    result, printed = run(tmp_path, capsys, {"tt_27": log(linear()), corner: log(offsets)}, report(SIGMA))
    assert result == code
    assert failures(printed) == ([f"{corner} offset at the window edge for code {end:+d}"] if code else [])


# UNREADABLE INPUTS


TWO = {"tt_27": log(linear()), "ss_125": log(linear())}


@pytest.mark.parametrize("corners, asked, message", [
    ({"ss_125": log(linear())}, "tt_27,ss_125", "no tt_27 folder in"),
    ({"tt_27": log(linear())}, "tt_27,ss_125", "no ss_125 folder in"),
    ({"tt_27": log(linear())}, "tt_27,ss_125,ff_m40", "no ss_125, ff_m40 folder in"),
    (TWO, "tt_27", "holds ss_125, not in the corner list"),
    (TWO, "ss_125", "lacks tt_27"),
    (TWO, "tt_27,,ss_125", "has an empty name"),
    (TWO, "tt_27,ss_125,tt_27", "names tt_27 more than once"),
])
def test_corners_other_than_asked_fail(tmp_path, capsys, corners, asked, message):
    code, printed = run(tmp_path, capsys, corners, report(SIGMA), asked=asked)
    assert code == 2
    assert printed[-1].startswith("trim transfer: fail (") and message in printed[-1]


def test_corners_asked_in_another_order_pass(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, TWO, report(SIGMA), asked="ss_125,tt_27")
    assert code == 0
    assert [line.split()[0] for line in printed[1:3]] == ["tt_27", "ss_125"]


@pytest.mark.parametrize("corners, document, design, message", [
    ({"tt_27": None}, report(SIGMA), DESIGN, "no log file"),
    ({"tt_27": log(linear())}, None, DESIGN, "no report file"),
    ({"tt_27": log(linear())}, "{\"checks\": ", DESIGN, "is not JSON"),
    ({"tt_27": log(linear())}, {"checks": {"spec": {"figures": {}}}}, DESIGN, "has no spec.offset_sigma figure"),
    ({"tt_27": log(linear())}, {"checks": {"spec": None}}, DESIGN, "has no spec.offset_sigma figure"),
    ({"tt_27": log(linear())}, report("4.7"), DESIGN, "gives spec.offset_sigma as '4.7', not a positive number"),
    ({"tt_27": log(linear())}, report(0.0), DESIGN, "gives spec.offset_sigma as 0.0, not a positive number"),
    ({"tt_27": log(linear())}, report(-1.0), DESIGN, "gives spec.offset_sigma as -1.0, not a positive number"),
    ({"tt_27": log(linear())}, report(SIGMA), None, "no design file"),
    ({"tt_27": log(linear())}, report(SIGMA), "[sizes]\nlsb_mv = 1.0\n", "has no [trim] table"),
    ({"tt_27": log(linear())}, report(SIGMA), DESIGN.replace("step_spread = 0.5\n", ""), "gives [trim] step_spread as None"),
    ({"tt_27": log(linear())}, report(SIGMA), DESIGN.replace("lsb_mv = 1.0", "lsb_mv = 0.0"), "gives [trim] lsb_mv as 0.0"),
    ({"tt_27": log(linear())}, report(SIGMA), DESIGN.replace("lsb_tolerance = 0.2", "lsb_tolerance = -0.2"), "gives [trim] lsb_tolerance as -0.2"),
    ({"tt_27": log(linear())}, report(SIGMA), DESIGN.replace("systematic_mv = 0.5", "systematic_mv = 0"), "gives [trim] systematic_mv as 0"),
    ({"tt_27": log(linear())}, report(SIGMA), DESIGN.replace("step_spread = 0.5", "step_spread = -0.5"), "gives [trim] step_spread as -0.5"),
    ({"tt_27": log(linear())}, report(SIGMA), "[trim\n", "is not TOML"),
])
def test_unreadable_input_fails(tmp_path, capsys, corners, document, design, message):
    code, printed = run(tmp_path, capsys, corners, document, design)
    assert code == 2
    assert printed[-1].startswith("trim transfer: fail (") and message in printed[-1]


def test_missing_folder_fails(tmp_path, capsys):
    (tmp_path / "crivo_sizer.toml").write_text(DESIGN)
    (tmp_path / "report.json").write_text(json.dumps(report(SIGMA)))
    code = transfer.main([str(tmp_path / "none"), "--design", str(tmp_path / "crivo_sizer.toml"), "--report", str(tmp_path / "report.json"), "--corners", "tt_27"])
    assert code == 2
    assert capsys.readouterr().out.startswith("trim transfer: fail (no folder")
