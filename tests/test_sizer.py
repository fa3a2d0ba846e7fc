import json
import math
import tomllib
from collections import namedtuple
from pathlib import Path

import pytest

from crivo import sizer
from crivo.layout import core
from crivo.netlist import MIN_LENGTH, MIN_WIDTH, check_size, render
from crivo.sizer import SizerError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "crivo_sizer.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
ROWS = ROOT / "signoff" / "comparator.toml"
PELGROM = ROOT / "build" / "tables" / "pelgrom.json"
TABLES = ROOT / "build" / "tables"
TRIM = ROOT / "design" / "crivo_trim.toml"

COMMITTED = ROOT / "design" / "crivo_core.toml"


Run = namedtuple("Run", "output trim predictions")


def design_copy(tmp_path, target=None, ranges=None, changes=()):
    """Our own copy of the design file, with a target, some search ranges or other lines changed.

    RANGES maps (group, kind) to the range's text, or to "committed" for the
    committed size alone, which keeps a search short.
    """
    text = DESIGN.read_text()
    for (group, kind), line in (ranges or {}).items():
        if line == "committed":
            size = tomllib.loads(COMMITTED.read_text())[group][kind]
            line = f"widths = [{size['width']}], lengths = [{size['length']}], fingers = [{size['fingers']}]"
        start = text.index(f"[search.{group}]\n")
        begin = text.index(f"{kind} = {{", start)
        end = text.index("\n", begin)
        text = text[:begin] + f"{kind} = {{{line}}}" + text[end:]
    if target is not None:
        text = text.replace("offset_sigma_mv = 4.0", f"offset_sigma_mv = {target}")
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "crivo_sizer.toml"
    path.write_text(text)
    return path


def searched():
    return [(group, kind) for group, kinds in sizer.KINDS.items() for kind in kinds]


def committed_only(*free):
    """Ranges that hold every device but those FREE to its committed size."""
    return {device: "committed" for device in searched() if device not in free}


def run_sizer(tmp_path, design, rows=ROWS):
    run = Run(tmp_path / "crivo_core.toml", tmp_path / "crivo_trim.toml", tmp_path / "crivo_core.json")
    code = sizer.main(["--design", str(design), "--limits", str(LIMITS), "--rows", str(rows), "--tables", str(TABLES),
                       "--pelgrom", str(PELGROM), "--output", str(run.output), "--trim-output", str(run.trim),
                       "--predictions", str(run.predictions)])
    return code, run


def finished(work, design):
    code, run = run_sizer(work, design)
    assert code == 0
    return run, json.loads(run.predictions.read_text())


# The full search on the committed design file, which the trim cases also read
@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return finished(tmp_path_factory.mktemp("committed"), DESIGN)


# A delay share under the committed design's: the search must trade energy
# for speed. The output inverters and the latch tail set most of the delay,
# and holding the rest keeps the search short.
@pytest.fixture(scope="module")
def faster(tmp_path_factory):
    work = tmp_path_factory.mktemp("faster")
    free = committed_only(("output", "nfet"), ("output", "pfet"), ("latch_tail", "nfet"))
    return finished(work, design_copy(work, ranges=free, changes=[("delay = 0.5", "delay = 0.15")]))


@pytest.fixture(scope="module")
def corners():
    return sizer.load_corners(sizer.specification(LIMITS), TABLES)


# WORST CORNER


def test_worst_picks_the_greatest_in_both_orders():
    first = {"tt_27": 0.41, "ss_125": 0.58}
    second = dict(reversed(list(first.items())))
    assert sizer.worst(first) == sizer.worst(second) == ("ss_125", 0.58)


def test_worst_of_nothing_fails():
    with pytest.raises(SizerError, match="no corners"):
        sizer.worst({})


# THE SIXTEENFOLD CUT


def sixteenth(pair):
    """The cut of the fault pair_area_sixteenth: the same fingers at the shortest gate."""
    width = round(sizer.gate_area(pair) / 16 / pair["fingers"] / MIN_LENGTH, 3)
    return {"width": width, "length": MIN_LENGTH, "fingers": pair["fingers"]}


def test_cut_pair_is_legal():
    pair = tomllib.loads(COMMITTED.read_text())["pair"]["nfet"]
    shape = sixteenth(pair)
    check_size("pair", "nfet", shape)
    assert shape["width"] >= MIN_WIDTH
    assert math.isclose(sizer.gate_area(shape), sizer.gate_area(pair) / 16, rel_tol=1e-3)


