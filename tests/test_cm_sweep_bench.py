import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from crivo import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cm_sweep.sp"
STAND_IN = ROOT / "tests" / "cases" / "cm_sweep_tile.spice"

WINDOW_MV = 102.4
INTERVAL_MV = 0.2
FIGURES = ("trim_code", "vos_trim_level_mv", "vos_low_level_mv", "vos_high_level_mv", "shift_mv", "shift_from_trim_level_mv")
OFFSETS = FIGURES[1:4]

# As the sign-off tool writes it for every bench run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# STAND-IN TILE


@dataclass(frozen=True)
class Tile:
    """Offsets at code zero and unit values in mV at Vcm 1.4, 1.65 and 3.0 V."""
    offsets: tuple
    units: tuple = (1.5, 1.0, 1.2)
    decided_below: float = 5.0

    def parameters(self):
        names = ("low", "trim", "high")
        lines = [f".param standin_vos_{name}={value:g}m" for name, value in zip(names, self.offsets)]
        lines += [f".param standin_unit_{name}={value:g}m" for name, value in zip(names, self.units)]
        lines.append(f".param standin_decided_below={self.decided_below:g}")
        return lines


def hand_code(tile):
    """Sign and magnitude that the truncating search finds at the trim level."""
    offset, unit = tile.offsets[1], tile.units[1]
    return 16 * (offset > 0) + min(15, math.floor(abs(offset) / unit))


def hand_offsets(tile, code):
    """Offsets at the trim level, vcm_min and vcm_max with the code applied."""
    sign = 1 if code >= 16 else -1
    units = code % 16
    trimmed = [offset - sign * units * unit for offset, unit in zip(tile.offsets, tile.units)]
    return trimmed[1], trimmed[0], trimmed[2]


# Largest offset at vcm_max and smallest at vcm_min, and the other way round.
# The unit differs between the ends, so the shift at the trimmed code is not
# the one at code zero.
RISING = Tile(offsets=(3.0, 6.45, 12.0))
FALLING = Tile(offsets=(1.1, -5.3, -15.0))
CASES = {
    "rising": RISING,
    "falling": FALLING,
    "beyond": replace(RISING, offsets=(-150.0, 6.45, 150.0)),
    "undecided": replace(RISING, decided_below=2.5),
    "trim_level_beyond": replace(RISING, offsets=(3.0, 130.0, 12.0)),
}


# DECKS


def deck(tile):
    lines = [
        "* crivo_tile offset shift over Vcm bench, stand-in tile",
        ".param vdd=3.3 fclk=50000000.0 cload=2e-14 vcm=1.65 vcm_min=1.4 vcm_max=3.0",
        *tile.parameters(),
        f".include {STAND_IN}",
        *BENCH.read_text().splitlines()[1:],
    ]
    return "\n".join(lines) + "\n"


def run_bench(text, work, name):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    return spice.run(text, work, name, init=work)


def printed(output):
    """The figures that the bench prints, by name."""
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = spice.printed(output, name)
        except spice.SpiceError as error:
            reasons = re.findall(r"^cm_sweep: .*$", output, re.M)
            told = f", it says {reasons!r}" if reasons else ""
            raise AssertionError(f"the cm_sweep bench: {error}{told}") from None
    return figures


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cm_sweep_bench")

    # Two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_bench, deck(tile), folder / name, "cm_sweep") for name, tile in CASES.items()}
        return {name: future.result() for name, future in futures.items()}


# SHIFT AT THE TRIMMED CODE


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_code_of_the_truncating_search(outputs, case):
    assert printed(outputs[case])["trim_code"] == hand_code(CASES[case])


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_offsets_at_the_trimmed_code(outputs, case):
    tile = CASES[case]
    figures = printed(outputs[case])
    wanted = hand_offsets(tile, hand_code(tile))
    for name, value in zip(OFFSETS, wanted):
        assert figures[name] == pytest.approx(value, abs=INTERVAL_MV / 2 + 1e-6), (name, figures)


@pytest.mark.parametrize("case, largest, smallest", [
    ("rising", "vos_high_level_mv", "vos_low_level_mv"),
    ("falling", "vos_low_level_mv", "vos_high_level_mv"),
])
def test_shift_is_largest_minus_smallest(outputs, case, largest, smallest):
    figures = printed(outputs[case])
    offsets = [figures[name] for name in OFFSETS]
    assert max(offsets) == figures[largest] and min(offsets) == figures[smallest], figures
    assert figures["shift_mv"] == pytest.approx(figures[largest] - figures[smallest], abs=1e-9), figures


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_shift_judged_at_the_trimmed_code_not_at_code_zero(outputs, case):
    tile = CASES[case]
    trimmed = hand_offsets(tile, hand_code(tile))
    at_zero = max(tile.offsets) - min(tile.offsets)
    shift = printed(outputs[case])["shift_mv"]
    assert shift == pytest.approx(max(trimmed) - min(trimmed), abs=INTERVAL_MV + 1e-6)
    assert abs(shift - at_zero) > 1.0


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_shift_from_the_trim_level_for_the_record(outputs, case):
    figures = printed(outputs[case])
    centre = figures["vos_trim_level_mv"]
    distance = max(abs(figures[name] - centre) for name in OFFSETS)
    assert figures["shift_from_trim_level_mv"] == pytest.approx(distance, abs=1e-9), figures
    # The two figures differ in these cases, so one cannot stand for the other
    assert figures["shift_from_trim_level_mv"] < figures["shift_mv"] - 1.0, figures


# WINDOWS


def test_offsets_beyond_the_window_print_its_edges(outputs):
    figures = printed(outputs["beyond"])
    centre = figures["vos_trim_level_mv"]
    assert abs(centre) < 1.0, figures
    assert figures["vos_low_level_mv"] == pytest.approx(centre - WINDOW_MV, abs=1e-9), figures
    assert figures["vos_high_level_mv"] == pytest.approx(centre + WINDOW_MV, abs=1e-9), figures
    assert figures["shift_mv"] == pytest.approx(2 * WINDOW_MV, abs=1e-9), figures


def test_offset_beyond_the_window_at_the_trim_level_prints_no_figure(outputs):
    output = outputs["trim_level_beyond"]
    assert "cm_sweep: offset at the trim level outside the" in output
    for name in FIGURES:
        assert not re.search(rf"^{name}\s*=", output, re.M), name


# UNDECIDED


def test_undecided_comparison_prints_no_figure(outputs):
    output = outputs["undecided"]
    assert re.search(r"^cm_sweep: 10 comparisons without a decision$", output, re.M), output[-2000:]
    for name in FIGURES:
        assert not re.search(rf"^{name}\s*=", output, re.M), name


# READING THE BENCH


def test_printed_figures_read():
    output = "outp_end            =  3.3\n" + "".join(f"{name} = 1.5\n" for name in FIGURES)
    assert printed(output) == dict.fromkeys(FIGURES, 1.5)


@pytest.mark.parametrize("value", ["-9.3.1", "nan", "= -9.3"])
def test_garbled_figure_fails(value):
    output = "".join(f"{name} = {value if name == 'shift_mv' else 1.5}\n" for name in FIGURES)
    with pytest.raises(AssertionError, match="shift_mv reads"):
        printed(output)


def test_missing_figure_tells_the_bench_reason():
    with pytest.raises(AssertionError, match="2 comparisons without a decision"):
        printed("cm_sweep: 2 comparisons without a decision\n")
