import math
import struct
import subprocess
import sys

import numpy as np
import pytest

from crivo import tables
from crivo.spice import SpiceError, polarity, read_raw
from crivo.tables import Table, TableError

CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125")
ON_GRID = (1.2, 1.65, 0.0)
OFF_GRID = (0.93, 0.83, 0.4)


# SYNTHETIC TABLES


def law(length, vgs, vds, vsb):
    """Exponential in VGS and VSB, a power of L and linear in VDS, which the
    reader's interpolation reproduces exactly."""
    current = 1e-9 * np.exp(vgs / 0.05 - vsb) / length * (0.1 + vds)
    return {
        "id": current,
        "gm": current / 0.05,
        "gds": 1e-6 * np.exp(vgs - 2 * vds) / length,
        "gmb": 0.3 * current / 0.05,
        "vth": 0.7 + 0.1 * vsb + 0.0 * vgs,
        "vdsat": 0.1 + 0.5 * vgs + 0.0 * vds,
        "cgg": 2e-15 * length * np.exp(0.1 * vgs),
        "cgs": 1.5e-15 * length * np.exp(0.1 * vgs),
        "cgd": 0.3e-15 * length * np.exp(-0.1 * vds),
        "cdd": 0.5e-15 * length * np.exp(-0.1 * vds),
    }


def synthetic(path, change=None):
    lengths = np.array([0.5, 1.0, 2.0])
    vsb = np.array([0.0, 0.5, 1.0])
    vds = np.array([0.0, 0.1, 0.3, 1.0])
    vgs = np.array([0.0, 0.2, 0.4, 0.6])
    length, bulk, drain, gate = np.meshgrid(lengths, vsb, vds, vgs, indexing="ij")
    values = law(length, gate, drain, bulk)
    data = np.stack([np.broadcast_to(values[name], length.shape) for name in tables.QUANTITIES])
    if change:
        change(data)
    np.savez(
        path, data=data.astype(np.float32), quantities=np.array(tables.QUANTITIES), lengths=lengths,
        vgs=vgs, vds=vds, vsb=vsb, width=5.0, device="nfet_g5v0d10v5", corner="tt_27", process="tt", temp=27.0,
        deck="synthetic",
    )
    return path


@pytest.fixture
def table(tmp_path):
    return Table(synthetic(tmp_path / "table.npz"))


def test_on_grid_value_is_the_stored_value(table):
    values = table.at(1.0, 0.4, 0.3, 0.5)
    expected = law(1.0, 0.4, 0.3, 0.5)
    for name in tables.QUANTITIES:
        assert values[name] == pytest.approx(float(np.float32(expected[name])), rel=1e-6)


@pytest.mark.parametrize("length, vgs, vds, vsb", [(0.7, 0.33, 0.2, 0.25), (1.5, 0.05, 0.55, 0.8), (0.5, 0.59, 0.01, 0.0)])
def test_off_grid_value_follows_the_law(table, length, vgs, vds, vsb):
    values = table.at(length, vgs, vds, vsb)
    expected = law(length, vgs, vds, vsb)
    for name in ("id", "gm", "gds", "cgg", "cdd", "vth"):
        assert values[name] == pytest.approx(float(expected[name]), rel=1e-5), name
    assert values["gm_id"] == pytest.approx(20.0, rel=1e-5)
    assert values["ft"] == pytest.approx(expected["gm"] / (2 * math.pi * expected["cgg"]), rel=1e-5)


@pytest.mark.parametrize("length, vgs, vds, vsb, message", [
    (0.45, 0.3, 0.2, 0.0, "length 0.45 um is outside the table, 0.5 to 2 um"),
    (2.1, 0.3, 0.2, 0.0, "length 2.1 um is outside the table, 0.5 to 2 um"),
    (1.0, 0.61, 0.2, 0.0, "vgs 0.61 V is outside the table, 0 to 0.6 V"),
    (1.0, 0.3, -0.01, 0.0, "vds -0.01 V is outside the table, 0 to 1 V"),
    (1.0, 0.3, 0.2, 1.2, "vsb 1.2 V is outside the table, 0 to 1 V"),
])
def test_request_outside_the_grid_names_value_and_range(table, length, vgs, vds, vsb, message):
    with pytest.raises(TableError, match=message):
        table.at(length, vgs, vds, vsb)


def test_grid_edges_are_inside(table):
    assert table.at(2.0, 0.6, 1.0, 1.0)["id"] > 0
    assert table.at(0.5, 0.0, 0.0, 0.0)["id"] > 0


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table .*run make tables"):
        Table(tmp_path / "nfet_g5v0d10v5_tt_27.npz")