def test_cut_pair_is_drawn(tmp_path):
    sizes = tomllib.loads(COMMITTED.read_text())
    shape = sixteenth(sizes["pair"]["nfet"])
    sizes["pair"] = {"nfet": shape}
    sizes["pair_dummy"] = {"nfet": dict(shape, fingers=1)}
    netlist = tmp_path / "crivo_core.spice"
    netlist.write_text(render("crivo_core.spice.j2", sizes, "cut"))
    core.build_core(netlist)


# CHOICE


def test_design_files_say_they_are_generated(committed):
    run, _ = committed
    for path in (run.output, run.trim):
        assert path.read_text().splitlines()[0].startswith("# Generated by crivo.sizer")


def test_sizer_meets_every_row(committed):
    _, predictions = committed
    assert predictions["predictions"]["offset_sigma"]["tt_27"] <= 4.0
    assert set(predictions["predictions"]["delay"]) == set(predictions["predictions"]["energy"]) == {
        corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    assert max(predictions["shares"].values()) <= 1.0


def test_every_device_has_a_reason(committed):
    _, predictions = committed
    devices = predictions["devices"]
    assert [(device["group"], device["kind"]) for device in devices] == searched()
    rows = set(predictions["shares"])
    for device in devices:
        assert device["binding"] in rows | {"energy", "drawing", "least size listed", "only size listed"}
        assert device["size"] == predictions["sizes"][device["group"]][device["kind"]]


def test_committed_sizes_are_the_sizers(committed):
    run, _ = committed
    assert tomllib.loads(run.output.read_text()) == tomllib.loads(COMMITTED.read_text())


def drawn(tmp_path, run):
    sizes = tomllib.loads(run.output.read_text())
    for group, kinds in sizes.items():
        for kind, size in kinds.items():
            check_size(group, kind, size)
    netlist = tmp_path / "crivo_core.spice"
    netlist.write_text(render("crivo_core.spice.j2", sizes, "sizer test"))
    return sizes, core.build_core(netlist)


def test_tighter_delay_share_gives_a_faster_legal_drawable_design(tmp_path, committed, faster):
    run, predictions = faster
    before = committed[1]
    assert predictions["sizes"] != before["sizes"]
    assert max(predictions["predictions"]["delay"].values()) < max(before["predictions"]["delay"].values())
    assert max(predictions["predictions"]["energy"].values()) > max(before["predictions"]["energy"].values())
    assert max(predictions["shares"].values()) <= 1.0
    drawn(tmp_path, run)


# The committed design still meets the tighter share, but the descent
# scores the designs it passes through by their shares until they meet
# every row, so it takes another path and settles elsewhere
def test_tighter_energy_share_gives_a_changed_legal_drawable_design(tmp_path, committed):
    share = committed[1]["shares"]["energy"]
    margin = tomllib.loads(DESIGN.read_text())["margin"]["energy"]
    tighter = round(margin * (share + 1) / 2, 6)
    run, predictions = finished(tmp_path, design_copy(tmp_path, changes=[("energy = 0.9", f"energy = {tighter}")]))
    assert predictions["sizes"] != committed[1]["sizes"]
    drawn(tmp_path, run)


def test_energy_share_no_design_meets_fails(tmp_path, capsys):
    design = design_copy(tmp_path, ranges=committed_only(("latch", "pfet"), ("output", "nfet")), changes=[("energy = 0.9", "energy = 0.3")])
    code, run = run_sizer(tmp_path, design)
    assert code == 1 and not run.output.exists() and not run.trim.exists()
    assert "no listed design meets every row" in capsys.readouterr().err


def test_unreachable_target_fails(tmp_path, capsys):
    code, run = run_sizer(tmp_path, design_copy(tmp_path, target=1.0, ranges=committed_only(("latch", "pfet"))))
    assert code == 1 and not run.output.exists()
    assert "no listed design meets every row" in capsys.readouterr().err


def test_search_past_its_budget_fails(tmp_path, capsys):
    design = design_copy(tmp_path, ranges=committed_only(("latch", "pfet"), ("output", "nfet")), changes=[("evaluations = 2000", "evaluations = 5")])
    code, run = run_sizer(tmp_path, design)
    assert code == 1 and not run.output.exists()
    assert "did not settle within 5 evaluations" in capsys.readouterr().err


def test_search_within_its_budget_passes(tmp_path):
    design = design_copy(tmp_path, ranges=committed_only(("latch", "pfet"), ("output", "nfet")))
    _, predictions = finished(tmp_path, design)
    budget = predictions["evaluations"]
    _, again = finished(tmp_path, design_copy(tmp_path, ranges=committed_only(("latch", "pfet"), ("output", "nfet")),
                                              changes=[("evaluations = 2000", f"evaluations = {budget}")]))
    assert again["sizes"] == predictions["sizes"]


class Listed(sizer.Search):
    """A search over made-up designs, whose shares are given by index."""

    def __init__(self, table):
        self.space = [(("latch", "pfet"), [{"width": width, "length": 0.5, "fingers": 1} for width in (0.5, 1.0, 1.5)])]
        self.budget = 100
        self.seen = {}
        self.table = table

    def evaluate(self, state):
        if state not in self.seen:
            found = self.table[state[0]]
            if isinstance(found, str):
                self.seen[state] = {"state": state, "sizes": {}, "refusal": found}
            else:
                energy, shares = found
                self.seen[state] = {"state": state, "sizes": {}, "shares": shares, "refusal": None, "energy": energy, "area": state[0]}
        return self.seen[state]


def test_a_refused_design_is_passed_over_and_binds_as_drawing():
    search = Listed({0: "channel 1: VSS falling and tail rising meet", 1: (1.1e-12, {"delay": 0.5}), 2: (1.2e-12, {"delay": 0.5})})
    choice = search.run()
    assert choice["entry"]["state"] == (1,)
    reason = choice["reasons"][0]
    assert reason["binding"] == "drawing"
    assert reason["down"]["refusal"] == "channel 1: VSS falling and tail rising meet"


def test_a_refused_start_moves_to_a_drawn_design():
    search = Listed({0: (1.0e-12, {"delay": 0.5}), 1: (1.1e-12, {"delay": 0.5}), 2: "pair strips clash"})
    assert search.run()["entry"]["state"] == (0,)


def test_only_refused_designs_fail():
    search = Listed({index: "pair strips clash" for index in range(3)})
    with pytest.raises(SizerError, match="no listed design meets every row; the search settled on one with pair strips clash"):
        search.run()


@pytest.mark.parametrize("order", [("delay", "energy_over_vcm"), ("energy_over_vcm", "delay")], ids=["forward", "reversed"])
def test_binding_row_is_the_greatest_broken_share(order):
    broken = dict(zip(order, (1.20, 1.05) if order[0] == "delay" else (1.05, 1.20)))
    search = Listed({0: (1.0e-12, {"offset_sigma": 0.5, **broken}), 1: (1.1e-12, {"offset_sigma": 0.5, "delay": 0.9, "energy_over_vcm": 0.9}),
                     2: (1.2e-12, {"offset_sigma": 0.5, "delay": 0.8, "energy_over_vcm": 0.8})})
    choice = search.run()
    assert choice["entry"]["state"] == (1,)
    reason = choice["reasons"][0]
    assert reason["binding"] == "delay"
    assert math.isclose(reason["down"]["energy_pj"], -0.1, rel_tol=1e-9)
    assert math.isclose(reason["up"]["energy_pj"], 0.1, rel_tol=1e-9)


def test_least_listed_size_binds_when_it_meets_every_row():
    search = Listed({index: (1.0e-12 + index * 1e-13, {"delay": 0.5}) for index in range(3)})
    choice = search.run()
    assert choice["entry"]["state"] == (0,)
    assert choice["reasons"][0]["binding"] == "least size listed"


def test_just_past_a_share_is_not_met():
    search = Listed({0: (1.0e-12, {"delay": 1.0 + 1e-9}), 1: (1.1e-12, {"delay": 1.0}), 2: (1.2e-12, {"delay": 0.9})})
    assert search.run()["entry"]["state"] == (1,)


# HAND CALCULATIONS


def test_pair_threshold_term_by_hand(committed):
    _, predictions = committed
    pair = predictions["sizes"]["pair"]["nfet"]
    avt = json.loads(PELGROM.read_text())["nfet_g5v0d10v5"]["avt_mv_um"]
    assert math.isclose(predictions["offset_terms_mv"]["pair_threshold"], avt / math.sqrt(sizer.gate_area(pair)), rel_tol=1e-9)
    total = math.sqrt(sum(value * value for value in predictions["offset_terms_mv"].values()))
    assert math.isclose(predictions["predictions"]["offset_sigma"]["tt_27"], total, rel_tol=1e-9)


# TRIM DAC AND BIAS


def test_trim_sizes_match_the_committed_copy(committed):
    run, predictions = committed
    written = tomllib.loads(run.trim.read_text())
    assert written == tomllib.loads(TRIM.read_text())
    assert written == predictions["trim"]["sizes"]


def test_reference_rounds_to_the_nearest_unit(committed):
    # 5 uA x 7.05 mV/uA / 1.08 mV is 32.6 units
    assert committed[1]["trim"]["reference_units"] == 33


# 5 uA x 14.10 mV/uA / 1.08 mV is 65.3 units, and 5 uA x 7.05 mV/uA / 2.16 mV is 16.3
@pytest.mark.parametrize(
    "change, units, scale",
    [
        (("dac_mv_per_ua = 7.05", "dac_mv_per_ua = 14.10"), 65, 2.0),
        (("lsb_mv = 1.08", "lsb_mv = 2.16"), 16, 0.5),
    ],
    ids=["calibration_doubled", "lsb_doubled"],
)
def test_reference_follows_calibration_and_lsb(tmp_path, committed, corners, change, units, scale):
    design = sizer.design_choices(design_copy(tmp_path, changes=[change]))

    # The reference count does not depend on the corners, so one will do
    trim = sizer.size_trim(design, {"tt_27": corners["tt_27"]})
    assert trim["units"] == units
    assert abs(trim["units"] - scale * committed[1]["trim"]["reference_units"]) <= 1


def test_headroom_within_drain_floor(committed):
    floor = tomllib.loads(DESIGN.read_text())["trim"]["drain_floor_v"]
    headroom = committed[1]["trim"]["headroom_v"]
    assert set(headroom) == set(committed[1]["predictions"]["delay"])
    assert max(headroom.values()) <= floor


def test_drain_floor_out_of_reach_fails(tmp_path, corners):
    design = sizer.design_choices(design_copy(tmp_path, changes=[("drain_floor_v = 0.8", "drain_floor_v = 0.1")]))
    with pytest.raises(SizerError, match=r"no cascode width holds the units down to 0\.1 V"):
        sizer.size_trim(design, corners)


def test_drain_floor_at_the_worst_headroom(tmp_path, committed, corners):
    worst = max(committed[1]["trim"]["headroom_v"].values())
    width = committed[1]["trim"]["sizes"]["dac_cascode"]["nfet"]["width"]

    design = sizer.design_choices(design_copy(tmp_path, changes=[("drain_floor_v = 0.8", f"drain_floor_v = {worst!r}")]))
    assert sizer.size_trim(design, corners)["sizes"]["dac_cascode"]["nfet"]["width"] == width

    # Just under it the chosen width misses, and a wider cascode holds the floor
    design = sizer.design_choices(design_copy(tmp_path, changes=[("drain_floor_v = 0.8", f"drain_floor_v = {worst - 1e-3!r}")]))
    assert sizer.size_trim(design, corners)["sizes"]["dac_cascode"]["nfet"]["width"] > width


def test_cascode_width_in_either_order(tmp_path, committed, corners):
    width = committed[1]["trim"]["sizes"]["dac_cascode"]["nfet"]["width"]
    design = sizer.design_choices(design_copy(tmp_path, changes=[("cascode_widths = [0.42, 0.84, 1.26, 1.68]", "cascode_widths = [1.68, 1.26, 0.84, 0.42]")]))
    assert sizer.size_trim(design, corners)["sizes"]["dac_cascode"]["nfet"]["width"] == width


# The unit current goes as IREF over the reference count, so the committed
# coverage times its count is what one unit of reference would cover. The
# two runs hold every device at its committed size, which keeps needed_mv the
# same.
def reference_limit(predictions):
    """Largest reference count whose 15 LSB still cover needed_mv."""
    trim = predictions["trim"]
    return math.floor(trim["coverage_mv"] * trim["reference_units"] / trim["needed_mv"])


def lsb_copy(tmp_path, predictions, units):
    design = tomllib.loads(DESIGN.read_text())
    reach = design["reserve"]["iref_ua"] * design["calibration"]["dac_mv_per_ua"]
    lsb = reach / units
    assert round(reach / lsb) == units
    return design_copy(tmp_path, ranges=committed_only(), changes=[("lsb_mv = 1.08", f"lsb_mv = {lsb!r}")])


def test_lsb_short_of_the_offset_range_fails(tmp_path, committed, capsys):
    code, run = run_sizer(tmp_path, lsb_copy(tmp_path, committed[1], reference_limit(committed[1]) + 1))
    assert code == 1 and not run.output.exists() and not run.trim.exists()
    assert "15 LSB cover" in capsys.readouterr().err


def test_lsb_just_covering_the_offset_range_passes(tmp_path, committed):
    units = reference_limit(committed[1])
    _, predictions = finished(tmp_path, lsb_copy(tmp_path, committed[1], units))
    trim = predictions["trim"]
    assert trim["reference_units"] == units
    assert math.isclose(trim["needed_mv"], committed[1]["trim"]["needed_mv"], rel_tol=1e-9)
    assert trim["needed_mv"] <= trim["coverage_mv"] < trim["needed_mv"] * (units + 1) / units


def test_dac_energy_by_hand(committed, corners):
    trim = committed[1]["trim"]

    # Fifteen units from 3.3 V over half of the 20 ns period, and fifteen
    # units of cascode on each drain charged to 2.2 V from 3.3 V
    current = 15 * trim["unit_current_ua"]["tt_27"] * 1e-6 * 3.3 * 10e-9
    cascode = trim["sizes"]["dac_cascode"]["nfet"]
    cascodes = {"width": 15 * cascode["width"], "length": cascode["length"], "fingers": 1}
    charge = 2 * sizer.drain_cap(corners["tt_27"], "nfet", cascodes) * 2.2 * 3.3
    assert math.isclose(trim["dac_energy_pj"]["tt_27"], (current + charge) * 1e12, rel_tol=1e-9)


def test_energy_share_counts_iref_and_dac(committed):
    _, predictions = committed
    energy = predictions["predictions"]["energy"]
    corner = max(energy, key=lambda name: (energy[name], name))

    # 5 uA from 3.3 V over the 20 ns period
    iref = 5e-6 * 3.3 * 20e-9 * 1e12
    assert math.isclose(iref, 0.33)

    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "energy")
    margin = tomllib.loads(DESIGN.read_text())["margin"]["energy"]
    tile = energy[corner] + iref + predictions["trim"]["dac_energy_pj"][corner]
    assert math.isclose(predictions["shares"]["energy"], tile / (limit * margin), rel_tol=1e-9)


