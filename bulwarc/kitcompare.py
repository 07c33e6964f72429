"""Our Liberty against the kit's cells of the same drive, by the kit's Liberty and on our own bench, as a markdown report."""

import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, libfile
from .kitcheck import pdk_root

# Liberty files by corner; {corner} stands for the corner's name
OURS = ROOT / "build" / "lib" / "bulwarc_{corner}.lib"
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib")
BENCH = ROOT / "build" / "kitbench" / "kitbench_{corner}.lib"
REPORT = ROOT / "doc" / "reports" / "kit-comparison.md"

# the corner of the tables; the delays of the logic cells are also given at every other corner
TYPICAL = "typ_1p20V_25C"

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
    kit: float                      # from the kit's Liberty
    bench: float                    # from the kit's cells on our bench
    interpolated: bool = False

    @property
    def ratio(self):
        return self.ours / self.kit

    @property
    def bench_ratio(self):
        return self.ours / self.bench


@dataclass
class Libraries:
    """The three Liberty files of one corner."""
    corner: str
    ours: libfile.Library
    kit: libfile.Library
    bench: libfile.Library


LOGIC_ROWS = [("area", "area", "um²", 1.0),
              ("input", "input capacitance ({input})", "fF", 1e15),
              ("cell_rise", "delay, output rising ({input} to {output})", "ps", 1e12),
              ("cell_fall", "delay, output falling ({input} to {output})", "ps", 1e12),
              ("rise_transition", "output slew, rising ({input} to {output})", "ps", 1e12),
              ("fall_transition", "output slew, falling ({input} to {output})", "ps", 1e12),
              ("leakage", "leakage (cell_leakage_power)", "pW", 1e12),
              ("internal", "internal energy, rise plus fall", "fJ", 1e15),
              ("switching", "switching energy, with the load's C V²", "fJ", 1e15)]


def area(library, cell_names):
    return sum(library.number(library.cell(name), "area", f"{library.shown}: {name}") for name in cell_names)


def leakage(library, cell_names):
    return sum(library.number(library.cell(name), "cell_leakage_power", f"{library.shown}: {name}")
               for name in cell_names) * library.leakage


def delays(library, cell_name):
    """(input, output, {kind: (SI value, interpolated)}) of the cell's delay and slew tables at the comparison point."""
    related, output, timing = only_arc(library, cell_name)
    found = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        value, stored = library.table(timing, kind, f"{cell_name} {related} to {output}").at(SLEW, LOAD)
        found[kind] = (value * library.time, not stored)
    return related, output, found


def logic_figures(library, cell_name):
    """(input, output, {key of LOGIC_ROWS: (SI value, interpolated)}) at the comparison point."""
    related, output, found = delays(library, cell_name)
    power = energy_group(library, cell_name, related, output)
    energy, interpolated = 0.0, False
    for kind in ("rise_power", "fall_power"):
        value, stored = library.table(power, kind, f"{cell_name} {related} to {output} internal_power").at(SLEW, LOAD)
        energy += value * library.energy
        interpolated |= not stored
    found["internal"] = (energy, interpolated)
    found["switching"] = (energy + LOAD * library.voltage ** 2, interpolated)
    found["input"] = (capacitance_of(library, cell_name, related), False)
    found["area"] = (area(library, [cell_name]), False)
    found["leakage"] = (leakage(library, [cell_name]), False)
    return related, output, found


def compare_logic(libraries, our_cell, kit_cell):
    related, output, mine = logic_figures(libraries.ours, our_cell)
    kit, bench = (logic_figures(library, kit_cell)[2] for library in (libraries.kit, libraries.bench))
    return [Figure(name.format(input=related, output=output), unit, factor, mine[key][0], kit[key][0],
                   bench[key][0], mine[key][1] or kit[key][1] or bench[key][1])
            for key, name, unit, factor in LOGIC_ROWS]


def compare_summed(libraries, our_cell, kit_cells):
    ours, kit, bench = libraries.ours, libraries.kit, libraries.bench
    return [Figure("area", "um²", 1.0, area(ours, [our_cell]), area(kit, kit_cells), area(bench, kit_cells)),
            Figure("leakage (cell_leakage_power)", "pW", 1e12, leakage(ours, [our_cell]), leakage(kit, kit_cells),
                   leakage(bench, kit_cells))]


def compare_inputs(libraries, our_cell, kit_cell):
    """Area, the capacitance of every input and leakage, for a cell with no arcs (an antenna diode)."""
    ours, kit, bench = libraries.ours, libraries.kit, libraries.bench
    pins = [libfile.text(pin.args[0]) for pin in ours.cell(our_cell).get_groups("pin")]
    rows = [Figure("area", "um²", 1.0, area(ours, [our_cell]), area(kit, [kit_cell]), area(bench, [kit_cell]))]
    rows += [Figure(f"input capacitance ({pin})", "fF", 1e15, capacitance_of(ours, our_cell, pin),
                    capacitance_of(kit, kit_cell, pin), capacitance_of(bench, kit_cell, pin)) for pin in pins]
    rows.append(Figure("leakage (cell_leakage_power)", "pW", 1e12, leakage(ours, [our_cell]), leakage(kit, [kit_cell]),
                       leakage(bench, [kit_cell])))
    return rows