def test_table_with_a_nan_fails(tmp_path):
    path = synthetic(tmp_path / "table.npz", lambda data: data.__setitem__((2, 1, 1, 2, 3), np.nan))
    with pytest.raises(TableError, match="NaN"):
        Table(path)


def test_garbled_table_file_fails(tmp_path):
    path = tmp_path / "table.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        Table(path)


def test_table_with_short_data_fails(tmp_path):
    path = tmp_path / "table.npz"
    synthetic(path)
    store = dict(np.load(path))
    store["data"] = store["data"][:, :, :, :, :3]
    np.savez(path, **store)
    with pytest.raises(TableError, match="axes give"):
        Table(path)


@pytest.mark.parametrize("device, sign", [("nfet_g5v0d10v5", 1), ("pfet_g5v0d10v5", -1)])
def test_polarity_of_each_device(device, sign):
    assert polarity(device) == sign


def test_device_nokit_fails():
    with pytest.raises(SpiceError, match="unknown device nokit"):
        tables.load("nokit", "tt_27")


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="no corner tt_300"):
        tables.load("nfet_g5v0d10v5", "tt_300")


def test_overlapping_segments_fail():
    with pytest.raises(TableError, match="overlap"):
        tables.axis(((0.0, 1.0, 0.5), (1.0, 2.0, 0.5)))


def test_segment_of_broken_steps_fails():
    with pytest.raises(TableError, match="whole number"):
        tables.axis(((0.0, 1.0, 0.3),))


# SWEEP OUTPUT


def raw_file(path, names, rows, points=None):
    header = [
        "Title: sweep", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


def test_raw_file_reads_back(tmp_path):
    vectors = read_raw(raw_file(tmp_path / "a.raw", ["v(g)", "v(d)"], [(0.0, 1.0), (0.5, 1.0)]))
    assert list(vectors["v(g)"]) == [0.0, 0.5]


@pytest.mark.parametrize("points, message", [(3, "bytes of data"), (None, None)])
def test_truncated_raw_file_fails(tmp_path, points, message):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "v(d)"], [(0.0, 1.0), (0.5, 1.0)], points)
    if message is None:
        path.write_bytes(path.read_bytes()[:-4])
        message = "bytes of data"
    with pytest.raises(SpiceError, match=message):
        read_raw(path)


def test_raw_file_with_a_garbled_variable_line_fails(tmp_path):
    path = raw_file(tmp_path / "a.raw", ["v(g)", "v(d)"], [(0.0, 1.0)])
    path.write_bytes(path.read_bytes().replace(b"\t1\tv(d)", b"\tv(d) 1"))
    with pytest.raises(SpiceError, match="unreadable variable line"):
        read_raw(path)


def test_raw_file_with_a_nan_fails(tmp_path):
    with pytest.raises(SpiceError, match="NaN"):
        read_raw(raw_file(tmp_path / "a.raw", ["v(g)"], [(float("nan"),)]))


def test_text_in_place_of_a_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Error: no such vector\n")
    with pytest.raises(SpiceError, match="no binary section"):
        read_raw(path)


def test_sweep_on_another_grid_fails(tmp_path, monkeypatch):
    segments = ((0.0, 0.2, 0.1),)
    vectors = ["v(g)", "v(d)"] + [tables.probe("nfet_g5v0d10v5", 1.0, name) for name in tables.RAW]

    def fake_run(deck, work, name):
        # The drain swept 0 and 0.2 V where the grid holds 0, 0.1 and 0.2 V
        rows = [(gate, drain) + (1.0,) * len(tables.RAW) for drain in (0.0, 0.2, 0.4) for gate in (0.0, 0.1, 0.2)]
        raw_file(work / tables.raw_name(0, 0, 0), vectors, rows)

    monkeypatch.setattr(tables, "run", fake_run)
    corner = {"name": "tt_27", "process": "tt", "temp": 27}
    with pytest.raises(TableError, match="do not match the grid"):
        tables.sweep("nfet_g5v0d10v5", corner, tmp_path, (1.0,), segments, segments, ((0.0, 1.0, 1.0),))


# REVERSE LOOKUP


def test_reverse_lookup_of_a_built_table_round_trips():
    table = tables.load("nfet_g5v0d10v5", "tt_27")
    found = table.reverse(10.0, 1.0, 1.65)
    point = table.at(1.0, found["vgs"], 1.65)
    assert point["gm_id"] == pytest.approx(10.0, rel=0.01)
    assert point["id"] == pytest.approx(found["id"], rel=0.01)