def results_with(energy, **changes):
    names = list(energy)
    results = {"sigma": {"total": 3e-3}, "delay": {name: 1e-9 for name in names}, "delay_over_vcm": {name: 1e-9 for name in names},
               "energy": energy, "energy_over_vcm": energy, "static_current": {name: 1e-9 for name in names},
               "loser_peak": {name: 0.01 for name in names},
               "reset_time": {name: 1e-9 for name in names}, "drain_drop": {name: 0.8 for name in names}}
    results.update(changes)
    return results


# The corner of the worst core energy has the smaller DAC share, so the tile
# is worst at the other one
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_energy_share_takes_the_worst_tile(reverse):
    spec = sizer.specification(LIMITS)
    design = sizer.design_choices(DESIGN)
    core = {"tt_27": 1.30e-12, "ff_125": 1.32e-12}
    dac = {"tt_27": 0.05e-12, "ff_125": 0.01e-12}
    if reverse:
        core = dict(reversed(list(core.items())))
        dac = dict(reversed(list(dac.items())))
    share = sizer.judge(results_with(core), spec, sizer.own_rows(ROWS), design, dac)["energy"]
    assert math.isclose(share, (1.30 + 0.33 + 0.05) / (3 * 0.9), rel_tol=1e-9)


# The losing output may reach half of the own row's 0.5 V, the reset half of
# the 10 ns reset phase, the static current a quarter of 100 nA, and the
# drains must fall at least 0.55 V
@pytest.mark.parametrize(
    "row, results, share",
    [
        ("losing_output", {"loser_peak": {"tt_27": 0.2501, "ff_125": 0.10}}, 0.2501 / 0.25),
        ("losing_output", {"loser_peak": {"tt_27": 0.10, "ff_125": 0.2499}}, 0.2499 / 0.25),
        ("overload_recovery", {"reset_time": {"tt_27": 5.001e-9, "ff_125": 1e-9}}, 5.001 / 5),
        ("overload_recovery", {"reset_time": {"tt_27": 1e-9, "ff_125": 4.999e-9}}, 4.999 / 5),
        ("drain_drop", {"drain_drop": {"tt_27": 0.5499, "ff_125": 0.9}}, 0.55 / 0.5499),
        ("drain_drop", {"drain_drop": {"tt_27": 0.9, "ff_125": 0.5501}}, 0.55 / 0.5501),
        ("static_current", {"static_current": {"tt_27": 25.01e-9, "ff_125": 1e-9}}, 25.01 / 25),
        ("static_current", {"static_current": {"tt_27": 1e-9, "ff_125": 24.99e-9}}, 24.99 / 25),
    ],
    ids=["loser_past", "loser_within", "reset_past", "reset_within", "drop_short", "drop_enough", "static_past", "static_within"],
)
def test_own_rows_just_either_side(row, results, share):
    spec = sizer.specification(LIMITS)
    design = sizer.design_choices(DESIGN)
    energy = {"tt_27": 1.0e-12, "ff_125": 1.0e-12}
    dac = {"tt_27": 0.1e-12, "ff_125": 0.1e-12}
    shares = sizer.judge(results_with(energy, **results), spec, sizer.own_rows(ROWS), design, dac)
    assert math.isclose(shares[row], share, rel_tol=1e-9)
    assert (shares[row] > 1.0) == (share > 1.0)


