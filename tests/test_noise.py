import math
import random
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from crivo import noise, spice
from crivo.netlist import load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "crivo_core.toml"

MEAN = 0.2e-3
SIGMA = 0.4e-3
LEVEL_STEP = 0.3e-3


# DECISIONS


def decisions(mean=MEAN, sigma=SIGMA, step=LEVEL_STEP, per_level=16, levels=noise.LEVELS, centre=None):
    """Decisions at each level about CENTRE in the share that a normal gives, rounded."""
    centre = mean if centre is None else centre
    made = []
    for index in range(levels):
        value = centre + step * (index - (levels - 1) / 2)
        positive = round(per_level * special.ndtr((value - mean) / sigma))
        made += [(value, 1)] * positive + [(value, 0)] * (per_level - positive)
    return made


def printed(pairs):
    return "\n".join(f"decision {value:g} {outcome}" for value, outcome in pairs) + "\n"


def test_fit_finds_the_normal():
    mean, sigma = noise.fit_normal(decisions())
    assert mean == pytest.approx(MEAN, abs=0.1 * SIGMA)
    assert sigma == pytest.approx(SIGMA, rel=0.15)


def test_fit_scales_with_sigma():
    _, narrow = noise.fit_normal(decisions(sigma=SIGMA / 2, step=LEVEL_STEP / 2))
    _, wide = noise.fit_normal(decisions())
    assert wide / narrow == pytest.approx(2, rel=0.1)


def test_fit_does_not_depend_on_the_order():
    made = decisions()
    forward = noise.fit_normal(made)
    backward = noise.fit_normal(made[::-1])
    shuffled = list(made)
    random.Random(3).shuffle(shuffled)
    assert noise.fit_normal(shuffled) == pytest.approx(forward, rel=1e-3)
    assert backward == pytest.approx(forward, rel=1e-3)


def test_a_positive_decision_lies_above_the_mean():
    # Swapped outcomes move the fitted mean to the other side
    swapped = [(2 * MEAN - value, 1 - outcome) for value, outcome in decisions()]
    mean, _ = noise.fit_normal(swapped)
    assert mean == pytest.approx(MEAN, abs=0.1 * SIGMA)
    inverted = [(value, 1 - outcome) for value, outcome in decisions(mean=0.6e-3)]
    with pytest.raises(noise.NoiseError, match="converge|outside|sigma"):
        noise.fit_normal(inverted)


def test_one_decision_short_fails():
    made = decisions()
    assert len(made) == noise.DECISIONS
    noise.fit_normal(made)
    with pytest.raises(noise.NoiseError, match="fewer than 128"):
        noise.fit_normal(made[1:])


@pytest.mark.parametrize("outcome", [0, 1])
def test_decisions_all_one_way_fail(outcome):
    made = [(value, outcome) for value, _ in decisions()]
    with pytest.raises(noise.NoiseError, match="one way"):
        noise.fit_normal(made)


def test_decisions_that_do_not_overlap_fail():
    made = [(value, int(value > MEAN)) for value, _ in decisions()]
    with pytest.raises(noise.NoiseError, match="do not overlap|converge"):
        noise.fit_normal(made)


def test_sigma_just_past_the_floor_fails(monkeypatch):
    made = decisions()
    _, sigma = noise.fit_normal(made)
    monkeypatch.setattr(noise, "SIGMA_FLOOR_OF_STEP", sigma / LEVEL_STEP * 0.99)
    noise.fit_normal(made)
    monkeypatch.setattr(noise, "SIGMA_FLOOR_OF_STEP", sigma / LEVEL_STEP * 1.01)
    with pytest.raises(noise.NoiseError, match="under"):
        noise.fit_normal(made)


def test_sigma_just_past_the_ceiling_fails(monkeypatch):
    made = decisions()
    _, sigma = noise.fit_normal(made)
    span = LEVEL_STEP * (noise.LEVELS - 1)
    monkeypatch.setattr(noise, "SIGMA_CEILING_OF_SPAN", sigma / span * 1.01)
    noise.fit_normal(made)
    monkeypatch.setattr(noise, "SIGMA_CEILING_OF_SPAN", sigma / span * 0.99)
    with pytest.raises(noise.NoiseError, match="over"):
        noise.fit_normal(made)


def test_mean_just_outside_the_inputs_fails():
    lowest = MEAN - LEVEL_STEP * (noise.LEVELS - 1) / 2
    noise.fit_normal(decisions(mean=lowest + 0.05 * SIGMA, centre=MEAN))
    with pytest.raises(noise.NoiseError, match="outside the inputs"):
        noise.fit_normal(decisions(mean=lowest - 0.05 * SIGMA, centre=MEAN))


