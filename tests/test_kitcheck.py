"""Tests of the rule table check against the installed kit and edited copies of it."""

import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from bulwarc import BuildError, kitcheck, rules

CASES = Path(__file__).parent / "cases" / "kitcheck"
TABLE = rules.load()
STEP = TABLE.grid


def kit_files():
    return yaml.safe_load(kitcheck.SOURCES.read_text())["files"]


def installed_kit():
    return kitcheck.pdk_root() / rules.load().kit


def stops(match=(), **arguments):
    with pytest.raises(BuildError) as stop:
        kitcheck.check(**arguments)
    message = str(stop.value)
    for word in match:
        assert word in message, message
    return message


def shifted(value, steps):
    return round(value + steps * STEP, 6)


@pytest.fixture
def kit(tmp_path):
    """Copies of the two kit files, in the kit's own layout."""
    root = tmp_path / "kit"
    for name in kit_files().values():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(installed_kit() / name, root / name)
    return root


def deck(root):
    return root / kit_files()["maximal"]


def edit_deck(root, name, edit):
    """Apply edit to the list of lines, given the index of the output() line of name."""
    path = deck(root)
    lines = path.read_text(encoding="utf-8").splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if f'output("{name}"' in line)
    edit(lines, index)
    path.write_text("".join(lines), encoding="utf-8")


def with_value(line, value):
    return re.sub(r'= [0-9.]+"\)', f'= {value}")', line)


def edit_json(root, edit):
    path = root / kit_files()["default"]
    data = json.loads(path.read_text())
    edit(data["drc_rules"])
    path.write_text(json.dumps(data, indent=4))


def edit_table(tmp_path, edit):
    data = yaml.safe_load(rules.TABLE.read_text())
    edit(data)
    path = tmp_path / "table.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def edit_sources(tmp_path, edit):
    data = yaml.safe_load(kitcheck.SOURCES.read_text())
    edit(data["rules"])
    path = tmp_path / "kit_sources.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


# Installed kit and clean copies

def test_installed_kit_passes():
    lines = kitcheck.check()
    assert [line.split()[0] for line in lines] == list(TABLE.values)


def test_kit_copy_passes(kit):
    assert len(kitcheck.check(kit_root=kit)) == len(TABLE.values)


def test_equal_repeated_line_passes(kit):
    edit_deck(kit, "Cnt.b1", lambda lines, index: lines.insert(index + 1, lines[index]))
    assert len(kitcheck.check(kit_root=kit)) == len(TABLE.values)


# Edited deck

def test_renamed_output_stops(kit):
    edit_deck(kit, "LU.c1", lambda lines, index: lines.__setitem__(
        index, lines[index].replace('output("LU.c1"', 'output("LU.c1.old"')))
    stops(["LU.c1", "no output() line"], kit_root=kit)


def test_changed_deck_value_stops(kit):
    table_value = TABLE["Cnt.b1"]
    kit_value = shifted(table_value, 1)
    edit_deck(kit, "Cnt.b1", lambda lines, index: lines.__setitem__(
        index, with_value(lines[index], kit_value)))
    stops(["Cnt.b1", f"table has {table_value}", f"kit has {kit_value}"], kit_root=kit)


def test_line_without_value_stops(kit):
    edit_deck(kit, "Cnt.b1", lambda lines, index: lines.__setitem__(
        index, re.sub(r' = [0-9.]+"\)', '")', lines[index])))
    stops(["Cnt.b1", "states no value"], kit_root=kit)


def test_unparsed_value_stops(kit):
    edit_deck(kit, "Cnt.b1", lambda lines, index: lines.__setitem__(
        index, re.sub(r'"\)\s*$', ' um")\n', lines[index])))
    stops(["Cnt.b1", "which is no number"], kit_root=kit)