def test_least_picks_the_smallest_in_both_orders():
    first = {"tt_27": 0.41, "ss_125": 0.58}
    second = dict(reversed(list(first.items())))
    assert sizer.least(first) == sizer.least(second) == ("tt_27", 0.41)


def test_first_rise_by_hand():
    levels = sizer.np.array([0.0, 1.0, 2.0, 3.0])
    assert math.isclose(sizer.first_rise(sizer.np.array([-3.0, -1.0, 1.0, 3.0]), levels), 1.5)
    assert sizer.first_rise(sizer.np.array([1.0, 2.0, 3.0, 4.0]), levels) == 0.0
    assert sizer.first_rise(sizer.np.array([-4.0, -3.0, -2.0, -1.0]), levels) == 3.0


def test_switch_voltage_against_bisection(corners):
    switch = {"width": 1.0, "length": 0.5, "fingers": 1}
    corner = corners["ff_125"]
    for current, source in ((1e-5, 1.2), (1e-6, 1.5), (5e-5, 0.3), (2e-5, 1.234)):
        bisected = sizer.crossing(lambda vgs: corner.device("nfet", switch, vgs, vgs, source)["id"] - current, 0.0, corner.vdd - source)
        assert abs(sizer.switch_voltage(corner, switch, current, source) - bisected) < 1e-3