@pytest.mark.parametrize("wanted", [1e3, 0.01])
def test_reverse_lookup_outside_the_curve_fails(wanted):
    table = tables.load("pfet_g5v0d10v5", "tt_27")
    with pytest.raises(TableError, match=f"gm/ID {wanted:g} /V is outside"):
        table.reverse(wanted, 1.0, 1.65)


def test_reverse_lookup_takes_the_falling_side_in_both_orders():
    table = tables.load("nfet_g5v0d10v5", "tt_27")
    higher = table.reverse(12.0, 1.0, 1.65)["vgs"]
    lower = table.reverse(8.0, 1.0, 1.65)["vgs"]
    assert lower > higher
    assert table.reverse(8.0, 1.0, 1.65)["id"] > table.reverse(12.0, 1.0, 1.65)["id"]


def test_reverse_lookup_ignores_the_leakage_rise_below_threshold():
    # At 8 um the nfet's gm/ID climbs again to about 30 /V far below 1e-9 A/um
    table = tables.load("nfet_g5v0d10v5", "tt_27")
    ratio, current = table.curve(8.0, 1.65)
    assert ratio[current < tables.PEAK_FLOOR].max() > 25
    with pytest.raises(TableError, match="gm/ID 25 /V is outside"):
        table.reverse(25.0, 8.0, 1.65)


# BUILT TABLES


def test_every_table_is_built_and_passes_its_gm_id_check():
    for device in tables.DEVICES:
        for corner in CORNERS:
            table = tables.load(device, corner)
            for length in (0.5, 1.0, 8.0):
                tables.check_gm_id(table, length, 1.65)


@pytest.mark.parametrize("device", tables.DEVICES)
def test_weak_inversion_gm_id_is_one_over_n_ut(device):
    table = tables.load(device, "tt_27")
    measured, expected, factor = tables.check_gm_id(table, 1.0, 1.65)
    assert measured == pytest.approx(expected, rel=0.02)
    assert 1.0 < factor < 3.0


def scaled(device, scale):
    table = tables.load(device, "tt_27")
    row = table.quantities.index("gm")
    table.data[row] *= scale(table)
    return table


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gm_off_by_a_factor_of_two_fails(scale):
    table = scaled("nfet_g5v0d10v5", lambda table: scale)
    with pytest.raises(TableError, match="weak-inversion gm/ID"):
        tables.check_gm_id(table, 1.0, 1.65)


def test_gm_id_rising_with_vgs_fails():
    # gm doubles every 0.5 V of VGS, so gm/ID climbs above its peak
    table = scaled("pfet_g5v0d10v5", lambda table: 2.0 ** (table.vgs / 0.5))
    with pytest.raises(TableError, match="gm/ID rises with VGS"):
        tables.check_gm_id(table, 1.0, 1.65)


@pytest.mark.parametrize("error, passes", [(0.095, True), (0.105, False), (-0.095, True), (-0.105, False)])
def test_weak_inversion_tolerance_in_both_senses(error, passes):
    measured, expected, _ = tables.check_gm_id(tables.load("nfet_g5v0d10v5", "tt_27"), 1.0, 1.65)
    table = scaled("nfet_g5v0d10v5", lambda table: (1 + error) * expected / measured)
    if passes:
        tables.check_gm_id(table, 1.0, 1.65)
    else:
        with pytest.raises(TableError, match="weak-inversion gm/ID"):
            tables.check_gm_id(table, 1.0, 1.65)


@pytest.mark.parametrize("factor, passes", [(1.01, True), (0.99, False), (2.99, True), (3.01, False)])
def test_slope_factor_just_inside_and_past_its_limits(factor, passes):
    # The slope is fixed by the table, so a changed temperature moves n alone
    table = tables.load("nfet_g5v0d10v5", "tt_27")
    measured = tables.check_gm_id(table, 1.0, 1.65)[2]
    table.temp = (table.temp + 273.15) * measured / factor - 273.15
    if passes:
        tables.check_gm_id(table, 1.0, 1.65)
    else:
        with pytest.raises(TableError, match="slope factor n"):
            tables.check_gm_id(table, 1.0, 1.65)


# STEP STUDY AND ACCURACY


