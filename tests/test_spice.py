import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from crivo import spice
from crivo.spice import SpiceError, library_section

ROOT = Path(__file__).resolve().parents[1]
FAKE = ROOT / "tests/cases/library"


def params(lines):
    return [line for line in lines if line.startswith(".param")]


def included(lines):
    return [line.split()[1] for line in lines if line.startswith(".include")]


def kit_section(name):
    """Param lines and included paths of a section of the kit's library, read by a plain pattern."""
    library = spice.models()
    match = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}$", library.read_text(), re.M | re.S)
    assert match, f"no section {name} in {library}"
    lines = match.group(1).splitlines()
    return params(lines), [str(library.parent / path) for path in included(lines)]


# ON THE KIT


def test_tt_section_holds_the_kit_includes():
    kit_params, kit_paths = kit_section("tt")
    lines = library_section("tt")
    assert included(lines) == kit_paths
    assert params(lines) == kit_params
    assert len(lines) == len(kit_params) + len(kit_paths)


def test_every_corner_section_expands_under_pdk_root():
    combined = spice.models().parent
    processes = {corner["process"] for corner in spice.corners().values()}
    for section in sorted(processes | {f"{process}_mm" for process in processes}):
        paths = included(library_section(section))
        assert paths, section
        for path in paths:
            assert Path(path).is_absolute() and Path(path).is_relative_to(combined), (section, path)
            assert Path(path).is_file(), (section, path)


def test_mismatch_section_switches_mismatch_on():
    assert ".param MC_MM_SWITCH=1" in library_section("tt_mm")
    assert ".param MC_MM_SWITCH=0" in library_section("tt")


def test_unknown_section_fails_naming_it():
    with pytest.raises(SpiceError, match=r"no section nokit in .*; known sections are tt, .*tt_mm"):
        library_section("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        library_section("tt")


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="no model library"):
        library_section("tt")


# NESTED LIBRARY


def test_nested_lib_is_expanded_relative_to_its_own_folder():
    assert library_section("typical", FAKE / "outer.spice") == [
        ".param fake_scale=1",
        "+ fake_offset=0",
        f".include {FAKE / 'typical.spice'}",
        ".param fake_extra=2",
        f".include {FAKE / 'nested/slow.spice'}",
    ]


def test_section_closed_by_a_bare_endl_is_read():
    assert included(library_section("fast", FAKE / "outer.spice")) == [str(FAKE / "typical.spice")]


def test_relative_library_path_comes_out_absolute(monkeypatch):
    monkeypatch.chdir(ROOT / "tests")
    assert included(library_section("typical", "cases/library/outer.spice"))[0] == str(FAKE / "typical.spice")


def ngspice_resistance(work, models):
    deck = ["* fake library", *models, "I1 0 a 1m", "R1 a 0 {fake_slow}", ".control", "op", "print v(a)", ".endc", ".end", ""]
    output = spice.run("\n".join(deck), work, "fake")
    match = re.search(r"^v\(a\) = (\S+)", output, re.M)
    assert match, "ngspice printed no v(a)"
    return float(match.group(1))


def test_ngspice_reads_the_expanded_lines_as_its_own_lib(tmp_path):
    by_lib = ngspice_resistance(tmp_path / "lib", [f".lib {FAKE / 'outer.spice'} typical"])
    by_lines = ngspice_resistance(tmp_path / "lines", library_section("typical", FAKE / "outer.spice"))
    assert by_lib == by_lines == 2.0


# BROKEN LIBRARIES


def broken(tmp_path, text):
    (tmp_path / "models.spice").write_text("* models\n")
    path = tmp_path / "library.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include models.spice\n", "section tt has no .endl"),
    (".lib tt\n.include models.spice\n.lib ff\n.include models.spice\n.endl ff\n", "section ff starts inside section tt"),
    (".lib tt\n.include models.spice\n.endl ff\n", ".endl ff closes section tt"),
    (".endl tt\n.lib tt\n.include models.spice\n.endl tt\n", ".endl outside a section"),
    (".lib tt\n.include models.spice\n.endl tt\n.lib tt\n.include models.spice\n.endl tt\n", "section tt defined twice"),
    ("* no sections\n", "no .lib section"),
    (".lib tt\n.model fake nmos\n.include models.spice\n.endl tt\n", r"line 2 of .*cannot expand '\.model fake nmos'"),
    (".lib tt\n.include models.spice other.spice\n.endl tt\n", "takes one path"),
    (".lib tt\n.include\n.endl tt\n", "takes one path"),
    (".lib tt\n.include models.spice\n+ fake=1\n.endl tt\n", "continuation of no .param line"),
    (".lib tt\n.include nokit.spice\n.endl tt\n", "no file .*nokit.spice"),
    (".lib tt\n.lib library.spice\n.endl tt\n", "section library.spice starts inside section tt"),
    (".lib tt\n.lib library.spice ff extra\n.endl tt\n", "takes a file and a section"),
    (".lib tt\n.lib library.spice nokit\n.endl tt\n", "no section nokit in .*; known sections are tt"),
    (".lib tt\n.lib library.spice tt\n.endl tt\n", "section tt of .* includes itself"),
    (".lib tt\n.param fake=1\n.endl tt\n", "section tt of .* includes no file"),
])
def test_garbled_library_fails(tmp_path, text, message):
    with pytest.raises(SpiceError, match=message):
        library_section("tt", broken(tmp_path, text))


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read model library"):
        library_section("tt", tmp_path / "nokit.spice")


