import json

import pytest

from crivo import acceptance
from crivo.acceptance import AcceptanceError

HEADER = "row,where,value,unit,netlist"


def both_netlists(row, where, value, unit):
    return [f"{row},{where},{value},{unit},{netlist}" for netlist in ("layout", "schematic")]


def run(tmp_path, capsys, predictions, lines, pending="", header=HEADER):
    predicted = tmp_path / "crivo_core.json"
    if predictions is not None:
        predicted.write_text(predictions if isinstance(predictions, str) else json.dumps({"predictions": predictions}))
    values = tmp_path / "values.csv"
    values.write_text("\n".join([header, *lines]) + "\n")
    listed = tmp_path / "pending"
    listed.write_text(pending)
    code = acceptance.main(["--predictions", str(predicted), "--values", str(values), "--pending", str(listed)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines() + captured.err.splitlines()


# TOLERANCE


@pytest.mark.parametrize("factor, code, verdict", [(1.36, 1, "miss"), (0.64, 1, "miss"), (1.34, 0, "pass"), (0.66, 0, "pass")])
def test_tolerance_on_each_side(tmp_path, capsys, factor, code, verdict):
    lines = both_netlists("energy", "tt_27 vid=0.001", 1.5, "pJ")
    result, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.5 * factor}}, lines)
    assert result == code
    verdicts = [line.split()[-1] for line in printed if line.startswith("energy ")]
    assert verdicts == [verdict, verdict]
    assert printed[-1] == ("acceptance: FAIL (2 misses)" if code else "acceptance: pass")


def test_ratio_by_hand(tmp_path, capsys):
    lines = both_netlists("offset_sigma", '"tt_27, sigma of 40 samples"', 5.0, "mV")
    code, printed = run(tmp_path, capsys, {"offset_sigma": {"tt_27": 4.0}}, lines)
    assert code == 0
    assert printed[1].split() == ["offset_sigma", "tt_27", "layout", "4.000", "5.000", "0.800", "pass"]
    assert printed[-1] == "acceptance: pass"


# GREATEST OF A CORNER


@pytest.mark.parametrize("order", [(0.40, 0.44), (0.44, 0.40)])
def test_greatest_of_both_signs(tmp_path, order):
    values = tmp_path / "values.csv"
    values.write_text("\n".join([HEADER, *(f"delay,tt_27 vid=0.001,{value},ns,layout" for value in order)]))
    assert acceptance.load_values([values], {"delay"}) == {("delay", "tt_27", "layout"): 0.44}


def test_other_rows_and_vcm_lines_ignored(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("\n".join([
        HEADER,
        "delay,tt_27 vid=0.001,0.41,ns,schematic",
        "delay,tt_27 vcm=1.4 vid=0.001,9.0,ns,schematic",
        "losing_output,tt_27 vcm=1.4 vid=0.001,abc,V,schematic",
        "t12,tt_27 vid=0.001,0.9,ns,schematic",
    ]))
    assert acceptance.load_values([values], {"delay"}) == {("delay", "tt_27", "schematic"): 0.41}


# UNREADABLE INPUTS


def test_missing_values_file_fails(tmp_path, capsys):
    predicted = tmp_path / "crivo_core.json"
    predicted.write_text(json.dumps({"predictions": {"delay": {"tt_27": 0.41}}}))
    (tmp_path / "pending").write_text("")
    code = acceptance.main(["--predictions", str(predicted), "--values", str(tmp_path / "none.csv"), "--pending", str(tmp_path / "pending")])
    assert code == 1
    assert "no values file" in capsys.readouterr().err


@pytest.mark.parametrize("lines, header, message", [
    (["delay,tt_27 vid=0.001,abc,ns,layout"], HEADER, "reads delay as 'abc'"),
    (["delay,tt_27 vid=0.001,0.41,ns,extracted"], HEADER, "names the netlist 'extracted', not layout or schematic"),
    (["delay,,0.41,ns,layout"], HEADER, "line 2 names no corner"),
    (["delay, ,0.41,ns,layout"], HEADER, "line 2 names no corner"),
    (["delay,tt_27 vid=0.001,nan,ns,layout"], HEADER, "reads delay as 'nan'"),
    (["delay,tt_27 vid=0.001,0.41,ns,layout"], "delay,tt_27 vid=0.001,0.42,ns,layout", "does not start with the header"),
    (["delay,tt_27 vid=0.001,0.41"], HEADER, "has 3 fields"),
    (["delay,tt_27 vid=0.001,410,ps,layout"], HEADER, "not ns"),
])
def test_garbled_values_fail(tmp_path, capsys, lines, header, message):
    code, printed = run(tmp_path, capsys, {"delay": {"tt_27": 0.41}}, lines, header=header)
    assert code == 1
    assert printed[-1].startswith("acceptance: FAIL") and message in printed[-1]


@pytest.mark.parametrize("predictions, message", [
    (None, "no predictions file"),
    ('{"predictions": ', "is not JSON"),
    ({"delay": {}}, "predicts delay at no corner"),
    ({"delay": None}, "predicts delay at no corner"),
])
def test_unusable_predictions_fail_the_command(tmp_path, capsys, predictions, message):
    code, printed = run(tmp_path, capsys, predictions, both_netlists("delay", "tt_27 vid=0.001", 0.41, "ns"))
    assert code == 1
    assert printed[-1].startswith("acceptance: FAIL (") and message in printed[-1]


@pytest.mark.parametrize("document, message", [
    ({"sizes": {}}, "has no predictions"),
    ({"predictions": {}}, "empty predictions"),
    ({"predictions": {"t12": {"tt_27": 0.9}}}, "predicts none of"),
    ({"predictions": {"delay": {"tt_27": 0.0}}}, "not a positive number"),
    ({"predictions": {"delay": {"tt_27": "0.41"}}}, "not a positive number"),
])
def test_unreadable_predictions_fail(tmp_path, document, message):
    path = tmp_path / "crivo_core.json"
    path.write_text(json.dumps(document))
    with pytest.raises(AcceptanceError, match=message):
        acceptance.load_predictions(path)


@pytest.mark.parametrize("pending", ["crivo:acceptance:energy\n", "crivo:acceptance:energy   \n"])
def test_pending_row_without_a_reason_fails(tmp_path, capsys, pending):
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.0}}, both_netlists("energy", "tt_27 vid=0.001", 1.8, "pJ"), pending)
    assert code == 1
    assert printed[-1] == f"acceptance: FAIL ({tmp_path / 'pending'}: crivo:acceptance:energy needs its reason on the same line)"


