import importlib.util
import tomllib
from pathlib import Path

import pytest

from crivo import energy
from crivo.energy import EnergyError

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "design" / "crivo_core.toml").read_text())

# char/ is not a package, so the script is loaded from its file
SPEC = importlib.util.spec_from_file_location("energy_split", ROOT / "char/energy_split.py")
energy_split = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(energy_split)
SplitError = energy_split.SplitError

VDD = 3.3
FEMTO = 1e-15
MICRO = 1e-6

# crivo_core as crivo.netlist rendered it at commit f1a83e0, without junctions
SCHEMATIC = """* crivo_core, rendered by crivo.netlist from crivo/templates/crivo_core.spice.j2
.subckt crivo_core VDD VSS INP INN CLK OUTP OUTN
XMck1n clk_bar CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.500 l=0.500
XMck1p clk_bar CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XMck2n clk1 clk_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500
XMck2p clk1 clk_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.000 l=0.500
XMdl1n clk2_bar clk1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.420 l=5.000
XMdl1p clk2_bar clk1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XMdl2n clk2 clk2_bar VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.500 l=0.500
XMdl2p clk2 clk2_bar VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XMt1 tail clk1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.500 l=1.000
XM1_0 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM1_1 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM1_2 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM1_3 pre_minus INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM2_0 pre_plus INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM2_1 pre_plus INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM2_2 pre_plus INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XM2_3 pre_plus INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XMd1 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XMd2 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.000 l=1.250
XMeq pre_minus clk1 pre_plus VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.500 l=0.500
XM3 latch_minus latch_plus pre_minus VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500
XM4 latch_plus latch_minus pre_plus VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500
XM5 latch_minus latch_plus VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XM6 latch_plus latch_minus VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XM7 latch_minus latch_plus latch_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500
XM8 latch_plus latch_minus latch_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500
XM9 latch_minus clk1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XM10 latch_plus clk1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XMt2 latch_tail clk2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.000 l=0.500
XMopn OUTP latch_minus VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.000 l=0.500
XMopp OUTP latch_minus VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
XMonn OUTN latch_plus VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.000 l=0.500
XMonp OUTN latch_plus VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500
.ends crivo_core
"""


class Corner:
    """A corner whose devices follow laws simple enough for a hand calculation.

    CURRENT gives a device's drain current from (kind, size, vgs, vds, vsb),
    and QUANTITIES replace the constant capacitances and transconductances,
    each a number or a function of the same arguments.
    """

    name = "hand"

    def __init__(self, current=None, **quantities):
        self.vdd = VDD
        self.vcm = 1.65
        self.fclk = 50e6
        self.cload = 20 * FEMTO
        self.points = {}
        self.current = current or (lambda kind, size, vgs, vds, vsb: 0.0)
        self.quantities = {"cgg": 2 * FEMTO, "cgs": 1 * FEMTO, "cgd": 0.5 * FEMTO, "cdd": 1 * FEMTO,
                           "gm": 100 * MICRO, "gmb": 20 * MICRO, "vth": 0.8, **quantities}

    def device(self, kind, size, vgs, vds, vsb=0.0):
        found = {name: value(kind, size, vgs, vds, vsb) if callable(value) else value for name, value in self.quantities.items()}
        found["id"] = self.current(kind, size, vgs, vds, vsb)
        return found


def square_law(kind, size, vgs, vds, vsb):
    """A device that conducts 50 uA/V2 per um over a threshold of 0.7 V, linear in VDS below 0.2 V."""
    overdrive = max(vgs - 0.7, 0.0)
    return 50 * MICRO * size["width"] * size["fingers"] / size["length"] * overdrive ** 2 * min(vds / 0.2, 1.0)


CAPS = {"clk_bar": 5 * FEMTO, "clk1": 15 * FEMTO, "clk2_bar": 3 * FEMTO, "clk2": 4 * FEMTO, "pre": 6 * FEMTO,
        "latch": 10 * FEMTO, "tail": 70 * FEMTO, "latch_tail": 2 * FEMTO, "output": 22 * FEMTO}
LEVELS = {"pre": 0.5, "latch": 1.8, "precharge": 2.2}


# GATE AND DRAIN CHARGE