def test_reset_time_by_hand():
    class Flat:
        vdd = 3.3

        def device(self, kind, size, vgs, vds, vsb=0.0):
            return {"id": 100e-6}

    caps = {"latch": 20e-15, "pre": 30e-15}
    time = sizer.reset_time(Flat(), {"reset": {"pfet": {}}}, caps, {"precharge": 2.2})
    assert math.isclose(time, (20e-15 * 3.3 + 30e-15 * 2.2) / 100e-6, rel_tol=1e-12)


class Resistive:
    """A corner whose pfet is a resistor of R ohm, for a settling of known time constant."""

    vdd = 3.3
    resistance = 50e3

    def __init__(self):
        self.points = {}

    def currents(self, kind, size, vgs, vds, vsb):
        return sizer.np.asarray(vds) / self.resistance


@pytest.mark.parametrize("time", [0.5e-9, 2e-9, 4e-9])
def test_settling_current_by_hand(time):
    corner = Resistive()
    load = 20e-15
    current = sizer.settling_current(corner, {"width": 1.0, "length": 0.5, "fingers": 1}, load, time)
    expected = corner.vdd / 2 / corner.resistance * math.exp(-time / (corner.resistance * load))
    assert math.isclose(current, expected, rel_tol=0.01)


def test_settling_current_before_the_crossing_is_the_full_drive():
    corner = Resistive()
    current = sizer.settling_current(corner, {"width": 1.0, "length": 0.5, "fingers": 1}, 20e-15, -1e-9)
    assert math.isclose(current, corner.vdd / 2 / corner.resistance, rel_tol=1e-9)


