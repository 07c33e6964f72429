"""Liberty files: ours written through liberty-parser's data model, and any Liberty read back in SI units."""

import bisect
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser
from liberty.types import Attribute, EscapedString, Group

from . import ROOT, BuildError

# Library units; every figure handed to this module is in SI units
TIME = 1e-9
CAPACITANCE = 1e-12
ENERGY = 1e-12                      # 1 V squared times 1 pF
LEAKAGE = 1e-12

DIGITS = 6

# An input's max_transition is rounded down to this step
SLEW_STEP = 1e-12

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


@dataclass(frozen=True)
class Grid:
    """A slew by load index, written as one delay and one energy template."""
    name: str                       # "7x7" gives the templates delay_7x7 and energy_7x7
    slews: tuple                    # seconds
    loads: tuple                    # farads

    @property
    def delay_template(self):
        return f"delay_{self.name}"

    @property
    def energy_template(self):
        return f"energy_{self.name}"


@dataclass
class Timing:
    related: str
    sense: str                      # positive_unate or negative_unate
    tables: dict                    # TIMING_TABLES and ENERGY_TABLES: slew by load arrays, in seconds and joules
    grid: Grid = None               # None for the library's own grid


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    capacitance: tuple = ()         # (rise, fall) in farads, inputs only
    timings: list = field(default_factory=list)
    max_transition: float = None    # seconds, inputs only; None takes the library's


@dataclass
class Cell:
    name: str
    area: float                     # um2
    pins: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)     # when -> watts; "" for a cell with no inputs
    power: str = "VDD"              # voltage_map name of its VDD pg_pin


@dataclass
class Conditions:
    name: str                       # the library's name, bulwarc_CORNER
    vdd: float
    temperature: float
    grid: Grid
    max_transition: float
    max_capacitance: float          # of outputs with no timing; the others stop at their grid's last load
    supplies: dict = field(default_factory=dict)    # more voltage_map names, in volts (VDDH)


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