def test_gate_drain_is_cgd_over_each_drain_swing():
    loads = [("delay_first", "nfet", VDD), ("tail", "nfet", 0.66)]
    assert energy.gate_drain(Corner(), SIZES, loads) == pytest.approx(0.5 * FEMTO * (VDD + 0.66))


def test_drain_channel_counts_both_devices_of_each_inverter():
    # cgd rising as 1 fF/V of gate voltage gives 1 fF/V x VDD^2 / 2 a device
    corner = Corner(cgd=lambda kind, size, vgs, vds, vsb: 1 * FEMTO * vgs)
    each = 1 * FEMTO * VDD ** 2 / 2
    assert energy.drain_channel(corner, SIZES, ["clock_in", "delay_second"]) == pytest.approx(4 * each)


def test_pair_channel_takes_the_depletion_share_and_leaves_the_counted_cgs():
    # Per side (cgs + cgd)(1 + gmb/gm) x tail less cgs x tail: (1.5 x 1.2 - 1) fF x 0.66 V
    tail = 0.66
    assert energy.pair_channel(Corner(), SIZES, tail, 1.65) == pytest.approx(2 * (1.5 * 1.2 - 1.0) * FEMTO * tail)


def test_pair_channel_without_transconductance_has_no_depletion_share():
    corner = Corner(gm=0.0)
    assert energy.pair_channel(corner, SIZES, 0.66, 1.65) == pytest.approx(2 * (1.5 - 1.0) * FEMTO * 0.66)


# RESET LEVELS


@pytest.mark.parametrize("count, level", [(1, 1.0), (2, 1.5)])
def test_follower_stands_where_its_transconductance_meets_cap_over_time(count, level):
    # gm falls linearly from 100 uS at the source's ground to nothing at 2 V
    corner = Corner(gm=lambda kind, size, vgs, vds, vsb: 100 * MICRO * (1 - vsb / 2), gmb=0.0)
    devices = [SIZES["switch"]["nfet"]] * count
    found = energy.follower_level(corner, devices, VDD, VDD, 50 * MICRO * 10e-9, 10e-9)
    assert found == pytest.approx(level, abs=VDD / energy.GRID)


# CROWBAR


def test_transition_with_the_pfet_off_falls_at_the_pull_down_current():
    def current(kind, size, vgs, vds, vsb):
        return 10 * MICRO if kind == "nfet" and vgs > 1.0 and vds > 0 else 0.0

    result = energy.inverter_transition(Corner(current), SIZES["output"], 10 * FEMTO, [(0.0, 0.0), (1e-12, VDD)])

    # 10 uA into 10 fF is 1 V/ns from VDD
    assert result["crowbar"] == 0.0
    for share, time in ((0.2, 0.66e-9), (0.5, 1.65e-9), (0.8, 2.64e-9)):
        assert result["marks"][share] == pytest.approx(time, abs=5e-12)


def test_crowbar_is_the_lesser_current_while_both_devices_conduct(monkeypatch):
    monkeypatch.setattr(energy, "STEPS", 300)

    def current(kind, size, vgs, vds, vsb):
        if kind == "nfet":
            return 20 * MICRO if vgs > VDD / 3 else 0.0
        return 10 * MICRO if vgs > VDD / 3 else 0.0

    # Both conduct while the input ramp is between a third and two thirds of
    # VDD, 100 ps of 300 ps, and the pfet's 10 uA is the lesser
    result = energy.inverter_transition(Corner(current), SIZES["output"], 10 * FEMTO, [(0.0, 0.0), (300e-12, VDD)])
    assert result["crowbar"] == pytest.approx(10 * MICRO * 100e-12, rel=0.03)


def test_a_transition_that_does_not_settle_within_the_step_limit_fails(monkeypatch):
    monkeypatch.setattr(energy, "STEP_LIMIT", 20)

    def current(kind, size, vgs, vds, vsb):
        return 10 * MICRO if kind == "nfet" and vgs > 1.0 and vds > 0 else 0.0

    with pytest.raises(EnergyError, match="does not settle within 20 steps"):
        energy.inverter_transition(Corner(current), SIZES["output"], 10 * FEMTO, [(0.0, 0.0), (1e-12, VDD)])


def test_a_clock_stage_whose_output_never_crosses_fails():
    with pytest.raises(EnergyError, match="does not cross 80 %"):
        energy.clock_chain(Corner(), SIZES, CAPS)


