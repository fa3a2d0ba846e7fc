import importlib.util
import statistics
from pathlib import Path

import pytest

from crivo.netlist import render

ROOT = Path(__file__).resolve().parents[1]

# char/ is not a package, so the script is loaded from its file
SPEC = importlib.util.spec_from_file_location("vcm_forms", ROOT / "char/vcm_forms.py")
vcm_forms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vcm_forms)
FormError = vcm_forms.FormError

HEADER = "row,where,value,unit,netlist\n"


def offsets(shift=0.0):
    base = [float(index % 7) - 3.0 for index in range(vcm_forms.SAMPLES)]
    return {vcm: [value + shift * position for value in base] for position, vcm in enumerate(vcm_forms.VCMS)}


# FIGURES


def test_sigma_is_the_sample_sigma_at_each_vcm():
    figures = vcm_forms.summary(offsets())
    for vcm in vcm_forms.VCMS:
        assert figures["sigma_mv"][vcm] == pytest.approx(statistics.stdev(offsets()[vcm]))


def test_shift_takes_the_largest_minus_the_smallest_in_either_order():
    rising = {vcm: [0.0] * vcm_forms.SAMPLES for vcm in vcm_forms.VCMS}
    rising["1.4"][5], rising["3.0"][5] = -1.0, 2.5
    falling = {vcm: [0.0] * vcm_forms.SAMPLES for vcm in vcm_forms.VCMS}
    falling["1.4"][5], falling["3.0"][5] = 2.5, -1.0
    for case in (rising, falling):
        figures = vcm_forms.summary(case)
        assert figures["shift_mv"][5] == pytest.approx(3.5)
        assert figures["shift_worst_mv"] == pytest.approx(3.5)
        assert figures["within_limit"] == vcm_forms.SAMPLES - 1


def test_shift_leaves_out_vcm_two_point_two():
    case = {vcm: [0.0] * vcm_forms.SAMPLES for vcm in vcm_forms.VCMS}
    case["2.2"][0] = 50.0
    assert vcm_forms.summary(case)["shift_worst_mv"] == 0.0


def test_shift_just_past_the_limit_is_counted_out():
    case = {vcm: [0.0] * vcm_forms.SAMPLES for vcm in vcm_forms.VCMS}
    case["3.0"][0] = vcm_forms.SHIFT_LIMIT_MV + 0.01
    case["3.0"][1] = vcm_forms.SHIFT_LIMIT_MV
    assert vcm_forms.summary(case)["within_limit"] == vcm_forms.SAMPLES - 1


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda case: case["3.0"].__setitem__(3, -102.4), "edge of the"),
        (lambda case: case["1.4"].pop(), "39 offsets at Vcm 1.4"),
        (lambda case: case.pop("2.2"), "no offsets at Vcm 2.2"),
    ],
    ids=["window_edge", "sample_missing", "vcm_missing"],
)
def test_unusable_offsets_fail(change, message):
    case = offsets()
    change(case)
    with pytest.raises(FormError, match=message):
        vcm_forms.summary(case)


def test_offset_inside_the_window_edge_is_kept():
    case = offsets()
    case["3.0"][3] = -102.3
    assert vcm_forms.summary(case)["sigma_mv"]["3.0"] > 10


# ROWS


def rows_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


ALL_ROWS = [f"{name},tt_27 vcm=1.4 vid=0.001,1.0,x,schematic" for name in vcm_forms.ROW_FIGURES]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_rows_take_the_worst_corner_in_either_order(tmp_path, order):
    lines = ALL_ROWS + [
        "energy_over_vcm,ss_125 vcm=3.0 vid=0.001,2.5,pJ,schematic",
        "energy_over_vcm,ff_125 vcm=3.0 vid=0.001,2.7,pJ,schematic",
        "overload_recovery,tt_27 vcm=3.0 vid=0.001,1,both right,schematic",
        "overload_recovery,tt_m40 vcm=3.0 vid=0.001,0,both right,schematic",
    ][::order]
    worst = vcm_forms.read_rows(rows_file(tmp_path, lines))
    assert worst[("energy_over_vcm", "3.0")] == (2.7, "ff_125")
    assert worst[("overload_recovery", "3.0")] == (0.0, "tt_m40")