def logic_pairs(library):
    """(our cell, kit cell) of every pair whose cells have arcs."""
    return [(ours, kits[0]) for ours, kits in PAIRS if len(kits) == 1 and library.arcs(ours)]


def compare(libraries):
    """[(our cell, kit cells, figures)] for every pair at one corner."""
    found = []
    for our_cell, kit_cells in PAIRS:
        if len(kit_cells) > 1:
            figures = compare_summed(libraries, our_cell, kit_cells)
        elif libraries.ours.arcs(our_cell):
            figures = compare_logic(libraries, our_cell, kit_cells[0])
        else:
            figures = compare_inputs(libraries, our_cell, kit_cells[0])
        for figure in figures:
            for library, value in ((libraries.kit, figure.kit), (libraries.bench, figure.bench)):
                if value == 0:
                    raise BuildError(f"{library.shown}: the {figure.name} of {' plus '.join(kit_cells)} is zero, "
                                     "so it gives no ratio")
        found.append((our_cell, kit_cells, figures))
    return found


@dataclass
class Delay:
    cell: str
    corner: str
    edge: str                       # rise or fall, of the output
    figure: Figure


def corner_delays(every):
    """The output rising and falling delays of each pair with arcs at every corner."""
    found = []
    for libraries in every:
        for our_cell, kit_cell in logic_pairs(libraries.ours):
            _, _, mine = delays(libraries.ours, our_cell)
            kit, bench = (delays(library, kit_cell)[2] for library in (libraries.kit, libraries.bench))
            for edge in ("rise", "fall"):
                key = f"cell_{edge}"
                figure = Figure(key, "ps", 1e12, mine[key][0], kit[key][0], bench[key][0],
                                mine[key][1] or kit[key][1] or bench[key][1])
                found.append(Delay(our_cell, libraries.corner, edge, figure))
    return found


# Report

def figure_text(value):
    return f"{value:.4g}"


def cell_text(words):
    return words.replace("|", "\\|")


def shown_template(template):
    return libfile.shown(Path(str(template)))


def command(templates, out, run):
    words = ["python3", "-m", "bulwarc.kitcompare", "--ours", shown_template(templates["ours"]),
             "--kit", shown_template(templates["kit"]), "--bench", shown_template(templates["bench"]),
             "--out", libfile.shown(out), "--run", run]
    return " ".join(shlex.quote(word) if not word.startswith("$PDK_ROOT/") else word for word in words)


def same_thresholds(every, family):
    """The thresholds of one family of Liberty files in words, which must be the same at every corner."""
    found = {libraries.corner: thresholds(getattr(libraries, family)) for libraries in every}
    first = next(iter(found.values()))
    for corner, words in found.items():
        if words != first:
            raise BuildError(f"{getattr(every[0], family).shown} and the file of {corner} state different thresholds")
    return first


def typical(every):
    for libraries in every:
        if libraries.corner == TYPICAL:
            return libraries
    raise BuildError(f"the comparison has no Liberty files of the corner {TYPICAL}")


def marked(figure):
    return f"{figure.name} *" if figure.interpolated else figure.name


INTERPOLATED = ("\\* At least one library holds no entry at this point, so the figure is interpolated "
                "linearly in slew and in load between its neighbouring entries.")


def whole(every):
    """Stops unless every file holds its cells of every pair, at every corner."""
    for libraries in every:
        for our_cell, kit_cells in PAIRS:
            libraries.ours.cell(our_cell)
            for name in kit_cells:
                libraries.kit.cell(name)
                libraries.bench.cell(name)