# LATCH


def test_latch_fall_time_is_the_node_charge_over_the_series_current():
    corner = Corner(lambda kind, size, vgs, vds, vsb: 40 * MICRO)
    assert energy.latch_fall_time(corner, SIZES, CAPS, 1.65) == pytest.approx(10 * FEMTO * 1.65 / (20 * MICRO))


def test_reset_crowbar_is_the_latch_nfets_share_over_the_lag():
    # The latch nfet and Mt2 in series carry 10 uA, and the switch takes the
    # rest of the reset pfet's 40 uA into the drain
    def current(kind, size, vgs, vds, vsb):
        return 20 * MICRO if kind == "nfet" else 40 * MICRO

    assert energy.reset_crowbar(Corner(current), SIZES, 100e-12) == pytest.approx(10 * MICRO * 100e-12)


def test_pull_up_feed_hand_calculation():
    # 10 uA/V of source-gate voltage, rising linearly to VDD - latch over t12
    # on each of two pull-ups: 10 uA/V x (VDD - latch) x t12
    def current(kind, size, vgs, vds, vsb):
        return 10 * MICRO * vgs if kind == "pfet" else 0.0

    found = energy.pull_up_feed(Corner(current), SIZES, 1.65, 0.5e-9)
    assert found == pytest.approx(10 * MICRO * 1.65 * 0.5e-9)


def test_regeneration_crowbar_hand_calculation():
    # The falling node's pull-up carries 10 uA and the other node's latch
    # nfet 20 uA/V of the falling gate: 10 uA x fall + 20 uA/V x latch x fall / 2
    def current(kind, size, vgs, vds, vsb):
        return 10 * MICRO if kind == "pfet" else 20 * MICRO * vgs

    found = energy.regeneration_crowbar(Corner(current), SIZES, 1.65, 200e-12)
    assert found == pytest.approx(10 * MICRO * 200e-12 + 20 * MICRO * 1.65 * 200e-12 / 2)


# BLOCKS


def test_blocks_add_up_and_charge_the_nodes_by_hand():
    corner = Corner(square_law)
    terms = energy.block_terms(corner, SIZES, CAPS, LEVELS, 0.5e-9)
    found = energy.block_energy(corner, SIZES, CAPS, LEVELS, 0.5e-9)
    assert set(found) == {"clock_buffer", "delay_line", "reset", "pull_ups", "output", "total"}
    for block, charges in terms.items():
        assert found[block] == pytest.approx(VDD * sum(charges.values()))
    assert found["total"] == pytest.approx(sum(value for block, value in found.items() if block != "total"))

    # The clock nets, the latch nodes and the output, each in the block that
    # supplies it
    clock = terms["clock_buffer"]["nets"] + terms["delay_line"]["nets"]
    assert VDD * clock == pytest.approx(VDD ** 2 * (CAPS["clk_bar"] + CAPS["clk1"] + CAPS["clk2_bar"] + CAPS["clk2"]))
    latch = terms["reset"]["latch_node"] + terms["pull_ups"]["latch_node"]
    assert latch == pytest.approx(CAPS["latch"] * (2 * VDD - LEVELS["latch"]))
    assert terms["output"]["nets"] == pytest.approx(CAPS["output"] * VDD)


def test_vcm_is_the_corners_unless_given():
    corner = Corner(square_law)
    own = energy.block_terms(corner, SIZES, CAPS, LEVELS, 0.5e-9)
    assert energy.block_terms(corner, SIZES, CAPS, LEVELS, 0.5e-9, vcm=1.65) == own
    higher = energy.block_terms(corner, SIZES, CAPS, LEVELS, 0.5e-9, vcm=3.0)
    assert higher["reset"]["tail"] > own["reset"]["tail"]


# NETLIST SPLIT


def rewritten_devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_vdd_terminal_of_the_schematic_goes_through_an_ammeter():
    text, meters, devices, nodes = energy_split.split_netlist(SCHEMATIC)
    for words in rewritten_devices(text):
        assert "VDD" not in words[1:5], words[0]
    for stage in energy_split.STAGES:
        assert f"supply_{stage}" in meters
    assert len(meters["supply_latch"]) == 1 and len(meters["switch_latch_minus"]) == 1
    assert devices[("output", "outp", "pfet")] == [("xmopp", "sky130_fd_pr__pfet_g5v0d10v5")]
    assert nodes["outp"] == "OUTP"