def test_row_without_vcm_is_at_the_corners_own(tmp_path):
    lines = ALL_ROWS + ["delay,ss_125 vid=0.001,0.8,ns,schematic"]
    worst = vcm_forms.read_rows(rows_file(tmp_path, lines))
    assert worst[("delay", "1.65")] == (0.8, "ss_125")


@pytest.mark.parametrize(
    "lines, message",
    [
        (ALL_ROWS[1:], "no values of energy_over_vcm"),
        (ALL_ROWS + ["energy,tt_27 vid=0.001,abc,pJ,schematic"], "garbled line"),
    ],
    ids=["row_missing", "garbled_value"],
)
def test_unusable_rows_fail(tmp_path, lines, message):
    with pytest.raises(FormError, match=message):
        vcm_forms.read_rows(rows_file(tmp_path, lines))


def test_missing_sample_fails(tmp_path):
    for number in [*range(1, 40), 41]:
        for vcm in vcm_forms.VCMS:
            run = tmp_path / "spec" / "offset" / f"tt_27_vcm_{vcm}_sample_{number}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("vos_mv = 1.0\n")
    with pytest.raises(FormError, match="1 to 40 are expected"):
        vcm_forms.read_offsets(tmp_path)


def test_missing_rows_file_fails(tmp_path):
    with pytest.raises(FormError, match="cannot read"):
        vcm_forms.read_rows(tmp_path / "missing.csv")


# FORMS


def test_every_form_renders(tmp_path):
    for name, (_, edit) in vcm_forms.FORMS.items():
        text = render("crivo_core.spice.j2", vcm_forms.form_sizes(name, ROOT / "design/crivo_core.toml"), name)
        if edit is not None:
            text = vcm_forms.replace_device(text, edit)
            for fields in edit[2]:
                assert sum(line.split()[:1] == [fields["name"]] for line in text.splitlines()) == 1


def test_replica_takes_the_inputs_into_the_delay_line():
    text = render("crivo_core.spice.j2", vcm_forms.form_sizes("replica_clk2", ROOT / "design/crivo_core.toml"), "replica")
    text = vcm_forms.replace_device(text, vcm_forms.REPLICA)
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith(("XMdrp", "XMdrn", "XMdl1n "))}
    assert gates == {"XMdrp": "INP", "XMdrn": "INN", "XMdl1n": "clk1"}


def test_gates_keep_the_designs_switch():
    text = render("crivo_core.spice.j2", vcm_forms.form_sizes("transmission_gate", ROOT / "design/crivo_core.toml"), "gates")
    switch = [line for line in text.splitlines() if line.split()[:1] == ["XM4"]]
    edited = vcm_forms.replace_device(text, vcm_forms.GATES).splitlines()
    assert [line for line in edited if line.split()[:1] == ["XM4"]] == switch
    assert edited[edited.index(switch[0]) + 1].split()[:3] == ["XM3p", "latch_minus", "OUTN"]


def test_replica_drops_the_pull_down_it_replaces():
    text = render("crivo_core.spice.j2", vcm_forms.form_sizes("replica_clk2", ROOT / "design/crivo_core.toml"), "replica")
    old = [line for line in text.splitlines() if line.split()[:1] == ["XMdl1n"]]
    edited = vcm_forms.replace_device(text, vcm_forms.REPLICA)
    assert old[0] not in edited.splitlines()


@pytest.mark.parametrize("text", ["XMa a b c d m\n", "XMdl1n a b c d m\nXMdl1n a b c d m\n"], ids=["none", "two"])
def test_replacing_a_device_not_there_once_fails(text):
    with pytest.raises(FormError, match="lines of XMdl1n"):
        vcm_forms.replace_device(text, vcm_forms.REPLICA)
