"""Our typical Liberty against the kit's cells of the same drive, written as a markdown report."""

import argparse
import bisect
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser
from liberty.types import EscapedString

from . import ROOT, BuildError
from .kitcheck import pdk_root

OURS = ROOT / "build" / "lib" / "bulwarc_typ_1p20V_25C.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
REPORT = ROOT / "doc" / "reports" / "kit-comparison.md"

# The comparison point is an entry of the kit's own index for sg13g2_inv_8 and sg13g2_buf_8
SLEW = 18.6e-12
LOAD = 187.2e-15

PAIRS = [("bw_inv_8", ("sg13g2_inv_8",)),
         ("bw_buf_8", ("sg13g2_buf_8",)),
         ("bw_tiehilo", ("sg13g2_tiehi", "sg13g2_tielo"))]

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)


# Liberty reading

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

    def thresholds(self):
        """The delay and slew thresholds in words, for example "delay at 50 %, slew from 20 % to 80 %"."""
        def percent(key):
            rise, fall = (self.number(self.group, f"{key}_{edge}", self.shown) for edge in ("rise", "fall"))
            return f"{rise:g}" if rise == fall else f"{rise:g} (rise) or {fall:g} (fall)"

        inputs, outputs = percent("input_threshold_pct"), percent("output_threshold_pct")
        delay = f"{inputs} %" if inputs == outputs else f"{inputs} % of the input to {outputs} % of the output"
        return (f"delay at {delay}, slew from {percent('slew_lower_threshold_pct')} % "
                f"to {percent('slew_upper_threshold_pct')} %")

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

    def arcs(self, cell_name):
        """(input, output, timing group) for every timing arc of the cell, in file order."""
        found = []
        for pin in self.pins(cell_name, "output"):
            output = text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = text(self.single(timing, "related_pin", f"{self.shown}: {cell_name}/{output}") or "").split()
                if not related:
                    raise BuildError(f"{self.shown}: {cell_name}/{output} has a timing group without related_pin")
                found += [(name, output, timing) for name in related]
        return found

    def only_arc(self, cell_name):
        found = self.arcs(cell_name)
        if len(found) != 1:
            raise BuildError(f"{self.shown}: {cell_name} has {len(found)} timing arcs, and the comparison takes exactly one")
        return found[0]

    def capacitance_of(self, cell_name, pin_name):
        pins = [pin for pin in self.cell(cell_name).get_groups("pin") if text(pin.args[0]) == pin_name]
        if len(pins) != 1:
            raise BuildError(f"{self.shown}: {cell_name} has no single pin {pin_name}")
        return self.number(pins[0], "capacitance", f"{self.shown}: {cell_name}/{pin_name}") * self.capacitance

    def energy_group(self, cell_name, related, output):
        pin = [pin for pin in self.pins(cell_name, "output") if text(pin.args[0]) == output][0]
        groups = [group for group in pin.get_groups("internal_power")
                  if related in text(self.single(group, "related_pin", f"{self.shown}: {cell_name}/{output}") or "").split()]
        if len(groups) != 1:
            raise BuildError(f"{self.shown}: {cell_name}/{output} has {len(groups)} internal_power groups "
                             f"related to {related}, and the comparison takes exactly one")
        return groups[0]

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
        axes = {}
        for index, variable in enumerate(variables, 1):
            key = f"index_{index}"
            source = group if key in group else template
            values = self.row(self.single(source, key, where), f"{where} {key}")
            if variable in SLEW_AXES:
                axes["slew"] = values * self.time
            elif variable in LOAD_AXES:
                axes["load"] = values * self.capacitance
            else:
                raise BuildError(f"{where}: template {template_name} has variable {variable}, neither slew nor load")
        if set(axes) != {"slew", "load"}:
            raise BuildError(f"{where}: template {template_name} does not index slew and load")

        rows = [self.row([line], f"{where} values") for line in self.single(group, "values", where) or []]
        first, second = (len(axes["slew"]), len(axes["load"]))[::-1 if variables[0] in LOAD_AXES else 1]
        if len(rows) != first or any(len(row) != second for row in rows):
            raise BuildError(f"{where}: the values are {len(rows)} rows of {'/'.join(sorted({str(len(row)) for row in rows})) or 'no'} "
                             f"entries, and the index needs {first} rows of {second}")
        values = np.array(rows)
        if variables[0] in LOAD_AXES:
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