def supply_pins(power="VDD"):
    return [Group("pg_pin", ["VDD"], [Attribute("voltage_name", power), Attribute("pg_type", "primary_power")]),
            Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")])]


def pin_group(pin, conditions):
    group = Group("pin", [pin.name], [Attribute("direction", pin.direction),
                                      Attribute("related_power_pin", "VDD"),
                                      Attribute("related_ground_pin", "VSS")])
    if pin.direction == "input":
        rise, fall = pin.capacitance
        limit = conditions.max_transition if pin.max_transition is None else pin.max_transition
        group.attributes += [Attribute("max_transition", number(limit / TIME)),
                             Attribute("capacitance", number((rise + fall) / 2 / CAPACITANCE)),
                             Attribute("rise_capacitance", number(rise / CAPACITANCE)),
                             Attribute("fall_capacitance", number(fall / CAPACITANCE))]
        return group

    used = [timing.grid or conditions.grid for timing in pin.timings]
    heaviest = min((grid.loads[-1] for grid in used), default=conditions.max_capacitance)
    group.attributes += [Attribute("function", EscapedString(pin.function)),
                         Attribute("max_capacitance", number(heaviest / CAPACITANCE))]
    for timing, grid in zip(pin.timings, used):
        slews = [slew / TIME for slew in grid.slews]
        loads = [load / CAPACITANCE for load in grid.loads]
        arc = Group("timing", [], [Attribute("related_pin", EscapedString(timing.related)),
                                   Attribute("timing_sense", timing.sense),
                                   Attribute("timing_type", "combinational")])
        arc.groups = [table(kind, grid.delay_template, slews, loads, np.asarray(timing.tables[kind]) / TIME)
                      for kind in TIMING_TABLES]
        power = Group("internal_power", [], [Attribute("related_pin", EscapedString(timing.related))])
        power.groups = [table(kind, grid.energy_template, slews, loads, np.asarray(timing.tables[kind]) / ENERGY)
                        for kind in ENERGY_TABLES]
        group.groups += [arc, power]
    return group


def slew_limit(slews, transitions, ceiling):
    """The largest input slew, in seconds, up to which every output transition stays at or below ceiling.

    transitions are slew by load arrays over the index slews, in seconds. They are taken as they will be
    written and read linearly between index slews, and the slew is where the first of their columns
    crosses ceiling, rounded down to SLEW_STEP. With no crossing it is ceiling or the last index slew."""
    axis = np.array([number(slew / TIME) for slew in slews])
    top = number(ceiling / TIME)
    columns = [np.vectorize(number)(np.asarray(table, dtype=float) / TIME) for table in transitions]
    if not columns:
        raise BuildError("no output transitions to limit the input slew by")
    for table in columns:
        if table.ndim != 2 or table.shape[0] != len(axis):
            raise BuildError(f"a transition table of shape {table.shape} does not fit {len(axis)} index slews")
    values = np.concatenate(columns, axis=1)
    if np.any(values[0] > top):
        raise BuildError(f"an output transition of {values[0].max():.6g} ns at the least index slew of "
                         f"{axis[0]:.6g} ns is over the library's max_transition of {top:.6g} ns")

    for row in range(len(axis) - 1):
        low, high = values[row], values[row + 1]
        over = high > top
        if not over.any():
            continue
        share = ((top - low[over]) / (high[over] - low[over])).min()
        step = SLEW_STEP / TIME
        limit = number(math.floor((axis[row] + share * (axis[row + 1] - axis[row])) / step) * step)
        # Rounding can leave the floored slew a hair over at an exact crossing, so we step down once more.
        if limit >= axis[0] and worst_at(axis, values, limit) > top:
            limit = number(limit - step)
        if limit < axis[0] or worst_at(axis, values, limit) > top:
            raise BuildError(f"the output transition reaches {top:.6g} ns within {step:g} ns of the least "
                             f"index slew of {axis[0]:.6g} ns")
        return min(limit * TIME, ceiling)
    return min(slews[-1], ceiling)


def worst_at(axis, values, slew):
    """The largest of the columns of values, read linearly at slew as Table.at reads them back."""
    table = Table("", axis * TIME, np.arange(values.shape[1], dtype=float), values)
    return max(table.at(slew * TIME, column)[0] for column in table.loads)


def cell_group(cell, conditions):
    group = Group("cell", [cell.name], [Attribute("area", number(cell.area))])
    if cell.leakage:
        group.attributes.append(Attribute("cell_leakage_power",
                                          number(np.mean(list(cell.leakage.values())) / LEAKAGE)))
        for when, watts in cell.leakage.items():
            if when:
                group.groups.append(Group("leakage_power", [], [Attribute("value", number(watts / LEAKAGE)),
                                                                 Attribute("when", EscapedString(when))]))
    if cell.power != "VDD" and cell.power not in conditions.supplies:
        raise BuildError(f"{cell.name}: its VDD stands at {cell.power}, which the library's voltage_map lacks")
    group.groups += supply_pins(cell.power)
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
        Attribute("default_max_transition", number(conditions.max_transition / TIME)),
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(conditions.temperature)),
        Attribute("nom_voltage", number(conditions.vdd)),
        Attribute("default_operating_conditions", conditions.name),
        Attribute("voltage_map", ["VDD", number(conditions.vdd)]),
        Attribute("voltage_map", ["VSS", 0]),
    ]
    for name, volts in conditions.supplies.items():
        if name in ("VDD", "VSS") or not volts > 0:
            raise BuildError(f"{conditions.name}: cannot map {name} to {volts!r} V")
        group.attributes.append(Attribute("voltage_map", [name, number(volts)]))
    group.groups.append(Group("operating_conditions", [conditions.name], [
        Attribute("process", 1),
        Attribute("temperature", number(conditions.temperature)),
        Attribute("voltage", number(conditions.vdd))]))
    for grid in grids(conditions, cells):
        slews = numbers(slew / TIME for slew in grid.slews)
        loads = numbers(load / CAPACITANCE for load in grid.loads)
        for kind, name, first in (("lu_table_template", grid.delay_template, "input_net_transition"),
                                  ("power_lut_template", grid.energy_template, "input_transition_time")):
            group.groups.append(Group(kind, [name], [Attribute("variable_1", first),
                                                     Attribute("variable_2", "total_output_net_capacitance"),
                                                     Attribute("index_1", [EscapedString(slews)]),
                                                     Attribute("index_2", [EscapedString(loads)])]))
    group.groups += [cell_group(cell, conditions) for cell in cells]
    return group


