"""Our typical Liberty against the kit's cells of the same drive, written as a markdown report."""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, libfile
from .kitcheck import pdk_root

OURS = ROOT / "build" / "lib" / "bulwarc_typ_1p20V_25C.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
REPORT = ROOT / "doc" / "reports" / "kit-comparison.md"

# The comparison point is an entry of the kit's own index for sg13g2_inv_8 and sg13g2_buf_8
SLEW = 18.6e-12
LOAD = 187.2e-15

PAIRS = [("bw_inv_8", ("sg13g2_inv_8",)),
         ("bw_buf_8", ("sg13g2_buf_8",)),
         ("bw_tiehilo", ("sg13g2_tiehi", "sg13g2_tielo")),
         ("bw_antenna", ("sg13g2_antennanp",))]


# Lookups

def only_arc(library, cell_name):
    found = library.arcs(cell_name)
    if len(found) != 1:
        raise BuildError(f"{library.shown}: {cell_name} has {len(found)} timing arcs, and the comparison takes exactly one")
    return found[0]


def energy_group(library, cell_name, related, output):
    groups = [group for one, out, group in library.arcs(cell_name, "internal_power") if (one, out) == (related, output)]
    if len(groups) != 1:
        raise BuildError(f"{library.shown}: {cell_name}/{output} has {len(groups)} internal_power groups "
                         f"related to {related}, and the comparison takes exactly one")
    return groups[0]


def capacitance_of(library, cell_name, pin_name):
    pins = [pin for pin in library.cell(cell_name).get_groups("pin") if libfile.text(pin.args[0]) == pin_name]
    if len(pins) != 1:
        raise BuildError(f"{library.shown}: {cell_name} has no single pin {pin_name}")
    return library.number(pins[0], "capacitance", f"{library.shown}: {cell_name}/{pin_name}") * library.capacitance


def thresholds(library):
    """The delay and slew thresholds in words, for example "delay at 50 %, slew from 20 % to 80 %"."""
    def percent(key):
        rise, fall = (library.number(library.group, f"{key}_{edge}", library.shown) for edge in ("rise", "fall"))
        return f"{rise:g}" if rise == fall else f"{rise:g} (rise) or {fall:g} (fall)"

    inputs, outputs = percent("input_threshold_pct"), percent("output_threshold_pct")
    delay = f"{inputs} %" if inputs == outputs else f"{inputs} % of the input to {outputs} % of the output"
    return (f"delay at {delay}, slew from {percent('slew_lower_threshold_pct')} % "
            f"to {percent('slew_upper_threshold_pct')} %")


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
    related, output, timing = only_arc(library, cell_name)
    where = f"{cell_name} {related} to {output}"
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        value, stored = library.table(timing, kind, where).at(SLEW, LOAD)
        found[kind] = (value * library.time, not stored)

    power = energy_group(library, cell_name, related, output)
    energy, interpolated = 0.0, False
    for kind in ("rise_power", "fall_power"):
        value, stored = library.table(power, kind, f"{where} internal_power").at(SLEW, LOAD)
        energy += value * library.energy
        interpolated |= not stored
    found["internal"] = (energy, interpolated)
    found["switching"] = (energy + LOAD * library.voltage ** 2, interpolated)
    found["input"] = (capacitance_of(library, cell_name, related), False)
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


def compare_inputs(ours, kit, our_cell, kit_cell):
    """Area, the capacitance of every input and leakage, for a cell with no arcs (an antenna diode)."""
    pins = [libfile.text(pin.args[0]) for pin in ours.cell(our_cell).get_groups("pin")]
    rows = [Figure("area", "um²", 1.0, ours.number(ours.cell(our_cell), "area", f"{ours.shown}: {our_cell}"),
                   kit.number(kit.cell(kit_cell), "area", f"{kit.shown}: {kit_cell}"))]
    rows += [Figure(f"input capacitance ({pin})", "fF", 1e15, capacitance_of(ours, our_cell, pin),
                    capacitance_of(kit, kit_cell, pin)) for pin in pins]
    rows.append(Figure("leakage (cell_leakage_power)", "pW", 1e12, leakage(ours, [our_cell]), leakage(kit, [kit_cell])))
    return rows


def compare(ours, kit):
    """[(our cell, kit cells, figures)] for every pair."""
    found = []
    for our_cell, kit_cells in PAIRS:
        if len(kit_cells) > 1:
            figures = compare_summed(ours, kit, our_cell, kit_cells)
        elif ours.arcs(our_cell):
            figures = compare_logic(ours, kit, our_cell, kit_cells[0])
        else:
            figures = compare_inputs(ours, kit, our_cell, kit_cells[0])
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
    words = ["python3", "-m", "bulwarc.kitcompare", "--ours", libfile.shown(ours), "--kit", libfile.shown(kit),
             "--out", libfile.shown(out), "--run", run]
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
             f"| our thresholds | {thresholds(ours)} |",
             f"| kit thresholds | {thresholds(kit)} |",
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
        elif not ours.arcs(our_cell):
            lines += ["An antenna cell has no arcs, so its input capacitance and leakage are compared with its area. "
                      "The kit's cell holds an N and a P diode, ours one N diode of the same area "
                      "(doc/antenna.md).", ""]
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
    parser.add_argument("--ours", type=Path, default=OURS, help=f"our Liberty (default {libfile.shown(OURS)})")
    parser.add_argument("--kit", type=Path, help="the kit's Liberty (default: the typical corner under $PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=REPORT, help=f"the report (default {libfile.shown(REPORT)})")
    parser.add_argument("--run", required=True, help='the run that makes the report, for example "make, commit abc1234"')
    args = parser.parse_args(argv)
    try:
        kit_path = args.kit or kit_default()
        ours = libfile.read(args.ours, [name for name, _ in PAIRS])
        kit = libfile.read(kit_path, [name for _, names in PAIRS for name in names])
        page = report(ours, kit, args.out, args.run)
    except BuildError as error:
        print(f"bulwarc.kitcompare: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(page)
    print(f"wrote {libfile.shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