def test_decisions_are_read_from_the_bench_output():
    made = decisions()
    read = noise.read_decisions("offset_mv = 0.05\n" + printed(made))
    assert [outcome for _, outcome in read] == [outcome for _, outcome in made]
    assert [value for value, _ in read] == pytest.approx([value for value, _ in made], rel=1e-5)


@pytest.mark.parametrize("line", [
    "decision 1e-3 2",
    "decision 1e-3",
    "decision one 1",
    "decision nan 1",
    "decision 1e-3 undecided",
    "noise: the offset is outside the window of 0.0128 V",
    "noise: the transient ran past 98 of its stops",
])
def test_garbled_decision_output_fails(line):
    with pytest.raises(noise.NoiseError):
        noise.read_decisions(printed(decisions()) + line + "\n")


def test_offset_is_read_from_the_bench_output():
    assert noise.read_offset("offset_mv = 0.05\n" + printed(decisions())) == 0.05


@pytest.mark.parametrize("output, message", [
    ("decision 1e-3 1\n", "no line offset_mv"),
    ("offset_mv = 0.05\noffset_mv = 0.07\n", "2 lines of offset_mv"),
    ("offset_mv = nan\n", "offset_mv reads 'nan'"),
])
def test_unusable_offset_fails(output, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_offset(output)


def test_missing_decisions_fail():
    with pytest.raises(noise.NoiseError, match="0 decisions"):
        noise.fit_normal(noise.read_decisions("offset_mv = 0.05\n"))


# DENSITY AND TRNOISE SIZING


def test_trnoise_amplitude_against_a_hand_figure():
    # 2 NA^2 NT = 1e-16 V^2/Hz at NT = 50 ps gives NA = 1 mV
    assert noise.trnoise_amplitude(1e-16, 50e-12) == pytest.approx(1e-3, rel=1e-12)
    assert noise.trnoise_amplitude(1e-16, 25e-12) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-12)


@pytest.mark.parametrize("density, step", [(0.0, 50e-12), (-1e-16, 50e-12), (1e-16, 0.0), (math.nan, 50e-12)])
def test_trnoise_amplitude_refuses_nonsense(density, step):
    with pytest.raises(noise.NoiseError):
        noise.trnoise_amplitude(density, step)


def test_trnoise_density_in_ngspice(tmp_path):
    """A trnoise source sized for a density, low-passed by an RC, holds S/(4 RC) of variance."""
    density = 2e-9
    step = 1e-9
    resistance, capacitance = 1e3, 100e-12
    amplitude = noise.trnoise_amplitude(density, step)
    deck = f"""trnoise density check
Vnoise n 0 DC 0 TRNOISE({amplitude:.6g} {step:g} 0 0)
R1 n out {resistance:g}
C1 out 0 {capacitance:g}
.control
tran {step:g} 400u 1u
let spread = sqrt(mean(v(out)^2) - mean(v(out))^2)
echo "spread = $&spread"
.endc
.end
"""
    output = spice.run(deck, tmp_path, "trnoise")
    spread = float(re.search(r"^spread = (\S+)", output, re.M).group(1))
    assert spread == pytest.approx(math.sqrt(density / (4 * resistance * capacitance)), rel=0.1)


def spectra(flicker_at_1mhz=4e-24, white=1e-24, gain=1e-4):
    frequency = np.logspace(4, 10, 61)
    flicker = flicker_at_1mhz * 1e6 / frequency
    total = white + flicker
    return {
        "frequency": frequency,
        "onoise_spectrum": total,
        "inoise_spectrum": total / gain**2,
        "onoise.m.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.id": np.full_like(frequency, white),
        "onoise.m.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.1overf": flicker,
    }


def test_white_density_leaves_the_flicker_out():
    density, corner = noise.white_density(spectra())
    assert density == pytest.approx(1e-24 / 1e-8, rel=1e-9)
    # Flicker under half of the total above 4 MHz, the first grid point at or past it
    assert 4e6 <= corner <= 4e6 * 10**0.1


def test_white_density_does_not_depend_on_the_grid_order():
    reversed_grid = {name: values[::-1] for name, values in spectra().items()}
    assert noise.white_density(reversed_grid) == pytest.approx(noise.white_density(spectra()), rel=1e-12)


def test_white_density_without_its_frequency_fails():
    shifted = spectra()
    shifted["frequency"] = shifted["frequency"] * 1.5
    with pytest.raises(noise.NoiseError, match="no point"):
        noise.white_density(shifted)