def read(path, cells=None):
    """Parse a Liberty file, keeping only the named cells when cells is given (the kit's file is large)."""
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
    if group.group_name != "library":
        raise BuildError(f"{shown(path)}: the top group is {group.group_name}, not library")
    return Library(path, group)


# Figures

@dataclass
class Figure:
    name: str
    unit: str
    factor: float                   # SI to the unit shown
    ours: float
    kit: float
    interpolated: bool = False

    @property
    def ratio(self):
        return self.ours / self.kit


def timing_figures(library, cell_name):
    """(input, output, {figure: (SI value, interpolated)}) at the comparison point."""
    related, output, timing = library.only_arc(cell_name)
    where = f"{cell_name} {related} to {output}"
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        value, stored = library.table(timing, kind, where).at(SLEW, LOAD)
        found[kind] = (value * library.time, not stored)

    power = library.energy_group(cell_name, related, output)
    energy, interpolated = 0.0, False
    for kind in ("rise_power", "fall_power"):
        value, stored = library.table(power, kind, f"{where} internal_power").at(SLEW, LOAD)
        energy += value * library.energy
        interpolated |= not stored
    found["internal"] = (energy, interpolated)
    found["switching"] = (energy + LOAD * library.voltage ** 2, interpolated)
    found["input"] = (library.capacitance_of(cell_name, related), False)
    return related, output, found


def compare_logic(ours, kit, our_cell, kit_cell):
    related, output, mine = timing_figures(ours, our_cell)
    _, _, theirs = timing_figures(kit, kit_cell)
    rows = [("area", "um²", 1.0, ours.number(ours.cell(our_cell), "area", f"{ours.shown}: {our_cell}"),
             kit.number(kit.cell(kit_cell), "area", f"{kit.shown}: {kit_cell}"), False),
            (f"input capacitance ({related})", "fF", 1e15, *pair(mine, theirs, "input"))]
    for kind, name in (("cell_rise", "delay, output rising"), ("cell_fall", "delay, output falling"),
                       ("rise_transition", "output slew, rising"), ("fall_transition", "output slew, falling")):
        rows.append((f"{name} ({related} to {output})", "ps", 1e12, *pair(mine, theirs, kind)))
    rows += [("leakage (cell_leakage_power)", "pW", 1e12, leakage(ours, [our_cell]), leakage(kit, [kit_cell]), False),
             ("internal energy, rise plus fall", "fJ", 1e15, *pair(mine, theirs, "internal")),
             ("switching energy, with the load's C V²", "fJ", 1e15, *pair(mine, theirs, "switching"))]
    return [Figure(*row) for row in rows]


def pair(mine, theirs, key):
    return mine[key][0], theirs[key][0], mine[key][1] or theirs[key][1]


def leakage(library, cell_names):
    return sum(library.number(library.cell(name), "cell_leakage_power", f"{library.shown}: {name}")
               for name in cell_names) * library.leakage


def compare_summed(ours, kit, our_cell, kit_cells):
    area = sum(kit.number(kit.cell(name), "area", f"{kit.shown}: {name}") for name in kit_cells)
    return [Figure("area", "um²", 1.0, ours.number(ours.cell(our_cell), "area", f"{ours.shown}: {our_cell}"), area),
            Figure("leakage (cell_leakage_power)", "pW", 1e12, leakage(ours, [our_cell]), leakage(kit, kit_cells))]


def compare(ours, kit):
    """[(our cell, kit cells, figures)] for every pair."""
    found = []
    for our_cell, kit_cells in PAIRS:
        if len(kit_cells) == 1:
            figures = compare_logic(ours, kit, our_cell, kit_cells[0])
        else:
            figures = compare_summed(ours, kit, our_cell, kit_cells)
        for figure in figures:
            if figure.kit == 0:
                raise BuildError(f"{kit.shown}: the {figure.name} of {' plus '.join(kit_cells)} is zero, "
                                 "so it gives no ratio")
        found.append((our_cell, kit_cells, figures))
    return found


