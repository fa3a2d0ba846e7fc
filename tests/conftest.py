from pathlib import Path

import pytest

from crivo.netlist import load_sizes, render

ROOT = Path(__file__).resolve().parents[1]


# SHARED BUILDS


@pytest.fixture(scope="session")
def core_netlist(tmp_path_factory):
    """crivo_core rendered from design/crivo_core.toml, for reading only."""
    path = tmp_path_factory.mktemp("core_netlist") / "crivo_core.spice"
    path.write_text(render("crivo_core.spice.j2", load_sizes(ROOT / "design" / "crivo_core.toml"), "design/crivo_core.toml"))
    return path


# PARALLEL RUNS


def pytest_collection_modifyitems(config, items):
    # pytest-xdist builds a module fixture once on every worker that runs one
    # of its tests. Under --dist loadgroup a module with a module fixture runs
    # whole on one worker, which also keeps the sizer's tables loaded for the
    # sizer tests that do not use one. So does test_pelgrom, whose fits import
    # scipy.stats, a second on every worker that runs one.
    if not config.pluginmanager.hasplugin("xdist"):
        return
    grouped = {"test_pelgrom"}
    for item in items:
        definitions = getattr(item, "_fixtureinfo", None)
        if definitions and any(definition.scope == "module" for chain in definitions.name2fixturedefs.values() for definition in chain):
            grouped.add(item.module.__name__)
    for item in items:
        if item.module.__name__ in grouped:
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))