def test_white_density_without_a_flicker_corner_fails():
    with pytest.raises(noise.NoiseError, match="flicker corner"):
        noise.white_density(spectra(flicker_at_1mhz=1e-15))


# NEGATIVE OR NAN CONTRIBUTIONS


def test_positive_contributions_pass():
    assert len(noise.check_contributions(spectra(), "spectra")) == 2


@pytest.mark.parametrize("value", [-1e-30, math.nan])
def test_a_negative_or_nan_contribution_fails(value):
    columns = spectra()
    columns["onoise_rt1_thermal"] = np.full_like(columns["frequency"], 1e-30)
    columns["onoise_rt1_thermal"][30] = value
    with pytest.raises(noise.NoiseError, match="onoise_rt1_thermal"):
        noise.check_contributions(columns, "spectra")


def test_no_contributions_fail():
    columns = spectra()
    del columns["onoise.m.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.id"], columns["onoise.m.xm1_0.msky130_fd_pr__nfet_g5v0d10v5.1overf"]
    with pytest.raises(noise.NoiseError, match="no device contributions"):
        noise.check_contributions(columns, "spectra")


def test_wrdata_columns_are_read(tmp_path):
    path = tmp_path / "spectra.txt"
    path.write_text(" frequency inoise_spectrum onoise_rt1\n 1e4 2e-14 -nan\n 1e5 3e-15 4e-30\n")
    columns = noise.read_columns(path)
    assert columns["inoise_spectrum"] == pytest.approx([2e-14, 3e-15])
    assert math.isnan(columns["onoise_rt1"][0])


@pytest.mark.parametrize("text", ["", " frequency inoise_spectrum\n", " frequency inoise_spectrum\n 1e4\n", " frequency inoise_spectrum\n 1e4 x\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "spectra.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="cannot read"):
        noise.read_columns(tmp_path / "spectra.txt")


def test_operating_point_with_a_line_missing_fails():
    lines = [f"point {name} 1e-3" for name in ("tail_v", "minus_v", "plus_v", "tail_a", "minus_a", "plus_a", "hold_minus")]
    with pytest.raises(noise.NoiseError, match="hold_plus"):
        noise.read_point("\n".join(lines))


def test_a_switch_that_carries_no_current_fails():
    point = {"tail_v": 0.17, "tail_a": 1.4e-4, "minus_v": 0.3, "minus_a": 7e-5, "plus_v": 0.3, "plus_a": 0.0}
    with pytest.raises(noise.NoiseError, match="plus"):
        noise.on_resistances(point)


# FINDING 7 IN NGSPICE


@pytest.fixture(scope="module")
def preamp_runs(tmp_path_factory):
    """The preamp's .noise with its switches fully on, and with them as their on-resistance."""
    folder = tmp_path_factory.mktemp("preamp_noise")
    header = folder / "header.spice"
    header.write_text("\n".join([*spice.library_section("tt"), ".temp 27", ""]))
    sizes = load_sizes(SIZES)
    hold = {"minus": 1.3, "plus": 1.3}
    runs = {}
    for name, resistances in (("switches", None), ("resistors", {"tail": 1.2e3, "minus": 4.5e3, "plus": 4.5e3})):
        work = folder / name
        # The kit reads NaN for the channel noise of a fully-on tail of
        # 2 um x 0.5 um, the size of earlier designs, and not for the tail of
        # 1.5 um x 1 um
        if resistances is None:
            sizes = {**sizes, "tail": {"nfet": {"width": 2.0, "length": 0.5, "fingers": 1}}}
        deck = noise.deck_text(header, noise.preamp_deck(sizes, 1.65, 3.3, hold, resistances), noise.NOISE_CONTROL)
        noise.run_spice(deck, work, "noise")
        runs[name] = work
    return runs


def test_a_fully_on_switch_left_in_fails_the_run(preamp_runs):
    with pytest.raises(noise.NoiseError, match=r"negative or NaN noise, .*xmt1"):
        noise.check_contributions(noise.read_columns(preamp_runs["switches"] / "totals.txt"), "noise totals")


def test_switches_as_resistors_pass_the_guard(preamp_runs):
    for name in ("totals.txt", "spectra.txt"):
        noise.check_contributions(noise.read_columns(preamp_runs["resistors"] / name), name)
    density, _ = noise.white_density(noise.read_columns(preamp_runs["resistors"] / "spectra.txt"))
    # About 14 nV/rtHz at tt_27, the pair's channel noise
    assert 5e-9 < math.sqrt(density) < 40e-9