def grids(conditions, cells):
    """The library's own grid, then every other grid that a timing uses, in the order of first use."""
    found = {conditions.grid.name: conditions.grid}
    for cell in cells:
        for pin in cell.pins:
            for timing in pin.timings:
                grid = timing.grid or conditions.grid
                if found.setdefault(grid.name, grid) != grid:
                    raise BuildError(f"{cell.name}/{pin.name}: two different indexes are both named {grid.name}")
    return list(found.values())


def file_text(group, comment):
    """The file's text: a comment block, then the group in liberty-parser's own format."""
    lines = comment.strip().splitlines()
    if any("*/" in line for line in lines):
        raise BuildError("a Liberty comment cannot hold */")
    block = ["/*"] + [f" * {line}".rstrip() for line in lines] + [" */"]
    return "\n".join(block) + "\n" + str(group) + "\n"


def write(path, group, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(file_text(group, comment))
    return path


# Reading

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        pass
    root = os.environ.get("PDK_ROOT")
    if root and path.resolve().is_relative_to(Path(root).resolve()):
        return f"$PDK_ROOT/{path.resolve().relative_to(Path(root).resolve())}"
    return str(path)


def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def scale(written, unit, where):
    """SI value of a Liberty unit such as "1ns" or "1pf"; unit is the base letter (s, F, W, V)."""
    found = re.fullmatch(rf"\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*([fpnumk]?)(?i:{unit})\s*", written)
    if not found:
        raise BuildError(f"{where}: {written!r} is not a unit of {unit}")
    return float(found[1]) * PREFIXES[found[2]]


@dataclass
class Table:
    """One lookup table with its slew axis first (SI units: seconds, farads, and the table's own values)."""
    where: str
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def position(self, axis, value, name):
        for index, point in enumerate(axis):
            if math.isclose(point, value, rel_tol=1e-6):
                return index, True
        if not axis[0] < value < axis[-1]:
            raise BuildError(f"{self.where}: {name} {value:.6g} lies outside the index "
                             f"({axis[0]:.6g} to {axis[-1]:.6g})")
        return bisect.bisect(list(axis), value) - 1, False

    def entry(self, slew, load):
        """The value stored at exactly this slew and load."""
        row, on_slew = self.position(self.slews, slew, "slew")
        column, on_load = self.position(self.loads, load, "load")
        if not (on_slew and on_load):
            raise BuildError(f"{self.where}: the index holds no entry at slew {slew:.6g} s and load {load:.6g} F")
        return float(self.values[row, column])

    def at(self, slew, load):
        """(value, True when it is a stored entry), linear in slew and in load between entries."""
        row, on_slew = self.position(self.slews, slew, "slew")
        column, on_load = self.position(self.loads, load, "load")
        below, above = (row, row) if on_slew else (row, row + 1)
        left, right = (column, column) if on_load else (column, column + 1)
        across = 0.0 if on_slew else (slew - self.slews[below]) / (self.slews[above] - self.slews[below])
        up = 0.0 if on_load else (load - self.loads[left]) / (self.loads[right] - self.loads[left])
        values = self.values
        value = ((1 - across) * ((1 - up) * values[below, left] + up * values[below, right])
                 + across * ((1 - up) * values[above, left] + up * values[above, right]))
        return float(value), on_slew and on_load


class Library:
    """A parsed Liberty file, with its units in SI and strict lookups that stop on anything missing."""

    def __init__(self, path, group):
        self.path = Path(path)
        self.group = group
        self.name = text(group.args[0]) if group.args else "(unnamed)"
        self.cells = {}
        for cell in group.get_groups("cell"):
            name = text(cell.args[0]) if cell.args else ""
            if name in self.cells:
                raise BuildError(f"{self.shown}: cell {name} appears twice")
            self.cells[name] = cell
        self.templates = {text(one.args[0]): one for kind in ("lu_table_template", "power_lut_template")
                          for one in group.get_groups(kind) if one.args}

        self.time = scale(self.word(group, "time_unit", self.shown), "s", f"{self.shown}: time_unit")
        self.leakage = scale(self.word(group, "leakage_power_unit", self.shown), "W", f"{self.shown}: leakage_power_unit")
        self.volt = scale(self.word(group, "voltage_unit", self.shown), "V", f"{self.shown}: voltage_unit")
        load_unit = self.single(group, "capacitive_load_unit", self.shown)
        if not isinstance(load_unit, list) or len(load_unit) != 2:
            raise BuildError(f"{self.shown}: capacitive_load_unit is missing or not (number, unit)")
        count = self.real(load_unit[0], f"{self.shown}: capacitive_load_unit")
        self.capacitance = count * scale(f"1{text(load_unit[1])}", "F", f"{self.shown}: capacitive_load_unit")

        # Liberty keeps internal energy in capacitance units times voltage units squared
        self.energy = self.capacitance * self.volt ** 2
        self.voltage = self.number(group, "nom_voltage", self.shown) * self.volt

    @property
    def shown(self):
        return shown(self.path)

    # attributes

    @staticmethod
    def real(value, where):
        if isinstance(value, EscapedString):
            value = value.value
        if isinstance(value, str):
            try:
                value = float(value)
            except ValueError:
                raise BuildError(f"{where}: {value!r} is not a number") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BuildError(f"{where}: {value!r} is not a number")
        return float(value)

    @staticmethod
    def single(group, key, where):
        """The attribute's value, or None when it is absent."""
        found = group.get_attributes(key)
        if len(found) > 1:
            raise BuildError(f"{where}: {key} is given {len(found)} times")
        return found[0] if found else None

    def number(self, group, key, where):
        found = self.single(group, key, where)
        if found is None:
            raise BuildError(f"{where}: no {key}")
        return self.real(found, f"{where}: {key}")

    def word(self, group, key, where):
        found = self.single(group, key, where)
        if found is None or not text(found).strip():
            raise BuildError(f"{where}: {key} is missing or empty")
        return text(found).strip()

    # groups

    def cell(self, name):
        if name not in self.cells:
            raise BuildError(f"{self.shown}: no cell {name}")
        return self.cells[name]

    def pins(self, cell_name, direction):
        cell = self.cell(cell_name)
        return [pin for pin in cell.get_groups("pin")
                if text(self.single(pin, "direction", f"{self.shown}: {cell_name}") or "").strip() == direction]

    def arcs(self, cell_name, kind="timing"):
        """(input, output, group) for every timing or internal_power group on the cell's outputs, in file order."""
        found = []
        for pin in self.pins(cell_name, "output"):
            output = text(pin.args[0])
            for group in pin.get_groups(kind):
                related = text(self.single(group, "related_pin", f"{self.shown}: {cell_name}/{output}") or "").split()
                if not related:
                    raise BuildError(f"{self.shown}: {cell_name}/{output} has a {kind} group without related_pin")
                found += [(name, output, group) for name in related]
        return found

    def table(self, parent, kind, where):
        """The table of this kind in a timing or internal_power group, slew first, in SI axes."""
        where = f"{self.shown}: {where} {kind}"
        found = parent.get_groups(kind)
        if len(found) != 1:
            raise BuildError(f"{where}: {'missing' if not found else 'given more than once'}")
        group = found[0]
        template_name = text(group.args[0]) if group.args else ""
        template = self.templates.get(template_name)
        if template is None:
            raise BuildError(f"{where}: no template {template_name!r} in the library")

        variables = [self.word(template, f"variable_{index}", f"{self.shown}: template {template_name}")
                     for index in (1, 2)]
        names = ["slew" if variable in SLEW_AXES else "load" if variable in LOAD_AXES else "" for variable in variables]
        if sorted(names) != ["load", "slew"]:
            raise BuildError(f"{where}: template {template_name} indexes {' and '.join(variables)}, "
                             "which are not a slew and a load")
        axes = {}
        for index, name in enumerate(names, 1):
            key = f"index_{index}"
            source = group if key in group else template
            written = self.row(self.single(source, key, where), f"{where} {key}")
            axes[name] = written * (self.time if name == "slew" else self.capacitance)

        rows = [self.row([line], f"{where} values") for line in self.single(group, "values", where) or []]
        first, second = (len(axes[name]) for name in names)
        if len(rows) != first or any(len(row) != second for row in rows):
            lengths = "/".join(sorted({str(len(row)) for row in rows})) or "no"
            raise BuildError(f"{where}: the values are {len(rows)} rows of {lengths} entries, "
                             f"which do not fill the {first} by {second} index")
        values = np.array(rows)
        if names[0] == "load":
            values = values.T
        for name, axis in axes.items():
            if np.any(np.diff(axis) <= 0):
                raise BuildError(f"{where}: the {name} index does not rise")
        return Table(where, axes["slew"], axes["load"], values)

    def row(self, written, where):
        if not isinstance(written, list) or len(written) != 1:
            raise BuildError(f"{where}: missing or not one quoted list")
        words = [word.strip() for word in text(written[0]).replace("\\\n", "").split(",")]
        return np.array([self.real(word, where) for word in words])


def read(path, cells=None):
    """The Liberty file as a Library, keeping only the named cells when cells is given (the kit's file is large)."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{shown(path)}: the Liberty file does not exist")
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: text(name) in wanted)
    try:
        group = parser.parse_liberty(path.read_text(errors="replace"))
    except Exception as error:
        # liberty-parser raises plain exceptions and assertions alike on bad input
        raise BuildError(f"{shown(path)}: not readable Liberty: {error}") from None
    if group.group_name != "library" or len(group.args) != 1:
        raise BuildError(f"{shown(path)}: the top group is {group.group_name}, not one library")
    return Library(path, group)


def output_slews(library, cell_name):
    """{input: (its max_transition, the worst output transition there)} in seconds, read back from a
    Liberty file. Each transition table of the input's arcs is read linearly at the input's max_transition,
    at every load and in either edge, and it stops where one is over the default_max_transition."""
    where = f"{library.shown}: {cell_name}"
    ceiling = library.number(library.group, "default_max_transition", library.shown) * library.time
    arcs = library.arcs(cell_name)
    found = {}
    for pin in library.pins(cell_name, "input"):
        name = text(pin.args[0])
        limit = library.number(pin, "max_transition", f"{where}/{name}") * library.time
        worst = None
        for related, output, timing in arcs:
            if related != name:
                continue
            for kind in ("rise_transition", "fall_transition"):
                table = library.table(timing, kind, f"{cell_name} {name} to {output}")
                for load in table.loads:
                    value = table.at(limit, load)[0] * library.time
                    if value > ceiling:
                        raise BuildError(f"{table.where}: {value / library.time:.6g} at slew "
                                         f"{limit / library.time:.6g} and load {load / library.capacitance:.6g} "
                                         f"is over the default_max_transition of {ceiling / library.time:.6g}")
                    worst = value if worst is None else max(worst, value)
        if worst is None:
            raise BuildError(f"{where}/{name}: no output transition is related to this input")
        found[name] = (limit, worst)
    if not found:
        raise BuildError(f"{where}: no input pins")
    return found