def test_loser_peak_of_a_skewed_inverter_is_low(corners):
    sizes = tomllib.loads(COMMITTED.read_text())
    plain = dict(sizes, output={"nfet": {"width": 1.0, "length": 0.5, "fingers": 1}, "pfet": {"width": 3.5, "length": 0.5, "fingers": 1}})
    corner = corners["tt_27"]
    # Above the switching point the output stays low, and the plain inverter of the fault rises further
    assert sizer.loser_peak(corner, sizes, 2.5) < 0.05
    assert sizer.loser_peak(corner, plain, 1.6) > 1.0 > 0.5 > sizer.loser_peak(corner, sizes, 1.6)


# MISSING AND GARBLED INPUTS


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(SizerError, match="cannot read design file"):
        sizer.design_choices(tmp_path / "missing.toml")


DAC_SINK = "[fixed.dac_sink]\nnfet = {width = 0.42, length = 8.0, fingers = 1}\n"

NARROW_EQUALISER = ("pfet = {widths = [0.5, 1.0], lengths = [0.5], fingers = [1]}",
                    "pfet = {widths = [0.3, 1.0], lengths = [0.5], fingers = [1]}")

FIXED_EQUALISER = "[fixed.equaliser]\npfet = {width = 0.5, length = 0.5, fingers = 1}\n\n[fixed.dac_sink]"


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: "[target\noffset_sigma_mv = 4.0\n", "crivo_sizer.toml"),
        (lambda text: text.replace("[reserve]", "[unused]"), r"\[reserve\] is missing"),
        (lambda text: text.replace("lsb_mv = 1.08", "lsb_mv = 0"), r"\[trim\] lsb_mv 0 is not a positive number"),
        (lambda text: text.replace("drain_floor_v = 0.8\n", ""), r"\[trim\] drain_floor_v None is not a positive number"),
        (lambda text: text.replace("cascode_widths = [0.42, 0.84, 1.26, 1.68]", "cascode_widths = []"), "cascode_widths is missing or empty"),
        (lambda text: text.replace(*NARROW_EQUALISER), "width 0.3 um is under"),
        (lambda text: text.replace("energy = 0.9", "energy = 1.5"), "margin energy 1.5 is not a share"),
        (lambda text: text.replace("losing_output = 0.5\n", ""), "margin losing_output None is not a share"),
        (lambda text: text.replace("drain_drop_v = 0.55", "drain_drop_v = -0.55"), r"\[target\] drain_drop_v -0.55 is not a positive"),
        (lambda text: text.replace("evaluations = 2000", "evaluations = 0"), "evaluations 0 is not a whole number"),
        (lambda text: text.replace("evaluations = 2000", "evaluations = 20.5"), "evaluations 20.5 is not a whole number"),
        (lambda text: text.replace("[search.reset]", "[search.unused]"), r"\[search.reset\] is missing"),
        (lambda text: text.replace("pfet = {widths = [0.42, 0.5, 1.0], lengths = [0.5], fingers = [1]}",
                                   "pfet = {widths = [], lengths = [0.5], fingers = [1]}"), "needs lists widths, lengths and fingers"),
        (lambda text: text.replace("pfet = {widths = [0.42, 0.5, 1.0], lengths = [0.5], fingers = [1]}",
                                   "pfet = {widths = [0.42, 0.5, 0.42], lengths = [0.5], fingers = [1]}"), "twice"),
        (lambda text: text.replace("[search.reset]\n", "[search.reset]\nnfet = {widths = [1.0], lengths = [0.5], fingers = [1]}\n"),
         r"\[search.reset\] has no device nfet"),
        (lambda text: text.replace("[fixed.dac_sink]", FIXED_EQUALISER), "give a \\[search\\] range instead"),
        (lambda text: text.replace("[trim]", "[unused]"), r"\[trim\] is missing"),
        (lambda text: text.replace(DAC_SINK, ""), "no fixed size for dac_sink"),
    ],
    ids=["garbled", "section_missing", "lsb_zero", "drain_floor_missing", "cascode_widths_empty", "under_the_bins",
         "margin_past_one", "margin_missing", "drop_negative", "no_evaluations", "fractional_evaluations", "range_missing",
         "range_empty", "size_twice", "kind_unknown", "core_group_fixed", "trim_missing", "dac_sink_missing"],
)
def test_bad_design_file_fails(tmp_path, change, message):
    path = tmp_path / "crivo_sizer.toml"
    path.write_text(change(DESIGN.read_text()))
    with pytest.raises(SizerError, match=message):
        sizer.design_choices(path)


