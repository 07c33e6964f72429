"""The rule table: kit rule values by name, and the row template."""

from dataclasses import dataclass
from pathlib import Path

import yaml

from . import ROOT, BuildError

TABLE = ROOT / "rules" / "sg13g2.yaml"


@dataclass
class Rules:
    path: Path
    kit: str
    grid: float
    values: dict
    tolerances: dict
    template: dict

    def __getitem__(self, name):
        if name not in self.values:
            raise BuildError(f"{self.path}: the rule table has no rule {name}")
        return self.values[name]

    def nm(self, name):
        """A rule value in database units (nm)."""
        return to_nm(self[name])

    def tpl(self, key):
        if key not in self.template:
            raise BuildError(f"{self.path}: the template section has no key {key}")
        return self.template[key]

    def tpl_nm(self, key):
        return to_nm(self.tpl(key))

    @property
    def grid_nm(self):
        return to_nm(self.grid)


def to_nm(microns):
    return round(microns * 1000)


def to_um(nanometres):
    return nanometres / 1000


class StrictLoader(yaml.SafeLoader):
    pass


def _mapping_without_repeats(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, which would hide a typo
    loader.flatten_mapping(node)
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(None, None, f"key {key!r} appears twice", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping_without_repeats)


def read_yaml(text):
    return yaml.load(text, Loader=StrictLoader)


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: the rule table does not exist")
    try:
        data = read_yaml(path.read_text())
    except yaml.YAMLError as error:
        raise BuildError(f"{path}: the rule table is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise BuildError(f"{path}: the rule table is not a mapping")
    if not isinstance(data.get("kit"), str) or not data["kit"]:
        raise BuildError(f"{path}: the rule table names no kit (kit: key)")
    for key in ("grid", "rules", "template"):
        if key not in data:
            raise BuildError(f"{path}: the rule table has no {key} section")
    values = data["rules"]
    if not isinstance(values, dict) or not values:
        raise BuildError(f"{path}: the rules section is empty or not a mapping")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BuildError(f"{path}: rule {name} has the value {value!r}, which is no number")
    if not isinstance(data["template"], dict):
        raise BuildError(f"{path}: the template section is not a mapping")
    return Rules(path, data["kit"], float(data["grid"]), {name: float(value) for name, value in values.items()},
                 dict(data.get("tolerances") or {}), data["template"])