@pytest.mark.parametrize("steps", [-1, 1], ids=["first larger", "first smaller"])
def test_unequal_repeated_lines_stop(kit, steps):
    table_value = TABLE["Cnt.b1"]
    other = shifted(table_value, steps)
    edit_deck(kit, "Cnt.b1", lambda lines, index: lines.insert(
        index + 1, with_value(lines[index], other)))
    stops(["Cnt.b1", "different values", str(table_value), str(other)], kit_root=kit)


# Edited JSON table

def test_deleted_json_key_stops(kit):
    edit_json(kit, lambda table: table.pop("Mn_d"))
    stops(["M2.d", "no key Mn_d"], kit_root=kit)


def test_json_key_not_number_stops(kit):
    edit_json(kit, lambda table: table.__setitem__("Mn_d", str(table["Mn_d"])))
    stops(["M2.d", "Mn_d", "no number"], kit_root=kit)


@pytest.mark.parametrize("rule, key", [("TGO.b", "TGO_b"), ("TGO.e", "TGO_e")])
@pytest.mark.parametrize("steps", [-1, 1])
def test_changed_oxide_key_stops(kit, rule, key, steps):
    table_value = TABLE[rule]
    kit_value = shifted(table_value, steps)
    edit_json(kit, lambda table: table.__setitem__(key, kit_value))
    stops([rule, f"table has {table_value}", f"kit has {kit_value}", key], kit_root=kit)


def test_all_problems_reported(kit, tmp_path):
    edit_json(kit, lambda table: table.pop("Mn_d"))
    table = edit_table(tmp_path, lambda data: data["rules"].__setitem__(
        "NW.e", shifted(data["rules"]["NW.e"], 1)))
    stops(["M2.d", "NW.e"], table=table, kit_root=kit)


# Edited or broken table

@pytest.mark.parametrize("steps", [-1, 1])
def test_edited_table_value_stops(tmp_path, steps):
    kit_value = TABLE["NW.e"]
    table_value = shifted(kit_value, steps)
    table = edit_table(tmp_path, lambda data: data["rules"].__setitem__("NW.e", table_value))
    stops(["NW.e", f"table has {table_value}", f"kit has {kit_value}"], table=table)


def test_garbled_table_stops():
    stops(["garbled_table.yaml", "not valid YAML"], table=CASES / "garbled_table.yaml")


def test_missing_table_stops(tmp_path):
    stops(["missing.yaml", "does not exist"], table=tmp_path / "missing.yaml")


def test_table_without_kit_stops(tmp_path):
    table = edit_table(tmp_path, lambda data: data.pop("kit"))
    stops(["names no kit"], table=table)


def test_other_kit_stops(tmp_path):
    table = edit_table(tmp_path, lambda data: data.__setitem__("kit", "nokit"))
    stops([str(kitcheck.pdk_root() / "nokit"), "does not exist"], table=table)


# Kit location

def test_missing_kit_root_stops(tmp_path):
    stops([str(tmp_path / "nowhere"), "does not exist"], kit_root=tmp_path / "nowhere")


def test_missing_kit_file_stops(kit):
    deck(kit).unlink()
    stops([str(deck(kit)), "does not exist"], kit_root=kit)


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    stops(["PDK_ROOT"])


# Source map

def test_unmapped_rule_stops(tmp_path):
    sources = edit_sources(tmp_path, lambda entries: entries.pop("NW.e"))
    stops(["NW.e", "no kit source"], sources=sources)


def test_mapping_without_rule_stops(tmp_path):
    sources = edit_sources(tmp_path, lambda entries: entries.__setitem__(
        "NW.a1", {"default": "NW_a1"}))
    stops(["NW.a1", "table lacks"], sources=sources)


@pytest.mark.parametrize("case, words", [
    ("garbled_sources.yaml", ["not valid YAML"]),
    ("repeated_rule_sources.yaml", ["NW.e", "appears twice"]),
    ("two_sources.yaml", ["NW.e", "exactly one source"]),
    ("missing.yaml", ["does not exist"]),
])
def test_broken_sources_stop(case, words):
    stops([case, *words], sources=CASES / case)