def report(every, templates, out, run):
    """The report's text from the Liberty files of every corner (a list of Libraries), the file name
    templates that they were read from ({"ours", "kit", "bench"}) and the run's words."""
    if not run.strip():
        raise BuildError("--run is empty; name the run that made the report")
    whole(every)
    table_corner = typical(every)
    ours, kit, bench = table_corner.ours, table_corner.kit, table_corner.bench
    pairs = compare(table_corner)
    words = {family: same_thresholds(every, family) for family in ("ours", "kit", "bench")}
    volts = f"{ours.voltage:g} V" if math.isclose(ours.voltage, kit.voltage) else \
        f"{ours.voltage:g} V for ours and {kit.voltage:g} V for the kit's"
    corners = ", ".join(libraries.corner for libraries in every)

    lines = ["# Kit comparison", "",
             "Generated by bulwarc.kitcompare (python3 -m bulwarc.kitcompare); do not edit.", "",
             "This report sets our Liberty beside the kit's standard cells of the same drive. Every ratio is ours "
             "over the kit's, so a ratio above 1 means that our cell is larger, slower or spends more. "
             "Each ratio is given by two methods.", "",
             "| Method | The kit's figures | What the ratio holds |", "| --- | --- | --- |",
             "| Liberty against Liberty | the kit's own Liberty files | the difference of the cells and that of "
             "the two characterisations, since the kit's figures come from its own bench |",
             "| same bench | the kit's cells extracted from the kit's layout by `signoff extract signoff/kitcells.toml` "
             "and characterised by bulwarc.characterise with our decks, index, thresholds and corners "
             "(python3 -m bulwarc.kitbench) | the difference of the cells alone |", "",
             "| Run | |", "| --- | --- |",
             f"| command | `{command(templates, out, run)}` |",
             f"| our Liberty | {shown_template(templates['ours'])} (library {ours.name} at {TYPICAL}) |",
             f"| kit Liberty | {shown_template(templates['kit'])} (library {kit.name} at {TYPICAL}) |",
             f"| same-bench Liberty | {shown_template(templates['bench'])} (library {bench.name} at {TYPICAL}) |",
             f"| corners | {corners} |",
             f"| our thresholds | {words['ours']} |",
             f"| kit thresholds | {words['kit']} |",
             f"| same-bench thresholds | {words['bench']} |",
             f"| run | {cell_text(run)} |", "",
             f"The tables are at {TYPICAL}, and the last one gives the delays of the logic cells at every corner. "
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
        lines += [f"| Figure | Unit | {our_cell} | {against}, kit Liberty | Ratio, Liberty against Liberty | "
                  f"{against}, same bench | Ratio, same bench |", "| --- | --- | --- | --- | --- | --- | --- |"]
        for figure in figures:
            factor = figure.factor
            lines.append(f"| {marked(figure)} | {figure.unit} | {figure_text(figure.ours * factor)} | "
                         f"{figure_text(figure.kit * factor)} | {figure.ratio:.3f} | "
                         f"{figure_text(figure.bench * factor)} | {figure.bench_ratio:.3f} |")
        if any(figure.interpolated for figure in figures):
            lines += ["", INTERPOLATED]
        lines.append("")

    found = corner_delays(every)
    lines += ["## Delays at every corner", "",
              "The delays of the logic cells at the same point, each corner's Liberty against the same corner's.", "",
              "| Cell | Corner | Delay | Ours (ps) | Kit Liberty (ps) | Ratio, Liberty against Liberty | "
              "Same bench (ps) | Ratio, same bench |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for delay in found:
        figure = delay.figure
        name = f"output {'rising' if delay.edge == 'rise' else 'falling'}" + (" *" if figure.interpolated else "")
        lines.append(f"| {delay.cell} | {delay.corner} | {name} | {figure_text(figure.ours * 1e12)} | "
                     f"{figure_text(figure.kit * 1e12)} | {figure.ratio:.3f} | {figure_text(figure.bench * 1e12)} | "
                     f"{figure.bench_ratio:.3f} |")
    if any(delay.figure.interpolated for delay in found):
        lines += ["", INTERPOLATED]
    lines.append("")
    return "\n".join(lines)


def kit_default():
    """The kit's typical Liberty."""
    return pdk_root() / str(KIT_LIBERTY).format(corner=TYPICAL)


def corner_path(template, corner):
    if "{corner}" not in str(template):
        raise BuildError(f"{template}: the file name holds no {{corner}}, so the corners cannot be told apart")
    return Path(str(template).replace("{corner}", corner))


def read_all(templates, corners):
    """Libraries of every corner, each file holding only the cells of the comparison."""
    ours = [name for name, _ in PAIRS]
    kits = [name for _, names in PAIRS for name in names]
    return [Libraries(corner, libfile.read(corner_path(templates["ours"], corner), ours),
                      libfile.read(corner_path(templates["kit"], corner), kits),
                      libfile.read(corner_path(templates["bench"], corner), kits)) for corner in corners]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.kitcompare",
                                     description="Compare our Liberty with the kit's, by the kit's Liberty and on our bench.")
    parser.add_argument("--ours", default=str(OURS), help=f"our Liberty, with {{corner}} for the corner "
                                                          f"(default {libfile.shown(OURS)})")
    parser.add_argument("--kit", help="the kit's Liberty, with {corner} (default: the kit's files under $PDK_ROOT)")
    parser.add_argument("--bench", default=str(BENCH), help=f"the kit's cells from python3 -m bulwarc.kitbench, with "
                                                            f"{{corner}} (default {libfile.shown(BENCH)})")
    parser.add_argument("--out", type=Path, default=REPORT, help=f"the report (default {libfile.shown(REPORT)})")
    parser.add_argument("--run", required=True, help='the run that makes the report, for example "make, commit abc1234"')
    args = parser.parse_args(argv)
    try:
        templates = {"ours": args.ours, "kit": args.kit or str(pdk_root() / KIT_LIBERTY), "bench": args.bench}
        every = read_all(templates, [corner.name for corner in characterise.corners()])
        page = report(every, templates, args.out, args.run)
    except BuildError as error:
        print(f"bulwarc.kitcompare: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(page)
    print(f"wrote {libfile.shown(args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
