import types

import pytest

from bulwarc import ROOT, BuildError, kinds, layout, rules, spec, views

SPECS = sorted((ROOT / "cells").glob("*.yaml"))


def module(name, kind):
    found = types.ModuleType(f"bulwarc.kinds.{name}")
    found.__file__ = str(ROOT / "bulwarc" / "kinds" / f"{name}.py")
    if kind is not None:
        found.KIND = kind
    return found


def shipped(name):
    return spec.load(ROOT / "cells" / f"{name}.yaml", rules.load())


# the table

def test_table_holds_one_kind_a_module():
    modules = [path for path in (ROOT / "bulwarc" / "kinds").glob("*.py") if path.stem != "__init__"]
    found = kinds.table()
    assert len(found) == len(modules)
    assert all(name == kind.name for name, kind in found.items())


@pytest.mark.parametrize("path", SPECS, ids=lambda path: path.stem)
def test_every_cell_has_a_kind_of_the_table(path):
    assert kinds.of(spec.load(path, rules.load())).name in kinds.names()


@pytest.mark.parametrize("order", [("clamp", "other"), ("other", "clamp")])
def test_repeated_kind_stops_naming_both_modules(order):
    modules = [module(name, kinds.Kind("clamp")) for name in order]
    with pytest.raises(BuildError, match=rf"kinds/{order[1]}\.py: kind clamp is already drawn by "
                                         rf"bulwarc/kinds/{order[0]}\.py"):
        kinds.table(modules)


def test_repeated_kind_stops_a_spec_with_its_file():
    modules = [module("one", kinds.Kind("tap")), module("two", kinds.Kind("tap"))]
    with pytest.raises(BuildError, match=r"^cells/bw_tap\.yaml: .*kind tap is already drawn"):
        kinds.of(shipped("bw_tap"), modules)


def test_module_without_kind_stops():
    with pytest.raises(BuildError, match=r"kinds/bare\.py: no KIND"):
        kinds.table([module("tap", kinds.Kind("tap")), module("bare", None)])


def test_unknown_kind_stops_with_the_spec_file():
    one = shipped("bw_tap")
    one.kind = "nokind"
    with pytest.raises(BuildError, match=r"^cells/bw_tap\.yaml: kind 'nokind' has no module under bulwarc/kinds"):
        kinds.of(one)


def test_unknown_kind_stops_the_spec(tmp_path):
    text = (ROOT / "cells" / "bw_tap.yaml").read_text().replace("kind: tap", "kind: nokind")
    path = tmp_path / "bw_tap.yaml"
    path.write_text(text)
    with pytest.raises(BuildError, match=r"bw_tap\.yaml: kind: 'nokind' is not one of .*tap"):
        spec.load(path)


# every spec against its committed views

@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """CDL and LEF of every cell, written from a fresh layout in a folder of this run's own."""
    table = rules.load()
    folder = tmp_path_factory.mktemp("rebuilt")
    written = {"lef/bulwarc_tech.lef": views.site(table), "doc/template.md": views.template_page(table)}
    for path in SPECS:
        one = spec.load(path, table)
        gds = layout.write(layout.build(one, table, run_dir=folder / "magic" / one.name), folder / f"{one.name}.gds")
        written[f"cdl/{one.name}.cdl"] = views.cdl(one, f"cells/{one.name}.yaml")
        written[f"lef/{one.name}.lef"] = views.lef(one, table, gds)
    return written


def test_every_spec_has_committed_views(rebuilt):
    committed = sorted(f"{folder}/{path.name}" for folder in ("cdl", "lef") for path in (ROOT / folder).iterdir())
    assert committed == sorted(name for name in rebuilt if not name.startswith("doc/"))


@pytest.mark.parametrize("name", sorted([f"cdl/{path.stem}.cdl" for path in SPECS] + [f"lef/{path.stem}.lef" for path in SPECS]
                                        + ["lef/bulwarc_tech.lef", "doc/template.md"]))
def test_rebuilt_view_equals_the_committed_one(rebuilt, name):
    assert rebuilt[name] == (ROOT / name).read_text()


# the Liberty view of a kind

def test_antenna_kind_takes_the_load_view():
    found = kinds.of(shipped("bw_antenna"))
    assert (found.liberty, found.timing, found.lef_class) == ("load", None, "CORE ANTENNACELL")


def test_unknown_liberty_view_stops():
    with pytest.raises(BuildError, match=r"kinds/odd\.py: Liberty view 'timed' is not one of None, load"):
        kinds.table([module("odd", kinds.Kind("odd", liberty="timed"))])


def test_load_view_with_timing_stops():
    timing = kinds.Timing("7x7", settle_per_farad=1.0, supply_charges_load=True)
    with pytest.raises(BuildError, match=r"kinds/odd\.py: a kind with timing has arcs and cannot take the load view"):
        kinds.table([module("odd", kinds.Kind("odd", liberty="load", timing=timing))])