def test_missing_pelgrom_fit_fails(tmp_path):
    with pytest.raises(SizerError, match="make pelgrom"):
        sizer.mismatch(tmp_path / "pelgrom.json")


def test_garbled_pelgrom_fit_fails(tmp_path):
    path = tmp_path / "pelgrom.json"
    path.write_text('{"nfet_g5v0d10v5": {"avt_mv_um": 11.4}}')
    with pytest.raises(SizerError, match="not a Pelgrom fit"):
        sizer.mismatch(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace('name = "energy"', 'name = "power"'), "row energy"),
        (lambda text: text.replace("params = {fclk = 50e6, cload = 20e-15, vcm = 1.65}", "params = {cload = 20e-15, vcm = 1.65}", 1),
         "corner tt_27 lacks fclk"),
    ],
    ids=["row_missing", "clock_missing"],
)
def test_bad_specification_fails(tmp_path, change, message):
    path = tmp_path / "limits.toml"
    path.write_text(change(LIMITS.read_text()))
    with pytest.raises(SizerError, match=message):
        sizer.specification(path)


def test_missing_tables_fail(tmp_path):
    spec = sizer.specification(LIMITS)
    with pytest.raises(SizerError, match="make tables"):
        sizer.load_corners(spec, tmp_path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace('name = "losing_output"', 'name = "loser"'), "own row losing_output"),
        (lambda text: text.replace('figure = "losing.loser_peak_v"', 'figure = "losing.loser_peak_v"\nat = {vid = 1e-3}', 1)
         .replace("at = {vid = 1e-3, vcm = [1.4, 1.65, 2.2, 3.0]}\n\n[[spec]]\nname = \"overload_recovery\"",
                  "\n[[spec]]\nname = \"overload_recovery\""), "needs a list of Vcm points"),
        (lambda text: text + "\n[[spec\n", "comparator.toml"),
    ],
    ids=["row_missing", "vcm_missing", "garbled"],
)
def test_bad_own_rows_fail(tmp_path, change, message):
    path = tmp_path / "comparator.toml"
    path.write_text(change(ROWS.read_text()))
    with pytest.raises(SizerError, match=message):
        sizer.own_rows(path)