@pytest.mark.parametrize("channel", [("VDD__label0xt5", "clk1__label7xt1"), ("clk1__label7xt1", "VDD__label0xt5")])
def test_an_extracted_device_is_told_by_its_nets_in_either_order(channel):
    assert energy_split.role("pfet", "clk_bar__a_n4968_2194t0", channel) == ("clock_drive", "clk1")


def test_an_extracted_capacitor_to_vdd_goes_through_the_wiring_ammeter():
    text = SCHEMATIC.replace(".ends", "Cw0 clk1__label7xn1 VDD__label0xn35 6e-17\n.ends")
    rewritten, meters, _, _ = energy_split.split_netlist(text)
    assert "supply_wiring" in meters
    assert "Cw0 clk1__label7xn1 split_" in rewritten


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace(".ends", "XMx spare INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\n.ends"), "none of the metered"),
        (lambda text: text.replace(".ends", "Rw0 VDD__label0xn1 clk1 10\n.ends"), "joins VDD to clk1"),
        (lambda text: text.replace("XM10 latch_plus clk1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.000 l=0.500\n", ""),
         "pfet of reset on latch_plus"),
        (lambda text: text.replace(".subckt crivo_core", ".subckt other"), "0 subcircuits crivo_core"),
    ],
    ids=["unknown_device_on_vdd", "resistor_to_vdd", "missing_reset", "missing_subcircuit"],
)
def test_unsplittable_netlists_fail(change, message):
    with pytest.raises(SplitError, match=message):
        energy_split.split_netlist(change(SCHEMATIC))


def test_netlist_layout_sums_capacitors_and_reads_junctions():
    text = SCHEMATIC.replace(".ends", "Cw0 pre_minus__a1 VSS 2e-15\nCw1 pre_minus pre_plus 1e-15\n.ends")
    text = text.replace("XM3 latch_minus latch_plus pre_minus VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500",
                        "XM3 latch_minus latch_plus pre_minus VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.500 ad=0.15 pd=1.3 as=0.3 ps=2.6")
    layout = energy_split.netlist_layout(text)
    assert layout["wiring"]["pre_minus"] == pytest.approx(3e-15)
    assert layout["wiring"]["pre_plus"] == pytest.approx(1e-15)
    assert layout["strips"]["pre_minus"] == [("nfet", 0.3, 2.6, 1.0)]
    assert layout["strips"]["latch_minus"] == [("nfet", 0.15, 1.3, 1.0)]


def test_a_garbled_capacitor_fails():
    with pytest.raises(SplitError, match="not a number"):
        energy_split.netlist_layout(SCHEMATIC.replace(".ends", "Cw0 pre_minus VSS 2f\n.ends"))


# DECK OUTPUT


def names():
    _, meters, devices, nodes = energy_split.split_netlist(SCHEMATIC)
    return [name for name in energy_split.vectors(meters, devices, nodes) if energy_split.integrated(name)]


def output(skip=(), extra=()):
    lines = [f"split charge {name} {phase} = 1.0E-15" for name in names() for phase in energy_split.PHASES]
    lines += ["split time clk1 = 3.02E-08", "split time clk2 = 3.09E-08"]
    lines += [f"split level {net} = 1.5" for net in energy_split.LEVELS]
    return "\n".join([line for line in lines if line not in skip] + list(extra))


def test_a_complete_output_is_read():
    found = energy_split.parse(output(), names())
    assert found["charge"][("supply_reset", "evaluation")] == pytest.approx(1e-15)
    assert found["time"]["clk2"] == pytest.approx(3.09e-8)
    assert found["level"]["tail"] == 1.5


@pytest.mark.parametrize(
    "skip, extra, message",
    [
        (["split charge supply_reset reset = 1.0E-15"], [], "no charge line of supply_reset reset"),
        (["split time clk2 = 3.09E-08"], [], "no time line of clk2"),
        ([], ["split charge supply_reset reset 1.0E-15"], "unparsed line"),
        ([], ["split charge supply_reset = 1.0E-15"], "unparsed line"),
        ([], ["split charge supply_phantom reset = 1.0E-15"], "unknown supply_phantom reset"),
        (["split charge supply_latch evaluation = 1.0E-15"], ["split charge supply_latch evaluation = nan"], "holds no number"),
        ([], ["split level tail = 1.5"], "printed twice"),
    ],
    ids=["missing_block", "missing_time", "no_equals", "no_phase", "unknown_name", "not_a_number", "twice"],
)
def test_incomplete_or_garbled_output_fails(skip, extra, message):
    with pytest.raises(SplitError, match=message):
        energy_split.parse(output(skip, extra), names())