# PRINTED FIGURES


def test_printed_value_read():
    output = "outp_end            =  2.954777e-09\nvos_mv = -9.3\nvos_mv_p1 = 4\nNote: Simulation executed from .control section\n"
    assert spice.printed(output, "vos_mv") == -9.3


@pytest.mark.parametrize("output, message", [
    ("offset: 2 comparisons without a decision\n", "no line vos_mv = number"),
    ("vos_mv = 1.5\nvos_mv = 1.7\n", "2 lines of vos_mv, one is expected"),
    ("vos_mv = 1.7\nvos_mv = 1.7\n", "2 lines of vos_mv, one is expected"),
    ("vos_mv = -9.3.1\n", "vos_mv reads '-9.3.1', not a number"),
    ("vos_mv = = -9.3\n", "vos_mv reads '= -9.3', not a number"),
    ("vos_mv =\n", "vos_mv reads '', not a number"),
    ("vos_mv = nan\n", "vos_mv reads 'nan', not a number"),
    ("vos_mv = -inf\n", "vos_mv reads '-inf', not a number"),
])
def test_unusable_printed_value_fails(output, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        spice.printed(output, "vos_mv")


# COMMAND


def test_command_prints_the_section():
    result = subprocess.run([sys.executable, "-m", "crivo.spice", "tt"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == library_section("tt")


@pytest.mark.parametrize("arguments, environment, message", [
    (["nokit"], {}, "no section nokit"),
    (["tt"], {"PDK_ROOT": ""}, "PDK_ROOT is not set"),
])
def test_command_fails_clearly(arguments, environment, message):
    result = subprocess.run([sys.executable, "-m", "crivo.spice", *arguments], capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, **environment})
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


# SCHEMATIC CONFIGURATION

CONFIGURATION = """[[cell]]
name = "crivo_core"
layout = "build/gds/crivo_core.gds"
schematic = "build/netlist/crivo_core.spice"

[[cell]]
name = "crivo_tile"
layout = ""
schematic = "build/netlist/crivo_tile.spice"
"""


def test_schematic_config_changes_only_the_named_cell():
    text = spice.schematic_config(CONFIGURATION, "crivo_core", "work/core.spice")
    cells = tomllib.loads(text)["cell"]
    assert cells[0] == {"name": "crivo_core", "layout": "", "schematic": "work/core.spice"}
    assert cells[1] == {"name": "crivo_tile", "layout": "", "schematic": "build/netlist/crivo_tile.spice"}


@pytest.mark.parametrize(
    "text, message",
    [
        (CONFIGURATION.replace('name = "crivo_core"', 'name = "other"'), "0 \\[\\[cell\\]\\] tables named crivo_core"),
        (CONFIGURATION + '\n[[cell]]\nname = "crivo_core"\nlayout = ""\nschematic = "x"\n', "2 \\[\\[cell\\]\\] tables named crivo_core"),
        (CONFIGURATION.replace('layout = "build/gds/crivo_core.gds"\n', ""), "1 schematic and 0 layout lines in cell crivo_core"),
    ],
    ids=["missing", "twice", "no_layout_line"],
)
def test_schematic_config_refuses_an_unclear_cell(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.schematic_config(text, "crivo_core", "work/core.spice")


# SAMPLE RUNS


def test_sample_runs_take_only_numbered_folders_of_the_prefix(tmp_path):
    for name in ("tt_27_sample_2", "tt_27_sample_10", "tt_27_sample_x", "tt_27_vcm_3.0_sample_1", "ss_27_sample_1"):
        (tmp_path / name).mkdir()
    runs = spice.sample_runs(tmp_path, "tt_27_sample_")
    assert {number: path.name for number, path in runs.items()} == {2: "tt_27_sample_2", 10: "tt_27_sample_10"}


def test_sample_runs_of_a_missing_folder_are_none(tmp_path):
    assert spice.sample_runs(tmp_path / "missing", "tt_27_sample_") == {}