# OFFSET OVER VCM


def test_sigma_over_vcm_by_hand(committed):
    _, predictions = committed
    design = tomllib.loads(DESIGN.read_text())
    ends = design["calibration"]["over_vcm"]
    avt = json.loads(PELGROM.read_text())["nfet_g5v0d10v5"]["avt_mv_um"]
    switch = predictions["sizes"]["switch"]["nfet"]
    middle = predictions["offset_terms_mv"]
    gain = avt / math.sqrt(sizer.gate_area(switch)) / middle["switch"]
    assert sorted(predictions["offset_over_vcm"]) == sorted(f"{vcm:g}" for vcm in ends["vcm"])
    for vcm, ratio in zip(ends["vcm"], ends["switch_gain_ratio"]):
        end = predictions["offset_over_vcm"][f"{vcm:g}"]
        assert math.isclose(end["switch_gain"], gain * ratio, rel_tol=1e-9)
        assert math.isclose(end["terms_mv"]["switch"], middle["switch"] / ratio, rel_tol=1e-9)
        for term in ("pair_threshold", "latch_nfet", "latch_pfet"):
            assert math.isclose(end["terms_mv"][term], middle[term], rel_tol=1e-9)
        total = math.sqrt(sum(value * value for value in end["terms_mv"].values()))
        assert math.isclose(end["sigma_mv"], total, rel_tol=1e-9)


def test_beta_term_grows_with_vcm(committed):
    _, predictions = committed
    ends = predictions["offset_over_vcm"]
    assert ends["1.4"]["terms_mv"]["pair_beta"] < predictions["offset_terms_mv"]["pair_beta"] < ends["3"]["terms_mv"]["pair_beta"]


def test_offset_over_vcm_verdict_at_the_limit():
    assert sizer.within(6.0, 6.0)
    assert not sizer.within(6.001, 6.0)


OVER_VCM = "[calibration.over_vcm]\nvcm = [1.4, 3.0]\nswitch_gain_ratio = [1.57, 0.235]\n"


@pytest.mark.parametrize(
    "section, message",
    [
        ("", r"\[calibration.over_vcm\] needs lists"),
        ("[calibration.over_vcm]\nvcm = [1.4, 3.0]\nswitch_gain_ratio = [1.57]\n", "one switch_gain_ratio for each vcm"),
        ("[calibration.over_vcm]\nvcm = [1.4, 3.0]\nswitch_gain_ratio = [1.57, 0]\n", "value 0 is not a positive number"),
        ("[calibration.over_vcm]\nvcm = []\nswitch_gain_ratio = []\n", "one switch_gain_ratio for each vcm"),
        ("[calibration.over_vcm]\nvcm = 3.0\nswitch_gain_ratio = 0.235\n", r"\[calibration.over_vcm\] needs lists"),
    ],
    ids=["missing", "unequal", "zero_ratio", "empty", "not_lists"],
)
def test_bad_over_vcm_calibration_fails(tmp_path, section, message):
    text = DESIGN.read_text()
    assert text.count(OVER_VCM) == 1
    path = tmp_path / "crivo_sizer.toml"
    path.write_text(text.replace(OVER_VCM, section))
    with pytest.raises(SizerError, match=message):
        sizer.design_choices(path)


def test_discharge_tail_carries_both_sides(corners):
    sizes = tomllib.loads(COMMITTED.read_text())
    for name in ("tt_27", "ss_125", "ff_m40"):
        corner = corners[name]
        for pre in (2.2, 1.0, 0.5):
            levels, currents = sizer.pair_curve(corner, sizes, corner.vcm)
            side = float(sizer.np.interp(pre, levels, currents))
            # A side's current falls as the tail rises
            tail = sizer.crossing(lambda level: side - corner.device("nfet", sizes["pair"]["nfet"], corner.vcm - level, pre - level, level)["id"], 0.0, pre)
            mt1 = corner.device("nfet", sizes["tail"]["nfet"], corner.vdd, tail)["id"]
            assert side > 0
            assert math.isclose(mt1, 2 * side, rel_tol=0.01)