# Report

def figure_text(value):
    return f"{value:.4g}"


def cell_text(words):
    return words.replace("|", "\\|")


def command(ours, kit, out, run):
    words = ["python3", "-m", "bulwarc.kitcompare", "--ours", shown(ours), "--kit", shown(kit),
             "--out", shown(out), "--run", run]
    return " ".join(shlex.quote(word) if not word.startswith("$PDK_ROOT/") else word for word in words)


def report(ours, kit, out, run):
    if not run.strip():
        raise BuildError("--run is empty; name the run that made the report")
    pairs = compare(ours, kit)
    volts = f"{ours.voltage:g} V" if math.isclose(ours.voltage, kit.voltage) else \
        f"{ours.voltage:g} V for ours and {kit.voltage:g} V for the kit's"

    lines = ["# Kit comparison", "",
             "Generated by bulwarc.kitcompare (python3 -m bulwarc.kitcompare); do not edit.", "",
             "This report sets our typical Liberty beside the kit's standard cells of the same drive. "
             "Every ratio is ours over the kit's, so a ratio above 1 means that our cell is larger, slower "
             "or spends more.", "",
             "| Run | |", "| --- | --- |",
             f"| command | `{command(ours.path, kit.path, out, run)}` |",
             f"| our Liberty | {ours.shown} (library {ours.name}) |",
             f"| kit Liberty | {kit.shown} (library {kit.name}) |",
             f"| our thresholds | {ours.thresholds()} |",
             f"| kit thresholds | {kit.thresholds()} |",
             f"| run | {cell_text(run)} |", "",
             f"Delays, slews and energies are read at an input slew of {SLEW * 1e12:g} ps and a load of "
             f"{LOAD * 1e15:g} fF, which is an entry of the kit's own index for sg13g2_inv_8 and sg13g2_buf_8. "
             "Each library's delays and slews are measured at its own thresholds, given above. "
             "The internal energy is the arc's rise_power plus fall_power at that point. The switching energy "
             f"adds the C V² that the supply gives to charge the load once per cycle, at nom_voltage ({volts}).", ""]

    for our_cell, kit_cells, figures in pairs:
        against = " plus ".join(kit_cells)
        lines += [f"## {our_cell} against {against}", ""]
        if len(kit_cells) > 1:
            lines += ["The kit has a separate cell for each tie level, so their area and leakage are summed. "
                      "A tie cell has no arcs.", ""]
        lines += [f"| Figure | Unit | {our_cell} | {against} | Ratio |", "| --- | --- | --- | --- | --- |"]
        for figure in figures:
            mark = " *" if figure.interpolated else ""
            lines.append(f"| {figure.name}{mark} | {figure.unit} | {figure_text(figure.ours * figure.factor)} | "
                         f"{figure_text(figure.kit * figure.factor)} | {figure.ratio:.3f} |")
        if any(figure.interpolated for figure in figures):
            lines += ["", "\\* At least one library holds no entry at this point, so the figure is interpolated "
                      "linearly in slew and in load between its neighbouring entries."]
        lines.append("")
    return "\n".join(lines)


def kit_default():
    return pdk_root() / KIT_LIBERTY


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.kitcompare",
                                     description="Compare our typical Liberty with the kit's.")
    parser.add_argument("--ours", type=Path, default=OURS, help=f"our Liberty (default {shown(OURS)})")
    parser.add_argument("--kit", type=Path, help="the kit's Liberty (default: the typical corner under $PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=REPORT, help=f"the report (default {shown(REPORT)})")
    parser.add_argument("--run", required=True, help='the run that makes the report, for example "make, commit abc1234"')
    args = parser.parse_args(argv)
    try:
        kit_path = args.kit or kit_default()
        ours = read(args.ours, [name for name, _ in PAIRS])
        kit = read(kit_path, [name for _, names in PAIRS for name in names])
        page = report(ours, kit, args.out, args.run)
    except BuildError as error:
        print(f"bulwarc.kitcompare: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(page)
    print(f"wrote {shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
