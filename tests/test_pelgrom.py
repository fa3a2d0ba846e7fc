import json
from pathlib import Path

import numpy as np
import pytest

from crivo import pelgrom, spice
from crivo.pelgrom import PelgromError, held_out, pair_differences, pelgrom_fit, spread, threshold_and_beta
from crivo.spice import SpiceError

GATE = np.arange(0, 401) * 0.005
AREAS = (0.21, 1.0, 4.0, 20.25)


def even_spread(sigma, count):
    """COUNT differences of alternating sign whose sample sigma is exactly SIGMA."""
    signs = np.where(np.arange(count) % 2, -1.0, 1.0)
    return sigma * np.sqrt((count - 1) / count) * signs


def synthetic(coefficient, areas, pairs, rng):
    return [(area, rng.normal(0, coefficient / np.sqrt(area), pairs)) for area in areas]


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


# EXTRACTION


def test_square_law_returns_its_threshold_and_beta():
    # Square law from 0.7 V up to 1.3 V, then half the slope of sqrt(Id) so
    # that the steepest point lies inside the sweep
    threshold, beta = 0.7, 2e-4
    overdrive = np.clip(GATE - threshold, 0, None)
    root = np.sqrt(beta / 2) * np.where(overdrive < 0.6, overdrive, 0.6 + (overdrive - 0.6) / 2)
    found_threshold, found_beta = threshold_and_beta(GATE, root**2)
    assert found_threshold == pytest.approx(threshold, abs=1e-9)
    assert found_beta == pytest.approx(beta, rel=1e-9)


@pytest.mark.parametrize("first, second, expected_threshold", [(0.02, 0.01, 0.5), (0.01, 0.02, 0.75)])
def test_steeper_segment_is_picked_in_both_orders(first, second, expected_threshold):
    # sqrt(Id) rises from 0.5 V with slope FIRST, from 1 V with SECOND and
    # from 1.5 V with a quarter of the smaller one
    root = np.where(GATE < 0.5, 0, first * (GATE - 0.5))
    root = np.where(GATE < 1.0, root, first * 0.5 + second * (GATE - 1.0))
    root = np.where(GATE < 1.5, root, first * 0.5 + second * 0.5 + min(first, second) / 4 * (GATE - 1.5))
    threshold, beta = threshold_and_beta(GATE, root**2)
    assert threshold == pytest.approx(expected_threshold, abs=1e-9)
    assert beta == pytest.approx(2 * max(first, second) ** 2, rel=1e-9)


@pytest.mark.parametrize("root", [[0, 0, 1, 3, 6], [0, 3, 4, 4.5, 4.8]])
def test_steepest_point_at_an_end_of_the_sweep_fails(root):
    with pytest.raises(PelgromError, match="end of the sweep"):
        threshold_and_beta([0, 1, 2, 3, 4], np.square(root))


@pytest.mark.parametrize("root, expected", [([0, 0, 1, 3, 4.5], (3 - 3 / 1.75, 2 * 1.75**2)), ([0, 1, 3, 3.5, 3.8], (1 - 1 / 1.5, 2 * 1.5**2))])
def test_steepest_point_next_to_an_end_is_kept(root, expected):
    assert threshold_and_beta([0, 1, 2, 3, 4], np.square(root)) == pytest.approx(expected)


@pytest.mark.parametrize("gate, current, message", [
    ([0, 1, 2], [0, 1, np.nan], "NaN"),
    ([0, 1, 2, 3], [0, 1, -1e-9, 4], "wrong sign"),
    ([0, 2, 1], [0, 1, 4], "does not rise"),
    ([0, 1], [0, 1], "too short"),
    ([0, 1, 2], [0, 1], "differ in shape"),
    ([0, 1, 2, 3], [0, 0, 0, 0], "never rises"),
])
def test_unusable_curve_fails(gate, current, message):
    with pytest.raises(PelgromError, match=message):
        threshold_and_beta(gate, current)


# PAIRS


def test_pair_differences_by_hand():
    delta_threshold, delta_beta = pair_differences([0.70, 0.69, 0.80, 0.82], [1.01e-4, 0.99e-4, 2e-4, 2e-4])
    assert delta_threshold == pytest.approx([0.01, -0.02])
    assert delta_beta == pytest.approx([0.02, 0.0])


