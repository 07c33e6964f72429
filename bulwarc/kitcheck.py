"""Build-time check of the rule table against the values the kit states."""

import json
import os
import re
from pathlib import Path

import yaml

from . import ROOT, BuildError, rules

SOURCES = ROOT / "rules" / "kit_sources.yaml"

OUTPUT = re.compile(r'\boutput\(\s*"([^"]*)"\s*(?:,\s*"((?:[^"\\]|\\.)*)"\s*\))?')
NUMBER = re.compile(r"\d+(?:\.\d+)?")


def check(table=rules.TABLE, sources=SOURCES, kit_root=None):
    """Compare every rule of the table with its kit source.

    Returns one line per rule. Raises BuildError with every problem found, one a line.
    kit_root defaults to $PDK_ROOT/<kit>, with the kit named by the table's kit key.
    """
    table_rules = rules.load(table)
    kit = table_rules.kit
    if kit_root is None:
        kit_root = pdk_root() / kit
    kit_root = Path(kit_root)
    if not kit_root.is_dir():
        raise BuildError(f"{kit_root}: the kit folder for {kit} does not exist")
    sources = Path(sources)
    files, mapping = load_sources(sources)

    # table and map must cover each other
    problems = []
    for rule in table_rules.values:
        if rule not in mapping:
            problems.append(f"{rule}: {sources.name} maps this table rule to no kit source")
    for rule in mapping:
        if rule not in table_rules.values:
            problems.append(f"{rule}: {sources.name} maps a rule that the table lacks")

    # mapped names per kit file
    wanted = {}
    for rule, (label, name) in mapping.items():
        wanted.setdefault(label, {}).setdefault(name, []).append(rule)

    # kit values
    kit_values = {}
    for label, names in wanted.items():
        path = kit_root / files[label]
        if not path.is_file():
            raise BuildError(f"{path}: the kit file {label} does not exist")
        reader = read_deck if path.suffix == ".drc" else read_json
        for name, (value, faults) in reader(path, names).items():
            for rule in names[name]:
                problems.extend(f"{rule}: {label} {fault}" for fault in faults)
                if not faults:
                    kit_values[rule] = value

    # Compare exactly, not after rounding to the grid. Area rules such as M2.d are off
    # the grid, and rounding would let a change of one grid step through.
    lines = []
    for rule, table_value in table_rules.values.items():
        if rule not in kit_values:
            continue
        label, name = mapping[rule]
        kit_value = kit_values[rule]
        if kit_value != table_value:
            problems.append(f"{rule}: the table has {table_value}, the kit has {kit_value} "
                            f"({label} {name})")
        lines.append(f"{rule} {table_value} ({label} {name})")

    if problems:
        raise BuildError(f"{table_rules.path} does not match the kit at {kit_root}:\n"
                         + "\n".join(f"  {problem}" for problem in problems))
    return lines


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(root)


# Source map

def load_sources(path):
    """The kit files by label, and each rule's (label, kit name)."""
    if not path.is_file():
        raise BuildError(f"{path}: the kit source map does not exist")
    try:
        data = rules.read_yaml(path.read_text())
    except yaml.YAMLError as error:
        raise BuildError(f"{path}: the kit source map is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise BuildError(f"{path}: the kit source map is not a mapping")

    files = data.get("files")
    if not isinstance(files, dict) or not files:
        raise BuildError(f"{path}: the files section is missing or not a mapping")
    for label, name in files.items():
        if not isinstance(name, str) or Path(name).is_absolute():
            raise BuildError(f"{path}: kit file {label} must be a path relative to the kit root")
        if Path(name).suffix not in (".drc", ".json"):
            raise BuildError(f"{path}: kit file {label} is neither a .drc deck nor a .json table")

    entries = data.get("rules")
    if not isinstance(entries, dict) or not entries:
        raise BuildError(f"{path}: the rules section is missing or not a mapping")
    mapping = {}
    for rule, entry in entries.items():
        if not isinstance(entry, dict) or len(entry) != 1:
            raise BuildError(f"{path}: rule {rule} must map to exactly one source, as {{file: name}}")
        (label, name), = entry.items()
        if label not in files:
            raise BuildError(f"{path}: rule {rule} names the kit file {label}, which files lacks")
        if not isinstance(name, str) or not name:
            raise BuildError(f"{path}: rule {rule} has no kit name in {label}")
        mapping[rule] = (label, name)
    return files, mapping


# Kit readers
# Each returns {kit name: (value, faults)} for the names asked for, and reads nothing else.

def read_deck(path, names):
    found = {name: [] for name in names}
    try:
        with path.open(encoding="utf-8") as deck:
            for number, line in enumerate(deck, 1):
                if "output(" not in line or line.lstrip().startswith("#"):
                    continue
                for match in OUTPUT.finditer(line):
                    if match.group(1) in found:
                        found[match.group(1)].append((number, match.group(2)))
    except UnicodeDecodeError as error:
        raise BuildError(f"{path}: the deck is not UTF-8 text: {error}") from None

    results = {}
    for name, hits in found.items():
        if not hits:
            results[name] = (None, [f"deck has no output() line named {name} in {path}"])
            continue
        values, faults = [], []
        for number, message in hits:
            value, fault = message_value(message)
            if fault:
                faults.append(f"deck line {number} ({name}) {fault}")
            else:
                values.append((number, value))
        if len({value for _, value in values}) > 1:
            faults.append(f"deck gives {name} different values: "
                          + ", ".join(f"{value} at line {number}" for number, value in values))
        results[name] = (values[0][1] if values else None, faults)
    return results


def message_value(message):
    """The number after the last '=' of an output() message, or the fault."""
    if message is None:
        return None, "has no plain message string"
    if "=" not in message:
        return None, f"states no value: {message!r}"
    text = message.rsplit("=", 1)[1].strip()
    if not NUMBER.fullmatch(text):
        return None, f"ends in {text!r}, which is no number"
    return float(text), None


class JsonObject(dict):
    """A JSON object that keeps its key-value pairs, repeats included."""

    def __init__(self, pairs):
        super().__init__(pairs)
        self.pairs = pairs


def read_json(path, names):
    try:
        data = json.loads(path.read_text(encoding="utf-8"), object_pairs_hook=JsonObject)
    except (ValueError, UnicodeDecodeError) as error:
        raise BuildError(f"{path}: the JSON table does not parse: {error}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, JsonObject):
        raise BuildError(f"{path}: the JSON table has no drc_rules object")

    results = {}
    for name in names:
        values = [value for key, value in table.pairs if key == name]
        if not values:
            results[name] = (None, [f"table has no key {name} in {path}"])
            continue
        faults = [f"table key {name} is {value!r}, which is no number" for value in values
                  if isinstance(value, bool) or not isinstance(value, (int, float))]
        if not faults and len(set(values)) > 1:
            faults.append(f"table gives key {name} different values: {values}")
        results[name] = (float(values[0]) if not faults else None, faults)
    return results