# BLOCK SUMS


def charges(supply):
    """Each stage 1 fC a phase, switches, crowbars and the latch tail too, and the supply given."""
    found = {}
    for name in names():
        for phase in energy_split.PHASES:
            found[(name, phase)] = 1 * FEMTO
    found[("supply", "reset")] = supply / 2
    found[("supply", "evaluation")] = supply / 2
    return found


STAGES_TOTAL = 2 * len(energy_split.STAGES) * FEMTO


@pytest.mark.parametrize("share", [1 - 0.99 * energy_split.SUM_TOLERANCE, 1 + 0.99 * energy_split.SUM_TOLERANCE])
def test_blocks_within_the_tolerance_of_the_supply_pass(share):
    found = energy_split.blocks(charges(STAGES_TOTAL * share), VDD)
    assert sum(found["blocks"].values()) == pytest.approx(VDD * STAGES_TOTAL)
    assert found["blocks"]["clock_buffer"] == pytest.approx(VDD * 4 * FEMTO)


@pytest.mark.parametrize("share", [1 - 1.01 * energy_split.SUM_TOLERANCE, 1 + 1.01 * energy_split.SUM_TOLERANCE])
def test_blocks_just_past_the_tolerance_fail(share):
    # The supply is the denominator, so a share just past the tolerance of
    # the blocks' sum is past it on either side
    with pytest.raises(SplitError, match="apart"):
        energy_split.blocks(charges(STAGES_TOTAL / share), VDD)


def test_a_missing_stage_fails():
    found = charges(STAGES_TOTAL)
    for phase in energy_split.PHASES:
        del found[("supply_reset", phase)]
    with pytest.raises(SplitError, match="no supply charge of reset"):
        energy_split.blocks(found, VDD)


@pytest.mark.parametrize("supply, bench, passes", [
    (1.0, 1.0099, True), (1.0099, 1.0, True), (1.0, 1.0102, False), (1.0102, 1.0, False),
])
def test_the_split_supply_against_the_bench(supply, bench, passes):
    if passes:
        energy_split.check_bench(supply * 1e-12, bench * 1e-12)
    else:
        with pytest.raises(SplitError, match="apart"):
            energy_split.check_bench(supply * 1e-12, bench * 1e-12)


def test_the_bench_energy_is_the_first_comparisons():
    assert energy_split.bench_energy("energy_pj = 1.28624\nenergy_pj = 1.29\n") == pytest.approx(1.28624e-12)
    for text in ("energy_pj = 1.28624\n", "energy_pj = 1.2x\nenergy_pj = 1.29\n"):
        with pytest.raises(SplitError):
            energy_split.bench_energy(text)


# RUN


def test_the_split_deck_adds_up_on_the_schematic(tmp_path):
    netlist = tmp_path / "crivo_core.spice"
    netlist.write_text(SCHEMATIC)
    found = energy_split.simulate("schematic", netlist, "tt_27", 1.65, tmp_path, 1e-3)
    split = energy_split.blocks(found["charge"], VDD)
    assert set(split["blocks"]) == set(energy_split.BLOCKS)
    assert split["supply"] > 0
    assert found["time"]["clk2"] > found["time"]["clk1"]
    assert split["parts"]["preamp_reset"] > 0

    # The printed table of the run, every block and the total in it
    run = {"t12": found["time"]["clk2"] - found["time"]["clk1"], "latch": found["level"]["latch_minus"]}
    predicted = energy_split.model("tt_27", 1.65, SIZES, energy_split.netlist_layout(SCHEMATIC), run, ROOT / "build" / "tables")
    text = energy_split.report(("schematic", "tt_27", 1.65), split, split["supply"], found["time"], found["level"], predicted)
    for block in [*energy_split.BLOCKS, "total"]:
        assert f"| {block} |" in text
