"""Liberty files of the library: written through liberty-parser's data model, and read back."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import ROOT, BuildError

# Library units; every figure handed to this module is in SI units
TIME = 1e-9
CAPACITANCE = 1e-12
ENERGY = 1e-12                      # 1 V squared times 1 pF
LEAKAGE = 1e-12

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
DIGITS = 6

# Thresholds in percent of the swing, the same for both edges
DELAY_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80
THRESHOLDS = {f"{name}_threshold_pct_{edge}": value
              for name, value in (("input", DELAY_PCT), ("output", DELAY_PCT),
                                  ("slew_lower", SLEW_LOWER_PCT), ("slew_upper", SLEW_UPPER_PCT))
              for edge in ("rise", "fall")}

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


@dataclass
class Timing:
    related: str
    sense: str                      # positive_unate or negative_unate
    tables: dict                    # TIMING_TABLES and ENERGY_TABLES: slew by load arrays, in seconds and joules


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    capacitance: tuple = ()         # (rise, fall) in farads, inputs only
    timings: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float                     # um2
    pins: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)     # when -> watts; "" for a cell with no inputs


@dataclass
class Conditions:
    name: str                       # the library's name, bulwarc_CORNER
    vdd: float
    temperature: float
    slews: tuple                    # seconds
    loads: tuple                    # farads
    max_transition: float
    max_capacitance: float


def number(value):
    value = float(value)
    if not np.isfinite(value):
        raise BuildError(f"cannot write {value} into Liberty")
    return float(f"{value:.{DIGITS}g}") + 0.0


def numbers(values):
    return ", ".join(f"{number(value):.{DIGITS}g}" for value in values)


def table(kind, template, slews, loads, values):
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise BuildError(f"{kind}: {values.shape[0]} by {values.shape[1]} values for a "
                         f"{len(slews)} by {len(loads)} index")
    group = Group(kind, [template])
    group.attributes += [Attribute("index_1", [EscapedString(numbers(slews))]),
                         Attribute("index_2", [EscapedString(numbers(loads))]),
                         Attribute("values", [EscapedString(numbers(row)) for row in values])]
    return group


def supply_pins():
    return [Group("pg_pin", ["VDD"], [Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]),
            Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")])]


def pin_group(pin, conditions):
    group = Group("pin", [pin.name], [Attribute("direction", pin.direction),
                                      Attribute("related_power_pin", "VDD"),
                                      Attribute("related_ground_pin", "VSS")])
    if pin.direction == "input":
        rise, fall = pin.capacitance
        group.attributes += [Attribute("max_transition", number(conditions.max_transition / TIME)),
                             Attribute("capacitance", number((rise + fall) / 2 / CAPACITANCE)),
                             Attribute("rise_capacitance", number(rise / CAPACITANCE)),
                             Attribute("fall_capacitance", number(fall / CAPACITANCE))]
        return group

    group.attributes += [Attribute("function", EscapedString(pin.function)),
                         Attribute("max_capacitance", number(conditions.max_capacitance / CAPACITANCE))]
    slews = [slew / TIME for slew in conditions.slews]
    loads = [load / CAPACITANCE for load in conditions.loads]
    for timing in pin.timings:
        arc = Group("timing", [], [Attribute("related_pin", EscapedString(timing.related)),
                                   Attribute("timing_sense", timing.sense),
                                   Attribute("timing_type", "combinational")])
        arc.groups = [table(kind, DELAY_TEMPLATE, slews, loads, np.asarray(timing.tables[kind]) / TIME)
                      for kind in TIMING_TABLES]
        power = Group("internal_power", [], [Attribute("related_pin", EscapedString(timing.related))])
        power.groups = [table(kind, ENERGY_TEMPLATE, slews, loads, np.asarray(timing.tables[kind]) / ENERGY)
                        for kind in ENERGY_TABLES]
        group.groups += [arc, power]
    return group


def cell_group(cell, conditions):
    group = Group("cell", [cell.name], [Attribute("area", number(cell.area))])
    if cell.leakage:
        group.attributes.append(Attribute("cell_leakage_power",
                                          number(np.mean(list(cell.leakage.values())) / LEAKAGE)))
        for when, watts in cell.leakage.items():
            if when:
                group.groups.append(Group("leakage_power", [], [Attribute("value", number(watts / LEAKAGE)),
                                                                 Attribute("when", EscapedString(when))]))
    group.groups += supply_pins()
    group.groups += [pin_group(pin, conditions) for pin in cell.pins]
    return group


def library(conditions, cells):
    """The library group of one corner."""
    group = Group("library", [conditions.name])
    group.attributes += [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", EscapedString("1ns")),
        Attribute("voltage_unit", EscapedString("1V")),
        Attribute("current_unit", EscapedString("1mA")),
        Attribute("leakage_power_unit", EscapedString("1pW")),
        Attribute("pulling_resistance_unit", EscapedString("1kohm")),
        Attribute("capacitive_load_unit", [1, "pf"]),
    ]
    group.attributes += [Attribute(name, value) for name, value in THRESHOLDS.items()]
    group.attributes += [
        Attribute("slew_derate_from_library", 1),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(conditions.temperature)),
        Attribute("nom_voltage", number(conditions.vdd)),
        Attribute("default_operating_conditions", conditions.name),
        Attribute("voltage_map", ["VDD", number(conditions.vdd)]),
        Attribute("voltage_map", ["VSS", 0]),
    ]
    group.groups.append(Group("operating_conditions", [conditions.name], [
        Attribute("process", 1),
        Attribute("temperature", number(conditions.temperature)),
        Attribute("voltage", number(conditions.vdd))]))
    slews = numbers(slew / TIME for slew in conditions.slews)
    loads = numbers(load / CAPACITANCE for load in conditions.loads)
    for kind, name, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                              ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        group.groups.append(Group(kind, [name], [Attribute("variable_1", first),
                                                 Attribute("variable_2", "total_output_net_capacitance"),
                                                 Attribute("index_1", [EscapedString(slews)]),
                                                 Attribute("index_2", [EscapedString(loads)])]))
    group.groups += [cell_group(cell, conditions) for cell in cells]
    return group


def text(group, comment):
    """The file's text: a comment block, then the group in liberty-parser's own format."""
    lines = comment.strip().splitlines()
    if any("*/" in line for line in lines):
        raise BuildError("a Liberty comment cannot hold */")
    block = ["/*"] + [f" * {line}".rstrip() for line in lines] + [" */"]
    return "\n".join(block) + "\n" + str(group) + "\n"


def write(path, group, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(group, comment))
    return path


# Reading

def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{shown(path)}: the Liberty file does not exist")
    try:
        group = parse_liberty(path.read_text(errors="replace"))
    except LibertyParserError as error:
        raise BuildError(f"{shown(path)}: not valid Liberty: {error}") from None
    if group.group_name != "library" or len(group.args) != 1:
        raise BuildError(f"{shown(path)}: the top group is {group.group_name}, not one library")
    return group


def cell(library_group, name):
    found = [group for group in library_group.get_groups("cell") if group.args and str(group.args[0]) == name]
    if len(found) != 1:
        raise BuildError(f"the library {library_group.args[0]} has {len(found)} cells named {name}")
    return found[0]


def values(group):
    """(index_1, index_2, values) of a table group, as arrays."""
    try:
        arrays = [group.get_array(key) for key in ("index_1", "index_2", "values")]
    except (TypeError, ValueError, AttributeError) as error:
        raise BuildError(f"table {group.group_name}: cannot read its numbers: {error}") from None
    index_1, index_2, found = arrays[0].ravel(), arrays[1].ravel(), arrays[2]
    if found.shape != (len(index_1), len(index_2)):
        raise BuildError(f"table {group.group_name}: {found.shape} values for a {len(index_1)} by {len(index_2)} index")
    return index_1, index_2, found