@pytest.mark.parametrize("thresholds, betas, message", [
    ([], [], "whole pairs"),
    ([0.7, 0.7, 0.7], [1e-4, 1e-4, 1e-4], "whole pairs"),
    ([0.7, np.nan], [1e-4, 1e-4], "NaN"),
    ([0.7, 0.7], [1e-4, 0.0], "not positive"),
])
def test_unusable_pairs_fail(thresholds, betas, message):
    with pytest.raises(PelgromError, match=message):
        pair_differences(thresholds, betas)


# SPREAD


def test_spread_interval_holds_the_sample_sigma():
    sigma, (low, high) = spread(even_spread(3.0, 200))
    assert sigma == pytest.approx(3.0)
    assert low < 3.0 < high


def test_spread_needs_two_differences():
    assert spread([1.0, -1.0])[0] == pytest.approx(np.sqrt(2))
    with pytest.raises(PelgromError, match="at least 2"):
        spread([1.0])


# FIT


def test_fit_of_synthetic_pairs_holds_the_known_coefficient():
    fit = pelgrom_fit(synthetic(5.0, AREAS, 200, np.random.default_rng(11)))
    assert fit["ci95"][0] < 5.0 < fit["ci95"][1]
    assert [row["area_um2"] for row in fit["areas"]] == list(AREAS)


def test_fit_interval_covers_the_known_coefficient_about_95_times_in_100():
    rng = np.random.default_rng(12)
    covered = 0
    for _ in range(400):
        low, high = pelgrom_fit(synthetic(5.0, AREAS, 200, rng))["ci95"]
        covered += low < 5.0 < high
    assert 0.92 <= covered / 400 <= 0.99


def test_fit_ignores_the_order_of_areas():
    groups = synthetic(5.0, (1.0, 4.0), 200, np.random.default_rng(13))
    assert pelgrom_fit(groups) == pelgrom_fit(list(reversed(groups)))


def test_consistent_sigmas_keep_the_plain_interval():
    fit = pelgrom_fit([(area, even_spread(5.0 / np.sqrt(area), 200)) for area in AREAS])
    assert fit["coefficient"] == pytest.approx(5.0)
    assert fit["birge_ratio"] == pytest.approx(0.0, abs=1e-9)
    # Four areas of equal weight halve the relative standard error of one
    low, high = pelgrom.chi_square_factors(200)
    assert fit["ci95"][1] - fit["coefficient"] == pytest.approx(5.0 * (high - low) / 4)


@pytest.mark.parametrize("sigmas", [(2.0, 1.0), (1.0, 2.0)])
def test_scattered_sigmas_widen_the_interval_in_both_orders(sigmas):
    # Unit areas' sigmas 2 and 1 lie far apart for 200 pairs each
    groups = [(area, even_spread(sigma / np.sqrt(area), 200)) for area, sigma in zip((1.0, 4.0), sigmas)]
    fit = pelgrom_fit(groups)
    assert fit["coefficient"] == pytest.approx(1.5)
    assert fit["birge_ratio"] > 1
    consistent = pelgrom_fit([(area, even_spread(1.5 / np.sqrt(area), 200)) for area in (1.0, 4.0)])
    half_width = fit["ci95"][1] - fit["coefficient"]
    assert half_width == pytest.approx(fit["birge_ratio"] * (consistent["ci95"][1] - 1.5))


