import importlib.util
import math
import statistics
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# char/ is not a package, so the script is loaded from its file
SPEC = importlib.util.spec_from_file_location("referral_gains", ROOT / "char/referral_gains.py")
referral_gains = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(referral_gains)
ReferralError = referral_gains.ReferralError

# Output of show all : vth on sample 1 of v1, pair of 4 fingers 2 um x 2 um
CAPTURED = (ROOT / "tests/cases/referral_vth.txt").read_text()
SIZES = {
    "pair": {"nfet": {"width": 2.0, "length": 2.0, "fingers": 4}},
    "switch": {"nfet": {"width": 1.0, "length": 0.5, "fingers": 1}},
    "latch": {"nfet": {"width": 1.0, "length": 0.5, "fingers": 1}, "pfet": {"width": 1.0, "length": 0.5, "fingers": 1}},
}


# THRESHOLDS


def test_captured_thresholds():
    thresholds = referral_gains.read_thresholds(CAPTURED)
    assert thresholds["xdut.xm1_0"] == 1.15122
    assert thresholds["xdut.xm2_3"] == 1.15595
    assert thresholds["xdut.xm5"] == 0.847886
    assert all(path.startswith("xdut.x") for path in thresholds)
    assert len(thresholds) == 33


def test_captured_differences():
    thresholds = referral_gains.read_thresholds(CAPTURED)
    pair = np.mean([1.15122, 1.15298, 1.15848, 1.15441]) - np.mean([1.15974, 1.15902, 1.15327, 1.15595])
    expected = 1e3 * np.array([pair, 1.25446 - 1.28377, 0.847886 - 0.851968, 1.26518 - 1.26727])
    assert referral_gains.threshold_differences(thresholds, SIZES) == pytest.approx(expected, abs=1e-9)


def test_unknown_threshold_of_a_needed_device_fails():
    # M6 without a threshold
    text = CAPTURED.replace("0.851968 ", "????????? ")
    thresholds = referral_gains.read_thresholds(text)
    assert thresholds["xdut.xm6"] is None
    with pytest.raises(ReferralError, match=r"xdut.xm6 is \?"):
        referral_gains.threshold_differences(thresholds, SIZES)


def test_missing_device_fails():
    text = CAPTURED.replace("m.xdut.xm2_1.msky130_", "m.xdut.xm2_9.msky130_")
    with pytest.raises(ReferralError, match="no vth of xdut.xm2_1"):
        referral_gains.threshold_differences(referral_gains.read_thresholds(text), SIZES)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.847886 ", "0.847886x"), r"vth of xdut.xm5 reads '0.847886x', not a number"),
    (lambda text: text.replace("0.847886 ", "nan "), r"vth of xdut.xm5 reads 'nan', not a number"),
    (lambda text: text.replace("0.851968              0.847886 ", "0.851968 "), "2 thresholds for 3 devices"),
    (lambda text: text.replace("m.xdut.xm6.msky130_fd", "m.xdut.xm5.msky130_fd"), "device xdut.xm5 appears twice"),
])
def test_garbled_threshold_output_fails(change, message):
    text = change(CAPTURED)
    assert text != CAPTURED
    with pytest.raises(ReferralError, match=message):
        referral_gains.read_thresholds(text)


# DECK AND FOLDERS


def test_vth_deck_ends_the_sample_deck_at_its_control_block():
    deck = referral_gains.vth_deck("* sample\nVdd vdd 0 3.3\n.control\ntran 1n 10n\n.endc\n.end\n")
    assert deck.splitlines() == ["* sample", "Vdd vdd 0 3.3", ".control", "set num_threads=1", "op", "show all : vth", ".endc", ".end"]


def test_deck_without_a_control_line_fails():
    with pytest.raises(ReferralError, match="no .control line"):
        referral_gains.vth_deck("* sample\nVdd vdd 0 3.3\n.tran 1n 10n\n.end\n")


def sample_tree(tmp_path, numbers):
    for number in numbers:
        (tmp_path / "spec" / "offset" / f"tt_27_sample_{number}").mkdir(parents=True)
    (tmp_path / "spec" / "offset" / "ss_125_sample_1").mkdir()
    return tmp_path


def test_forty_samples_read_in_their_order(tmp_path):
    folders = referral_gains.sample_folders(sample_tree(tmp_path, range(40, 0, -1)))
    assert [folder.name for folder in folders] == [f"tt_27_sample_{number}" for number in range(1, 41)]


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(ReferralError, match="39 samples at tt_27, the fit takes 40"):
        referral_gains.sample_folders(sample_tree(tmp_path, range(1, 40)))


# OFFSET


def test_offset_line():
    assert referral_gains.read_offset("outn_end            =  4.390897e-09\nvos_mv = -7.1\nNote: done\n") == -7.1


@pytest.mark.parametrize("log, message", [
    ("offset: 2 comparisons without a decision\n", "no line"),
    ("vos_mv = 1.5\nvos_mv = 1.7\n", "2 lines"),
    ("vos_mv = -7.1e\n", "not a number"),
    ("vos_mv = nan\n", "'nan', not a number"),
    ("vos_mv = 102.4\n", "edge"),
    ("vos_mv = -102.4\n", "edge"),
])
def test_unusable_offset_fails(log, message):
    with pytest.raises(ReferralError, match=message):
        referral_gains.read_offset(log)


