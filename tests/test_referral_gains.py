import importlib.util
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


# OFFSET


def test_offset_line():
    assert referral_gains.read_offset("outn_end            =  4.390897e-09\nvos_mv = -7.1\nNote: done\n") == -7.1


@pytest.mark.parametrize("log, message", [
    ("offset: 2 comparisons without a decision\n", "no line"),
    ("vos_mv = 1.5\nvos_mv = 1.7\n", "2 lines"),
    ("vos_mv = -7.1e\n", "not a number"),
    ("vos_mv = nan\n", "nan"),
    ("vos_mv = 102.4\n", "edge"),
    ("vos_mv = -102.4\n", "edge"),
])
def test_unusable_offset_fails(log, message):
    with pytest.raises(ReferralError, match=message):
        referral_gains.read_offset(log)


def test_offset_next_to_the_edge_is_kept():
    assert referral_gains.read_offset("vos_mv = 102.3\n") == 102.3


# REGRESSION


def synthetic(count, seed=1):
    rng = np.random.default_rng(seed)
    differences = rng.normal(0, [3.0, 16.0, 26.0, 14.0], size=(count, 4))
    offsets = differences @ [1.0, 0.15, -0.04, 0.03] - 0.03 + rng.normal(0, 0.01, count)
    return offsets, differences


def test_regression_finds_its_coefficients_in_both_orders():
    offsets, differences = synthetic(40)
    forward = referral_gains.regress(offsets, differences)
    backward = referral_gains.regress(offsets[::-1], differences[::-1])
    coefficients = forward["coefficients"]
    assert [coefficients[term] for term in referral_gains.TERMS] == pytest.approx([1.0, 0.15, -0.04, 0.03], abs=2e-3)
    assert coefficients["constant"] == pytest.approx(-0.03, abs=5e-3)
    assert forward["referral_gains"]["switch"] == pytest.approx(1 / coefficients["switch"])
    assert forward["residual_rms_mv"] == pytest.approx(0.01, rel=0.3)
    for key in ("coefficients", "referral_gains", "terms_mv"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9)
    assert backward["residual_rms_mv"] == pytest.approx(forward["residual_rms_mv"], rel=1e-9)


def test_regression_with_fewer_samples_than_unknowns_fails():
    offsets, differences = synthetic(4)
    with pytest.raises(ReferralError, match="4 samples for 5 unknowns"):
        referral_gains.regress(offsets, differences)