@pytest.mark.parametrize("logarithmic", [False, True])
def test_midpoint_error_of_a_square_by_hand(logarithmic):
    # x^2 at 1, 2 and 3: 5 linear or 3 geometric, against 4
    values = np.array([[1.0, 4.0, 9.0]])
    error = tables.midpoint_error(values, np.ones_like(values, bool), 1, 2, logarithmic, np.array([1.0, 2.0, 3.0]), (0, 5))
    assert error == pytest.approx(0.25)


def test_midpoint_error_of_a_band_without_points_is_none():
    values = np.array([[1.0, 4.0, 9.0]])
    assert tables.midpoint_error(values, np.ones_like(values, bool), 1, 2, False, np.array([1.0, 2.0, 3.0]), (2.5, 5)) is None


@pytest.mark.parametrize("estimate, where", [([1.1, 2.0, 3.6], 2), ([1.2, 2.0, 3.3], 0)])
def test_accuracy_picks_the_greatest_error_in_either_order(estimate, where):
    direct = {name: np.array([1.0, 2.0, 3.0]) for name in tables.ACCURACY_QUANTITIES}
    guess = {name: np.array(estimate) for name in tables.ACCURACY_QUANTITIES}
    mask = np.ones(3, bool)
    error, index = tables.worst(direct, guess, mask, mask)["id"]
    assert error == pytest.approx(0.2)
    assert index == (where,)


def test_accuracy_ignores_points_outside_the_mask():
    direct = {name: np.array([1.0, 2.0]) for name in tables.ACCURACY_QUANTITIES}
    guess = {name: np.array([1.5, 2.0]) for name in tables.ACCURACY_QUANTITIES}
    found = tables.worst(direct, guess, np.array([False, True]), np.array([True, True]))["gm"]
    assert found[0] == 0.0


# SECOND SIMULATION


# One ngspice run a device gives the points of both tests below, at 1 um and 0.6 um
@pytest.fixture(scope="module")
def ngspice_points(tmp_path_factory):
    runs = {}

    def points(device):
        if device not in runs:
            work = tmp_path_factory.mktemp(f"op_{device}")
            runs[device] = tables.operating_points(device, "tt_27", (1.0, 0.6), [ON_GRID, OFF_GRID], work)
        return runs[device]

    return points


@pytest.mark.parametrize("device", tables.DEVICES)
def test_ngspice_operating_points_match_the_table(device, ngspice_points):
    table = tables.load(device, "tt_27")
    direct = ngspice_points(device)[1.0]
    for bias, point, tolerance in ((ON_GRID, direct[0], 1e-5), (OFF_GRID, direct[1], 0.02)):
        looked_up = table.at(1.0, *bias)
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "gm_id", "ft"):
            assert looked_up[name] == pytest.approx(point[name], rel=tolerance), (bias, name)


# A designer may expect lengths between the table's to interpolate as well as
# the bias does. They do not: the model's bins change between table lengths.
@pytest.mark.xfail(strict=False, reason="listed miss: at 0.6 um the table's id is off by about 30 % in the accuracy run at bde7cab")
@pytest.mark.parametrize("device", tables.DEVICES)
def test_ngspice_length_between_table_lengths_within_two_percent(device, ngspice_points):
    table = tables.load(device, "tt_27")
    direct = ngspice_points(device)[0.6]
    for bias, point in zip((ON_GRID, OFF_GRID), direct):
        looked_up = table.at(0.6, *bias)
        for name in ("id", "gm", "gds", "cgg"):
            assert looked_up[name] == pytest.approx(point[name], rel=0.02), (bias, name)


# COMMAND


def test_query_prints_one_operating_point():
    result = subprocess.run(
        [sys.executable, "-m", "crivo.tables", "query", "nfet_g5v0d10v5", "--corner", "tt_27",
         "--length", "1", "--vgs", "1.2", "--vds", "1.65", "--vsb", "0"],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    for name in ("id_ua_per_um", "gm_us_per_um", "gds_us_per_um", "gm_id", "cgg_ff_per_um", "ft_ghz"):
        assert name in names
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["gm_id"]) == pytest.approx(float(values["gm_us_per_um"]) / float(values["id_ua_per_um"]), rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["query", "nokit", "--length", "1", "--vgs", "1", "--vds", "1"], "unknown device nokit"),
    (["query", "nfet_g5v0d10v5", "--length", "9", "--vgs", "1", "--vds", "1"], "length 9 um is outside"),
    (["reverse", "nfet_g5v0d10v5", "--length", "1", "--vds", "1", "--gm-id", "100"], "gm/ID 100 /V is outside"),
])
def test_command_fails_clearly(arguments, message):
    result = subprocess.run([sys.executable, "-m", "crivo.tables", *arguments], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