@pytest.mark.parametrize("value", [102.3, -102.3])
def test_offset_next_to_the_edge_is_kept(value):
    assert referral_gains.read_offset(f"vos_mv = {value}\n") == value


# REGRESSION

COEFFICIENTS = [1.0, 0.15, -0.04, 0.03]
CONSTANT = -0.03


def synthetic(count, seed=1):
    rng = np.random.default_rng(seed)
    differences = rng.normal(0, [3.0, 16.0, 26.0, 14.0], size=(count, 4))
    offsets = differences @ COEFFICIENTS + CONSTANT + rng.normal(0, 0.01, count)
    return offsets, differences


def exact(count, seed=1):
    """Samples whose fit is known: the noise is taken off the columns it could be fitted with."""
    rng = np.random.default_rng(seed)
    differences = rng.normal(0, [3.0, 16.0, 26.0, 14.0], size=(count, 4))
    matrix = np.column_stack([differences, np.ones(count)])
    noise = rng.normal(0, 0.01, count)
    residual = noise - matrix @ np.linalg.lstsq(matrix, noise, rcond=None)[0]
    return differences @ COEFFICIENTS + CONSTANT + residual, differences, residual


def test_regression_finds_its_coefficients():
    offsets, differences, residual = exact(40)
    fit = referral_gains.regress(offsets, differences)
    coefficients = fit["coefficients"]
    assert [coefficients[term] for term in referral_gains.TERMS] == pytest.approx(COEFFICIENTS, abs=1e-9)
    assert coefficients["constant"] == pytest.approx(CONSTANT, abs=1e-9)

    sigmas = [statistics.stdev(differences[:, index]) for index in range(4)]
    assert [fit["dvth_sigma_mv"][term] for term in referral_gains.TERMS] == pytest.approx(sigmas, rel=1e-9)
    assert [fit["terms_mv"][term] for term in referral_gains.TERMS] == pytest.approx(
        [abs(coefficient) * sigma for coefficient, sigma in zip(COEFFICIENTS, sigmas)], rel=1e-9)
    assert fit["vos_sigma_mv"] == pytest.approx(statistics.stdev(offsets), rel=1e-9)


def test_referral_gain_of_a_negative_coefficient_is_positive():
    offsets, differences, _ = exact(40)
    fit = referral_gains.regress(offsets, differences)
    assert fit["referral_gains"] == pytest.approx({"switch": 1 / 0.15, "latch_pfet": 25.0, "latch_nfet": 1 / 0.03}, rel=1e-6)
    assert fit["terms_mv"]["latch_pfet"] > 0


def test_residual_rms_over_n_minus_one():
    # Over n instead, the rms would read 1.3 % lower at 40 samples
    offsets, differences, residual = exact(40)
    fit = referral_gains.regress(offsets, differences)
    assert fit["residual_rms_mv"] == pytest.approx(math.sqrt(sum(residual**2) / 39), rel=1e-6)
    assert fit["residual_rms_mv"] != pytest.approx(math.sqrt(sum(residual**2) / 40), rel=1e-3)


def test_regression_is_the_same_in_both_orders():
    offsets, differences = synthetic(40)
    forward = referral_gains.regress(offsets, differences)
    backward = referral_gains.regress(offsets[::-1], differences[::-1])
    for key in ("coefficients", "referral_gains", "dvth_sigma_mv", "terms_mv"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9)
    for key in ("vos_sigma_mv", "residual_rms_mv"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9)


def test_five_samples_fit_five_unknowns():
    offsets, differences = synthetic(5)
    fit = referral_gains.regress(offsets, differences)
    assert fit["residual_rms_mv"] == pytest.approx(0, abs=1e-9)


def test_regression_with_fewer_samples_than_unknowns_fails():
    offsets, differences = synthetic(4)
    with pytest.raises(ReferralError, match="4 samples for 5 unknowns"):
        referral_gains.regress(offsets, differences)


@pytest.mark.parametrize("where", ["offset", "difference"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_regression_with_a_value_that_is_not_a_number_fails(where, value):
    offsets, differences = synthetic(40)
    if where == "offset":
        offsets[7] = value
    else:
        differences[7, 2] = value
    with pytest.raises(ReferralError, match="NaN or infinite"):
        referral_gains.regress(offsets, differences)


def test_rank_deficient_fit_fails():
    # The latch's two differences move together, so their coefficients can't be told apart
    offsets, differences = synthetic(40)
    differences[:, 3] = 0.5 * differences[:, 2]
    with pytest.raises(ReferralError, match="rank 4 of 5"):
        referral_gains.regress(offsets, differences)


def test_differences_of_the_wrong_shape_fail():
    offsets, differences = synthetic(40)
    with pytest.raises(ReferralError, match="differences of shape"):
        referral_gains.regress(offsets, differences[:, :3])