@pytest.mark.parametrize("groups, message", [
    ([], "0 areas"),
    ([(1.0, even_spread(1.0, 200))], "1 areas"),
    ([(1.0, even_spread(1.0, 200)), (4.0, [])], "0 pair differences"),
    ([(1.0, even_spread(1.0, 200)), (4.0, [0.1, np.nan, 0.2])], "NaN"),
    ([(1.0, even_spread(1.0, 200)), (1.0, even_spread(1.0, 200))], "repeat"),
    ([(1.0, even_spread(1.0, 200)), (0.0, even_spread(1.0, 200))], "not all positive"),
    ([(1.0, np.zeros(200)), (4.0, np.zeros(200))], "no spread"),
])
def test_unusable_fit_input_fails(groups, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom_fit(groups)


# HELD-OUT GEOMETRY


@pytest.mark.parametrize("error, within", [(0.149, True), (-0.149, True), (0.151, False), (-0.151, False)])
def test_held_out_tolerance_in_both_senses(error, within):
    # A of 10 predicts 5 at 4 um2, the measured sigma sets the error
    check = held_out({"coefficient": 10.0}, 4.0, even_spread(5.0 / (1 + error), 200))
    assert check["predicted"] == pytest.approx(5.0)
    assert check["error"] == pytest.approx(error)
    assert check["within"] is within


# PLAN


def test_plan_at_its_limits_passes():
    pelgrom.check_plan(((0.42, 0.5), (1, 1), (2, 2), (4.5, 4.5)), (2, 1), 200)


@pytest.mark.parametrize("geometries, held_out_geometry, pairs, message", [
    (pelgrom.FIT_GEOMETRIES, pelgrom.HELD_OUT, 199, "199 pairs"),
    (pelgrom.FIT_GEOMETRIES[:3], pelgrom.HELD_OUT, 200, "3 distinct areas"),
    (((1, 1), (1, 1), (2, 2), (4.5, 4.5)), pelgrom.HELD_OUT, 200, "3 distinct areas"),
    (((0.42, 0.499), (1, 1), (2, 2), (4.5, 4.5)), pelgrom.HELD_OUT, 200, "length 0.499 um"),
    (((0.419, 0.5), (1, 1), (2, 2), (4.5, 4.5)), pelgrom.HELD_OUT, 200, "width 0.419 um"),
    (pelgrom.FIT_GEOMETRIES, (1.0, 1.0), 200, "among the fit"),
])
def test_plan_past_its_limits_fails(geometries, held_out_geometry, pairs, message):
    with pytest.raises(PelgromError, match=message):
        pelgrom.check_plan(geometries, held_out_geometry, pairs)


def test_device_nokit_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown device nokit"):
        pelgrom.characterise(["nokit"], work=tmp_path)


def test_empty_device_list_fails(tmp_path):
    with pytest.raises(PelgromError, match="no device"):
        pelgrom.characterise([], work=tmp_path)


# READING NGSPICE


def test_curves_of_a_pfet_come_out_positive(tmp_path):
    path = tmp_path / "pfet.raw"
    write_raw(path, {"v(g)": -GATE[:3], "i(vs0)": [-1e-12, -1e-6, -4e-6], "i(vs1)": [-2e-12, -2e-6, -5e-6]})
    gate, currents = pelgrom.curves(path, "pfet_g5v0d10v5", 2)
    assert gate == pytest.approx(GATE[:3])
    assert currents[1] == pytest.approx([2e-12, 2e-6, 5e-6])


def test_raw_without_a_device_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, {"v(g)": GATE[:3], "i(vs0)": [1e-12, 1e-6, 4e-6]})
    with pytest.raises(PelgromError, match=r"no vector i\(vs1\)"):
        pelgrom.curves(path, "nfet_g5v0d10v5", 2)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 2\n\x00\x17garbled")
    with pytest.raises(SpiceError, match="no binary section"):
        pelgrom.curves(path, "nfet_g5v0d10v5", 1)


# ON THE KIT


def test_ngspice_seed_repeats_exactly(tmp_path):
    corner = spice.load_corner(pelgrom.CORNER)
    first = pelgrom.monte_carlo("nfet_g5v0d10v5", corner, (1.0, 1.0), 2, 7, tmp_path / "first")
    again = pelgrom.monte_carlo("nfet_g5v0d10v5", corner, (1.0, 1.0), 2, 7, tmp_path / "again")
    other = pelgrom.monte_carlo("nfet_g5v0d10v5", corner, (1.0, 1.0), 2, 8, tmp_path / "other")
    assert np.array_equal(first["delta_vth_mv"], again["delta_vth_mv"])
    assert not np.array_equal(first["delta_vth_mv"], other["delta_vth_mv"])
    assert np.all(first["delta_vth_mv"] != 0)


def fit_of_make_pelgrom():
    path = Path("build/tables/pelgrom.json")
    if not path.is_file():
        pytest.fail(f"no {path}; run make pelgrom")
    return json.loads(path.read_text())


def test_fit_file_holds_every_field():
    fit = fit_of_make_pelgrom()
    for device in spice.DEVICES:
        row = fit[device]
        for name in ("avt_mv_um", "abeta_pct_um", "pairs_per_area", "corner", "temperature_c"):
            assert name in row, (device, name)
        assert len(row["avt_ci95"]) == len(row["abeta_ci95"]) == 2
        assert len(row["areas_um2"]) >= pelgrom.FEWEST_AREAS
        assert row["pairs_per_area"] >= pelgrom.FEWEST_PAIRS


@pytest.mark.parametrize("device", spice.DEVICES)
def test_held_out_geometry_of_make_pelgrom_within_tolerance(device):
    check = fit_of_make_pelgrom()[device]["held_out"]
    assert (check["w_um"], check["l_um"]) == pelgrom.HELD_OUT
    assert abs(check["error"]) <= pelgrom.HELD_OUT_TOLERANCE, check
