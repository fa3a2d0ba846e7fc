import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crivo import spice
from crivo.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"

WINDOW_MV = 102.4
INTERVAL_MV = 0.2
SHIFT_MV = 3.0
BEYOND_MV = 150.0
TOLERANCE_MV = 0.25
INSIDE_MV = 1.0
INSIDE_TOLERANCE_MV = 0.6

INP_SOURCE = "Binp INP 0 V = {vcm} + v(vin)/2"

# As the sign-off tool writes it for every bench run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# DECKS


def header(netlist):
    return [
        "* crivo_core offset bench, one mismatch sample",
        ".option seed=1 klu",
        *spice.library_section("tt_mm"),
        ".temp 27",
        ".param vdd=3.3 fclk=50000000.0 cload=2e-14 vcm=1.65",
        f".include {netlist}",
    ]


def body(bench_text):
    return bench_text.splitlines()[1:]


def shifted(lines, shift_mv):
    """Bench lines with a source of SHIFT_MV in series with INP, adding to what the comparator sees."""
    assert INP_SOURCE in lines, f"no line {INP_SOURCE!r} in the bench, the series source has nowhere to go"
    index = lines.index(INP_SOURCE)
    source = ["Binp INP_source 0 V = {vcm} + v(vin)/2", f"Vshift INP INP_source {shift_mv:g}m"]
    return lines[:index] + source + lines[index + 1:]


# NGSPICE


def run_bench(deck, work, name):
    """Run a deck with the sign-off .spiceinit in its own folder."""
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    return spice.run(deck, work, name, init=work)


def printed_offset(output):
    """The offset in mV that the bench prints as vos_mv."""
    try:
        return spice.printed(output, "vos_mv")
    except spice.SpiceError as error:
        reason = re.search(r"^offset: .*$", output, re.M)
        told = f", it says {reason.group(0)!r}" if reason else ""
        raise AssertionError(f"{error}{told}") from None


def run_decks(folder, netlist, decks):
    """Offset of each deck, one ngspice thread each, all at once."""
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {
            name: pool.submit(run_bench, "\n".join(header(netlist) + bench) + "\n", folder / name, "offset")
            for name, bench in decks.items()
        }
        return {name: printed_offset(future.result()) for name, future in futures.items()}


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset_bench")
    netlist = folder / "crivo_core.spice"
    netlist.write_text(render("crivo_core.spice.j2", load_sizes(ROOT / "design" / "crivo_core.toml"), "design/crivo_core.toml"))

    lines = body(BENCH.read_text())
    found = run_decks(folder, netlist, {
        "plain": lines,
        "shift": shifted(lines, SHIFT_MV),
        "beyond_up": shifted(lines, BEYOND_MV),
        "beyond_down": shifted(lines, -BEYOND_MV),
    })

    # A shift that puts the offset INSIDE_MV short of the lower edge takes the plain offset first
    inside = found["plain"] + WINDOW_MV - INSIDE_MV
    return found | run_decks(folder, netlist, {"inside": shifted(lines, inside)})


# SENSE AND SCALE


def test_offset_of_the_sample_within_the_window(offsets):
    # Room for the shifted case to stay inside the window too
    assert abs(offsets["plain"]) < WINDOW_MV - SHIFT_MV - INTERVAL_MV, offsets


def test_source_in_series_with_inp_moves_the_offset_down(offsets):
    moved = offsets["shift"] - offsets["plain"]
    assert moved == pytest.approx(-SHIFT_MV, abs=TOLERANCE_MV), offsets


@pytest.mark.parametrize("case, edge", [("beyond_up", -WINDOW_MV), ("beyond_down", WINDOW_MV)])
def test_offset_beyond_the_window_prints_its_edge(offsets, case, edge):
    assert offsets[case] == pytest.approx(edge, abs=1e-9), offsets


# The shift of about 94 mV also lifts the pair's common mode by half of it,
# and a plain run at Vcm 1.697 V read 0.4 mV below one at 1.65 V
def test_offset_just_inside_the_window_prints_its_value(offsets):
    assert offsets["inside"] == pytest.approx(-WINDOW_MV + INSIDE_MV, abs=INSIDE_TOLERANCE_MV), offsets


# READING THE BENCH


def test_printed_offset_read():
    output = "outp_end            =  2.954777e-09\nvos_mv = -9.3\nNote: Simulation executed from .control section\n"
    assert printed_offset(output) == -9.3


@pytest.mark.parametrize("output, message", [
    ("vos_mv = -9.3.1\n", "vos_mv reads '-9.3.1'"),
    ("vos_mv = nan\n", "vos_mv reads 'nan'"),
    ("vos_mv = = -9.3\n", "vos_mv reads '= -9.3'"),
    ("vos_mv = -9.3\nvos_mv = -9.5\n", "2 lines of vos_mv"),
    ("outp_end            =  2.954777e-09\n", "no line vos_mv"),
])
def test_unusable_offset_fails(output, message):
    with pytest.raises(AssertionError, match=message):
        printed_offset(output)


def test_missing_offset_tells_the_bench_reason():
    with pytest.raises(AssertionError, match="2 comparisons without a decision"):
        printed_offset("offset: 2 comparisons without a decision\n")


def test_changed_inp_source_fails():
    with pytest.raises(AssertionError, match="no line"):
        shifted(["Binp INP 0 V = {vcm} + v(vin)"], SHIFT_MV)
