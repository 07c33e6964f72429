import ast
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from bulwarc import ROOT, BuildError, kitcheck, layout, rules, spec
from bulwarc.template import Template

DRAWING_CODE = [ROOT / "bulwarc" / "template.py", ROOT / "bulwarc" / "layout.py"]


def table_copy(tmp_path, edit):
    data = yaml.safe_load(rules.TABLE.read_text())
    edit(data)
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def build(name, table):
    return layout.build(spec.load(ROOT / "cells" / f"{name}.yaml", table), table)


def regions(built):
    cell = built.top_cell()
    return {(info.layer, info.datatype): db.Region(cell.shapes(index)) for index, info in
            ((index, built.get_info(index)) for index in built.layer_indexes())}


def differing_layers(first, second):
    one, two = regions(first), regions(second)
    return {layer for layer in one.keys() | two.keys()
            if not (one.get(layer, db.Region()) ^ two.get(layer, db.Region())).is_empty()}


# edited rules move the layout

@pytest.mark.parametrize("rule, layers", [
    ("NW.e", {layout.LAYERS["NWell"], layout.LAYERS["Activ"]}),
    ("NW.f", {layout.LAYERS["Activ"], layout.LAYERS["pSD"]}),
    ("pSD.c1", {layout.LAYERS["pSD"]}),
])
def test_edited_rule_moves_tap(tmp_path, rule, layers):
    table = rules.load()
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, data["rules"][rule] + 0.05))
    edited = rules.load(path)

    changed = differing_layers(build("bw_tap", table), build("bw_tap", edited))
    assert layers <= changed

    with pytest.raises(BuildError, match=rule.replace(".", r"\.")):
        kitcheck.check(table=path)


def test_edited_template_moves_fill(tmp_path):
    path = table_copy(tmp_path, lambda data: data["template"].__setitem__("nwell_bottom", 3.78))
    changed = differing_layers(build("bw_fill", rules.load()), build("bw_fill", rules.load(path)))
    assert layout.LAYERS["NWell"] in changed


def test_no_spacing_literal_in_drawing_code():
    allowed = {0, 1, 2, 0.001}
    for path in DRAWING_CODE:
        tree = ast.parse(path.read_text())
        layer_map = [node for node in ast.walk(tree) if isinstance(node, ast.Assign)
                     and any(isinstance(target, ast.Name) and target.id == "LAYERS" for target in node.targets)]
        skipped = {id(node) for table in layer_map for node in ast.walk(table)}
        found = [(path.name, node.lineno, node.value) for node in ast.walk(tree)
                 if isinstance(node, ast.Constant) and type(node.value) in (int, float)
                 and node.value not in allowed and id(node) not in skipped]
        assert not found


# deterministic output

def test_same_gds_twice(tmp_path):
    table = rules.load()
    for name in ("bw_tap", "bw_fill"):
        first = layout.write(build(name, table), tmp_path / "a" / f"{name}.gds").read_bytes()
        second = layout.write(build(name, table), tmp_path / "b" / f"{name}.gds").read_bytes()
        assert first == second


# template geometry

def test_rings_and_well():
    template = Template(rules.load(), 2)
    table = template.rules
    ptap, ntap, nwell = template.ptap(), template.ntap(), template.nwell()
    assert ptap.bottom == 0 and ntap.top == template.height
    assert nwell.bottom - ptap.outer.top == table.nm("NW.f")
    assert ntap.outer.bottom - nwell.bottom == table.nm("NW.e")
    assert nwell.top - ntap.outer.top == table.nm("NW.e")
    assert template.hollow()
    assert not Template(table, 1).hollow()


def test_wall_contacts_keep_their_spacing():
    template = Template(rules.load(), 1)
    least = template.rules.nm("Cnt.a") + template.rules.nm("Cnt.b")
    for ring in (template.ptap(), template.ntap()):
        rows = template.contact_rows(ring.bottom, ring.top)
        assert rows[0] == ring.bottom and rows[-1] == ring.top
        assert min(upper - lower for lower, upper in zip(rows, rows[1:])) >= least


def test_every_contact_under_activ_and_metal1():
    for name in ("bw_tap", "bw_fill"):
        found = regions(build(name, rules.load()))
        contacts = found[layout.LAYERS["Cont"]]
        assert (contacts - found[layout.LAYERS["Activ"]]).is_empty()
        assert (contacts - found[layout.LAYERS["Metal1"]]).is_empty()


@pytest.mark.parametrize("key, value, ok", [
    ("ring_width", 0.30, True),
    ("ring_width", 0.295, False),
    ("site_width", 0.34, False),
    ("nwell_bottom", 0.5, False),
    ("rail_width", 0.16, True),
    ("rail_width", 0.155, False),
])
def test_template_limits(tmp_path, key, value, ok):
    table = rules.load(table_copy(tmp_path, lambda data: data["template"].__setitem__(key, value)))
    if ok:
        Template(table, 2)
    else:
        with pytest.raises(BuildError):
            Template(table, 2)


def test_no_sites_stops():
    with pytest.raises(BuildError, match="at least one site"):
        Template(rules.load(), 0)


def test_unknown_kind_stops():
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_tap.yaml", table)
    one.kind = "logic"
    with pytest.raises(BuildError, match="no cell of kind logic"):
        layout.build(one, table)


# rule table input

def test_missing_table_stops(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        rules.load(tmp_path / "none.yaml")


def test_garbled_table_stops(tmp_path):
    path = tmp_path / "table.yaml"
    path.write_text("kit: ihp-sg13g2\nrules: [\n")
    with pytest.raises(BuildError, match="not valid YAML"):
        rules.load(path)


def test_unknown_rule_stops():
    with pytest.raises(BuildError, match="no rule NW.z"):
        rules.load()["NW.z"]


def test_repeated_rule_stops(tmp_path):
    path = tmp_path / "table.yaml"
    path.write_text(Path(rules.TABLE).read_text().replace("  NW.e: 0.24\n", "  NW.e: 0.24\n  NW.e: 0.25\n"))
    with pytest.raises(BuildError, match="appears twice"):
        rules.load(path)