def test_missing_pending_fails(tmp_path):
    with pytest.raises(AcceptanceError, match="no pending file"):
        acceptance.load_listed(tmp_path / "pending")


# MISSING VALUES


def test_missing_netlist_side_fails(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, {"delay": {"tt_27": 0.41}}, ["delay,tt_27 vid=0.001,0.41,ns,layout"])
    assert code == 1
    assert printed[2].split()[2:] == ["schematic", "0.4100", "-", "-", "missing"]
    assert printed[-1] == "acceptance: FAIL (1 missing)"


def test_missing_corner_fails(tmp_path, capsys):
    lines = both_netlists("delay", "tt_27 vid=0.001", 0.41, "ns")
    code, printed = run(tmp_path, capsys, {"delay": {"tt_27": 0.41, "tt_m40": 0.35}}, lines)
    assert code == 1
    assert printed[-1] == "acceptance: FAIL (2 missing)"


# LISTED MISSES


def test_listed_miss_passes(tmp_path, capsys):
    lines = both_netlists("energy", "tt_27 vid=0.001", 1.8, "pJ")
    pending = "# open items\n\ncrivo:acceptance:energy   clock energy not yet in the model\n"
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.0}}, lines, pending)
    assert code == 0
    assert printed[1].endswith("listed miss")
    assert printed[-1] == "acceptance: pass with listed misses (energy)"


def test_listed_and_met_fails(tmp_path, capsys):
    lines = both_netlists("energy", "tt_27 vid=0.001", 1.2, "pJ")
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.2}}, lines, "crivo:acceptance:energy  clock energy not yet in the model\n")
    assert code == 1
    assert "but met; remove the row" in printed[-2]
    assert printed[-1] == "acceptance: FAIL (energy listed but met)"


def test_unlisted_miss_fails(tmp_path, capsys):
    lines = both_netlists("energy", "tt_27 vid=0.001", 1.8, "pJ") + both_netlists("delay", "tt_27 vid=0.001", 0.41, "ns")
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.0}, "delay": {"tt_27": 0.2}}, lines, "crivo:acceptance:energy  clock energy not yet in the model\n")
    assert code == 1
    assert printed[-1] == "acceptance: FAIL (2 misses)"


def test_listing_does_not_excuse_a_missing_value(tmp_path, capsys):
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.0}}, ["energy,tt_27 vid=0.001,1.8,pJ,layout"], "crivo:acceptance:energy  clock energy not yet in the model\n")
    assert code == 1
    assert printed[-1] == "acceptance: FAIL (1 missing)"


def test_listed_figure_not_predicted_fails(tmp_path, capsys):
    lines = both_netlists("energy", "tt_27 vid=0.001", 1.0, "pJ")
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.0}}, lines, "crivo:acceptance:delay  delay not yet in the model\n")
    assert code == 1
    assert printed[-2] == f"crivo:acceptance:delay is listed in {tmp_path / 'pending'} but not predicted; remove the row"
    assert printed[-1] == "acceptance: FAIL (delay listed but not predicted)"


# A LISTING OF ONE NETLIST


def one_netlist(schematic, layout):
    return [f"energy,tt_27 vid=0.001,{schematic},pJ,schematic", f"energy,tt_27 vid=0.001,{layout},pJ,layout"]


def test_netlist_listing_excuses_its_own_netlist(tmp_path, capsys):
    pending = "crivo:acceptance:energy:schematic  the schematic holds no wiring\n"
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.8}}, one_netlist(1.2, 1.8), pending)
    assert code == 0
    verdicts = [line.split("  ")[-1] for line in printed if line.startswith("energy ")]
    assert verdicts == ["pass", "listed miss"]
    assert printed[-1] == "acceptance: pass with listed misses (energy:schematic)"


@pytest.mark.parametrize("values", [(1.2, 1.8), (1.8, 1.2)], ids=["schematic_missed", "layout_missed"])
def test_netlist_listing_does_not_excuse_the_other_netlist(tmp_path, capsys, values):
    pending = "crivo:acceptance:energy:schematic  the schematic holds no wiring\n"
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.8}}, one_netlist(*values), pending)
    if values[0] == 1.2:
        assert code == 0 and printed[-1] == "acceptance: pass with listed misses (energy:schematic)"
    else:
        assert code == 1
        assert printed[-1] == "acceptance: FAIL (1 miss, energy:schematic listed but met)"


def test_netlist_listing_met_fails(tmp_path, capsys):
    pending = "crivo:acceptance:energy:layout  wiring not yet in the model\n"
    code, printed = run(tmp_path, capsys, {"energy": {"tt_27": 1.8}}, one_netlist(1.8, 1.8), pending)
    assert code == 1
    assert printed[-2] == f"crivo:acceptance:energy:layout is listed in {tmp_path / 'pending'} but met; remove the row"
    assert printed[-1] == "acceptance: FAIL (energy:layout listed but met)"
