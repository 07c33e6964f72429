"""Pin access: on-grid Via1 landings in each signal pin, at the cell's worst placement on the platform's tracks."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, BuildError
from .. import rules as rule_table
from ..libfile import shown
from ..views import nanometres, read_lef
from . import openroad

LAYERS = ("Metal1", "Metal2")
ENCLOSURES = {"Metal1": ("V1.c1", "V1.c"), "Metal2": ("M2.c1", "M2.c")}
CUT = "V1.a"
FEWEST = 2

TECH_LEF = "bulwarc_tech.lef"
LEF_DIR = ROOT / "build" / "lef"
REPORT = ROOT / "build" / "reports" / "access.md"
PLATFORM = Path("platforms") / "ihp-sg13g2"

# The floorplan snaps the core's lower edge up to a whole number of row heights, and the first row is N.
# A core margin of up to one row height puts that row at 7.56 um, which gives the Metal1 y offsets of
# 0.12 and 0.36 um that the row template is drawn for.
CORE_ROW = 1

# OpenROAD's names of the DEF orientations
OPENROAD_ORIENT = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}
ROUTING_LAYERS = "Metal2-Metal5"
COMPARED_CELL = "bw_inv_8"
COMPARED_ROWS = (0, 3)
SCRIPT = Path(__file__).with_name("access_openroad.py")


def microns(value):
    return f"{value / 1000:g}"


# Tracks

@dataclass(frozen=True)
class Tracks:
    layer: str
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


TRACK_OPTIONS = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BuildError("FLOW_HOME is not set, so the platform's make_tracks.tcl cannot be found")
    return Path(home)


def platform_tracks():
    return flow_home() / PLATFORM / "make_tracks.tcl"


def read_tracks(path, layers=LAYERS):
    """{layer: Tracks} from a make_tracks.tcl, which must hold every layer named."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: the track file does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        options = dict(zip(words[2::2], words[3::2]))
        if (words[0] != "make_tracks" or len(words) != 2 + 2 * len(TRACK_OPTIONS)
                or sorted(options) != sorted(TRACK_OPTIONS)):
            raise BuildError(f"{where}: cannot read {line.strip()!r}")
        values = [nanometres(options[option], where) for option in TRACK_OPTIONS]
        if values[1] <= 0 or values[3] <= 0 or values[0] < 0 or values[2] < 0:
            raise BuildError(f"{where}: pitches must be positive and offsets not negative")
        if words[1] in found:
            raise BuildError(f"{where}: tracks of {words[1]} are made twice")
        found[words[1]] = Tracks(words[1], *values)
    missing = [layer for layer in layers if layer not in found]
    if missing:
        raise BuildError(f"{path}: no tracks for {', '.join(missing)}")
    return found


# LEF

def read_cells(lef_dir, site_name):
    """The site and every cell of a LEF folder (the SITE in bulwarc_tech.lef, one macro in each other file)."""
    lef_dir = Path(lef_dir)
    sites, _ = read_lef(lef_dir / TECH_LEF)
    if site_name not in sites:
        raise BuildError(f"{lef_dir / TECH_LEF}: no SITE {site_name}")
    site = sites[site_name]
    cells = []
    for path in sorted(lef_dir.glob("*.lef")):
        if path.name == TECH_LEF:
            continue
        _, found = read_lef(path)
        if not found:
            raise BuildError(f"{path}: no MACRO")
        cells += [check_cell(cell, site) for cell in found.values()]
    if not cells:
        raise BuildError(f"{lef_dir}: no cell LEF")
    return site, cells


def check_cell(cell, site):
    if cell.site != site.name:
        raise BuildError(f"{cell.path}: {cell.name} is on SITE {cell.site}, not {site.name}")
    if cell.height != site.height or cell.width % site.width:
        raise BuildError(f"{cell.path}: {cell.name} is {microns(cell.width)} by {microns(cell.height)} um, "
                         f"not whole sites of {microns(site.width)} by {microns(site.height)} um")
    for pin in cell.signal_pins:
        if not pin.shapes:
            raise BuildError(f"{cell.path}: pin {pin.name} of {cell.name} has no shape")
        if not any(layer in pin.shapes for layer in LAYERS):
            raise BuildError(f"{cell.path}: pin {pin.name} of {cell.name} has no shape on "
                             f"{' or '.join(LAYERS)} (only {', '.join(sorted(pin.shapes))})")
    return cell


# Landings

def landings(table=None):
    """{layer: [(width, height), ...]} in nm: the Via1 cut with the layer's enclosure, either way round.

    The kit asks for the larger enclosure on two opposite sides only, so the landing is long one way and
    short the other, as the platform's technology LEF draws its Via1 vias.
    """
    table = table or rule_table.load()
    cut = table.nm(CUT)
    found = {}
    for layer, (ends, sides) in ENCLOSURES.items():
        long, short = cut + 2 * table.nm(ends), cut + 2 * table.nm(sides)
        found[layer] = [(long, short), (short, long)]
    return found


# Geometry

def covered(box, rects):
    """True when the closed box lies inside the union of the closed rectangles; a box may be a point."""
    x0, y0, x1, y1 = box
    near = [rect for rect in rects if rect[0] <= x1 and rect[2] >= x0 and rect[1] <= y1 and rect[3] >= y0]
    cuts = sorted({x0, x1} | {edge for rect in near for edge in (rect[0], rect[2]) if x0 < edge < x1})
    slabs = list(zip(cuts, cuts[1:])) or [(x0, x0)]
    for left, right in slabs:
        reach = None
        for bottom, top in sorted((rect[1], rect[3]) for rect in near if rect[0] <= left and rect[2] >= right):
            if bottom > (y0 if reach is None else reach):
                break
            reach = top if reach is None else max(reach, top)
        if reach is None or reach < y1:
            return False
    return True


def on_grid(phase, pitch, low, high):
    """Positions phase + k * pitch from low to high."""
    first = low + (phase - low) % pitch
    return range(first, high + 1, pitch)


def points(rects, xs_phase, ys_phase, sizes):
    """Grid points at which one of the landing sizes, centred there, lies inside the rectangles.

    xs_phase and ys_phase are (phase, pitch) pairs in the cell's coordinates. Work is done at twice the
    scale so that an odd landing size keeps its centre on the grid.
    """
    doubled = [tuple(2 * value for value in rect) for rect in rects]
    low_x, high_x = min(rect[0] for rect in rects), max(rect[2] for rect in rects)
    low_y, high_y = min(rect[1] for rect in rects), max(rect[3] for rect in rects)
    found = []
    for x in on_grid(*xs_phase, low_x, high_x):
        for y in on_grid(*ys_phase, low_y, high_y):
            if any(covered((2 * x - width, 2 * y - height, 2 * x + width, 2 * y + height), doubled)
                   for width, height in sizes):
                found.append((x, y))
    return found


# Placements

@dataclass(frozen=True)
class Placement:
    """The cell's bounding box at (x, y) from the die origin, in nm, with a DEF orientation."""

    x: int
    y: int
    orient: str
    column: int
    row: int

    @property
    def mirrored(self):
        return self.orient in ("FN", "S")

    @property
    def flipped(self):
        return self.orient in ("FS", "S")

    def label(self):
        return f"column {self.column}, row {self.row}, {self.orient}"

    def phases(self, tracks, cell):
        """((x phase, x pitch), (y phase, y pitch)) of a layer's tracks in the cell's coordinates."""
        if self.mirrored:
            x_phase = (self.x + cell.width - tracks.x_offset) % tracks.x_pitch
        else:
            x_phase = (tracks.x_offset - self.x) % tracks.x_pitch
        if self.flipped:
            y_phase = (self.y + cell.height - tracks.y_offset) % tracks.y_pitch
        else:
            y_phase = (tracks.y_offset - self.y) % tracks.y_pitch
        return (x_phase, tracks.x_pitch), (y_phase, tracks.y_pitch)


def period(step, pitches):
    """Steps after which every pitch is back in phase."""
    return math.lcm(*(pitch // math.gcd(step, pitch) for pitch in pitches))


def placement_at(site, x, y, mirrored, core_row=CORE_ROW):
    """The placement of a cell whose box is at (x, y), in the orientation its row gives."""
    row = y // site.height - core_row
    if x % site.width or y % site.height or row < 0:
        raise BuildError(f"({microns(x)}, {microns(y)}) um is not on a site of a row of the core")
    orient = ("S" if mirrored else "FS") if row % 2 else ("FN" if mirrored else "N")
    return Placement(x, y, orient, x // site.width, row)


def placements(site, tracks, core_row=CORE_ROW):
    """Every placement until the phases repeat: columns from the die origin, rows from the core's first row.

    Rows alternate N and FS from the first, as the floorplan makes them, and a cell may be mirrored about
    y in either, so a row pair holds N, FN, FS and S.
    """
    layers = [tracks[layer] for layer in LAYERS]
    columns = period(site.width, [layer.x_pitch for layer in layers])
    rows = math.lcm(2, period(site.height, [layer.y_pitch for layer in layers]))
    return [placement_at(site, column * site.width, (core_row + row) * site.height, mirrored, core_row)
            for row in range(rows) for column in range(columns) for mirrored in (False, True)]


# Counting

def count(pin, cell, placement, tracks, sizes):
    total = 0
    for layer in LAYERS:
        if layer in pin.shapes:
            total += len(points(pin.shapes[layer], *placement.phases(tracks[layer], cell), sizes[layer]))
    return total


def least(counts):
    """(placement, count) of the smallest count, the first of equal ones."""
    best = None
    for placement, number in counts:
        if best is None or number < best[1]:
            best = (placement, number)
    if best is None:
        raise BuildError("no placement to count at")
    return best


@dataclass
class PinResult:
    cell: str
    pin: str
    layers: list
    least: int
    at: Placement
    greatest: int

    @property
    def passed(self):
        return self.least >= FEWEST


def check(cells, site, tracks, sizes, core_row=CORE_ROW):
    where = placements(site, tracks, core_row)
    results = []
    for cell in cells:
        for pin in cell.signal_pins:
            counts = [(placement, count(pin, cell, placement, tracks, sizes)) for placement in where]
            at, number = least(counts)
            results.append(PinResult(cell.name, pin.name, [layer for layer in LAYERS if layer in pin.shapes],
                                     number, at, max(value for _, value in counts)))
    return results


# OpenROAD comparison

@dataclass
class Compared:
    instance: str
    placement: Placement
    pin: str
    ours: int
    openroad: list
    on_its_grid: list
    fitting: list

    @property
    def dropped(self):
        """Points of its grid inside the pin that OpenROAD did not keep."""
        return sorted(set(self.on_its_grid) - set(self.openroad))

    @property
    def extra(self):
        """Points OpenROAD kept that are not on its grid inside the pin."""
        return sorted(set(self.openroad) - set(self.on_its_grid))

    @property
    def dropped_with_landing(self):
        """Dropped points at which a Metal2 landing would lie inside the pin."""
        return [point for point in self.dropped if point in self.fitting]


def column_step(sites, columns):
    """Sites from one instance to the next: at least the cell and one free site, and coprime with the column
    period, so that the instances of a row fall on every column phase."""
    if sites < 1 or columns < 1:
        raise BuildError(f"no column step for a cell of {sites} sites and a period of {columns} columns")
    step = sites + 1
    while math.gcd(step, columns) != 1:
        step += 1
    return step


def comparison_layout(site, cell, tracks, core_row=CORE_ROW):
    """{instance: Placement}: the cell at every column phase, unmirrored and mirrored, in each compared row."""
    columns = period(site.width, [tracks[layer].x_pitch for layer in LAYERS])
    step = column_step(cell.width // site.width, columns)
    layout = {}
    for row in COMPARED_ROWS:
        for index in range(2 * columns):
            column = 1 + step * index
            y = (core_row + row) * site.height
            layout[f"r{row}_{index}"] = placement_at(site, column * site.width, y, index >= columns, core_row)
    return layout


def openroad_version():
    try:
        done = subprocess.run(["openroad", "-version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise BuildError("openroad is not installed, so the comparison cannot run") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise BuildError(f"openroad -version failed: {done.stdout}{done.stderr}")
    return done.stdout.strip().splitlines()[-1].strip()


def probe_netlist(cell, layout):
    nets = [f"{name}_{pin.name}" for name in layout for pin in cell.signal_pins]
    lines = ["module access_probe ();", f"  wire {', '.join(nets)};"]
    for name in layout:
        ports = ", ".join(f".{pin.name}({name}_{pin.name})" for pin in cell.signal_pins)
        lines.append(f"  {cell.name} {name} ({ports});")
    return "\n".join(lines + ["endmodule", ""])


def run_openroad(lef_dir, site, cell, tracks_path, layout, core_row=CORE_ROW):
    """{instance: {"location", "orient", "pins": {pin: [[x, y, layer], ...]}}} after OpenROAD's pin access."""
    columns = max(placement.column for placement in layout.values()) + cell.width // site.width + 1
    rows = max(COMPARED_ROWS) + 1
    die = (0, 0, columns * site.width, (core_row + rows + 1) * site.height)
    core = (site.width, core_row * site.height, (columns - 1) * site.width, (core_row + rows) * site.height)
    with tempfile.TemporaryDirectory(prefix="bulwarc-access-") as folder:
        folder = Path(folder)
        (folder / "probe.v").write_text(probe_netlist(cell, layout))
        job = {
            "lefs": [str(flow_home() / PLATFORM / "lef" / "sg13g2_tech.lef"), str(Path(lef_dir) / TECH_LEF),
                     str(cell.path)],
            "verilog": str(folder / "probe.v"),
            "top": "access_probe",
            "die": " ".join(microns(value) for value in die),
            "core": " ".join(microns(value) for value in core),
            "site": site.name,
            "tracks": str(tracks_path),
            "routing_layers": ROUTING_LAYERS,
            "instances": {name: [placement.x, placement.y, OPENROAD_ORIENT[placement.orient]]
                          for name, placement in layout.items()},
            "result": str(folder / "result.json"),
        }
        done = openroad.run_script(SCRIPT, job, folder, "BULWARC_ACCESS_JOB", "the comparison cannot run")
        result = folder / "result.json"
        if done.returncode != 0 or not result.is_file():
            printed = (done.stdout + done.stderr).replace(str(folder), "<run folder>")
            raise BuildError(f"OpenROAD's pin access did not finish (exit {done.returncode}); it printed:\n{printed}")
        found = json.loads(result.read_text())
    expected = [[(core_row + row) * site.height, "R0" if row % 2 == 0 else "MX"] for row in range(rows)]
    if found["rows"] != expected:
        raise BuildError(f"OpenROAD made the rows {found['rows']} (y in nm, orientation), not {expected}")
    return found["instances"]


def compare(lef_dir, site, cells, tracks_path, sizes, core_row=CORE_ROW):
    """Our count and OpenROAD's points at every instance of the comparison layout."""
    cell = next((cell for cell in cells if cell.name == COMPARED_CELL), None)
    if cell is None:
        raise BuildError(f"{lef_dir}: no {COMPARED_CELL} to compare with OpenROAD")
    tracks = read_tracks(tracks_path, LAYERS + ("Metal3",))
    for pin in cell.signal_pins:
        if set(pin.shapes) != {"Metal2"}:
            raise BuildError(f"{cell.name}: the comparison reads Metal2 pins only, and {pin.name} is not one")
    layout = comparison_layout(site, cell, tracks, core_row)
    found = run_openroad(lef_dir, site, cell, tracks_path, layout, core_row)

    compared = []
    for name, placement in layout.items():
        theirs = found.get(name)
        orient = OPENROAD_ORIENT[placement.orient]
        if theirs is None:
            raise BuildError(f"OpenROAD returned no instance {name}")
        if theirs["location"] != [placement.x, placement.y] or theirs["orient"] != orient:
            raise BuildError(f"OpenROAD placed {name} at {theirs['location']} {theirs['orient']}, "
                             f"not at {[placement.x, placement.y]} {orient}")
        for pin in cell.signal_pins:
            their_points = theirs["pins"].get(pin.name, [])
            if any(layer != "Metal2" for _, _, layer in their_points):
                raise BuildError(f"OpenROAD put an access point of {name}/{pin.name} off Metal2")

            # OpenROAD gives a point from the box's lower left corner in the placed orientation
            own = [(cell.width - x if placement.mirrored else x, cell.height - y if placement.flipped else y)
                   for x, y, _ in their_points]

            # its grid for a Metal2 pin: Metal2 x tracks, Metal3 y tracks, and the point inside the pin
            x_phase, _ = placement.phases(tracks["Metal2"], cell)
            _, y_phase = placement.phases(tracks["Metal3"], cell)
            shapes = pin.shapes["Metal2"]
            compared.append(Compared(name, placement, pin.name, count(pin, cell, placement, tracks, sizes), own,
                                     points(shapes, x_phase, y_phase, [(0, 0)]),
                                     points(shapes, x_phase, y_phase, sizes["Metal2"])))
    return compared


# Report

def table_rows(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    return lines + ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]


def plural(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def report(done):
    results, cells, site, tracks, sizes, table = (done[key] for key in
                                                  ("results", "cells", "site", "tracks", "sizes", "table"))
    core_row = done["core_row"]
    where = placements(site, tracks, core_row)
    columns = max(placement.column for placement in where) + 1
    rows = max(placement.row for placement in where) + 1
    failing = [result for result in results if not result.passed]
    without = [cell.name for cell in cells if not cell.signal_pins]

    lines = ["# Pin access", "",
             "Generated by bulwarc.checks.access (`python3 -m bulwarc.checks.access --report FILE`); do not edit.",
             "",
             f"The cells were read from {shown(done['lef_dir'])}, the tracks from "
             f"$FLOW_HOME/{PLATFORM}/make_tracks.tcl and the Via1 rules from the rule table.", "",
             "An access point of a signal pin is a point on its layer's x tracks and y tracks at which a Via1 "
             "landing, centred on the point, lies wholly inside the pin's shapes on that layer. The landing is the "
             "Via1 cut with the layer's enclosure of it, the larger enclosure on two opposite sides and the smaller "
             "one on the other two, either way round, as the platform's technology LEF draws its Via1 vias. A pin on "
             "Metal1 "
             "and Metal2 adds the points of both. Spacing from the via to the cell's other shapes is not checked "
             "here, and shapes on other layers are not counted.", "",
             f"A pin passes when it holds at least {FEWEST} access points at every placement of its cell. "
             f"The check exits with 1 when a pin holds fewer.", "",
             "## Landings", ""]
    landing_rows = []
    for layer, (ends, sides) in ENCLOSURES.items():
        long, short = sizes[layer][0]
        landing_rows.append([layer, f"{CUT} {microns(table.nm(CUT))}",
                             f"{ends} {microns(table.nm(ends))} on two opposite sides, "
                             f"{sides} {microns(table.nm(sides))} on the other two",
                             f"{microns(long)} by {microns(short)}"])
    lines += table_rows(["Pin layer", "Cut (um)", "Enclosure (um)", "Landing (um)"], landing_rows) + [""]

    lines += ["## Placements", "",
              "The floorplan snaps the core's lower left corner to whole sites and whole row heights from the die "
              "origin, where the tracks start, and makes its first row N. The rows then alternate N and FS, so "
              "neighbouring rows share a rail, and a cell may also be mirrored about y. The check puts the core's "
              f"first row at y = {microns(core_row * site.height)} um, which is where any core margin of up to one "
              "row height leaves it.", "",
              f"The track phases repeat after {columns} columns of {microns(site.width)} um and {rows} rows of "
              f"{microns(site.height)} um, so each pin is counted at {len(where)} placements (every column and "
              "row, unmirrored and mirrored). Columns count from the die origin and rows from the core's first "
              "row. The table gives the y tracks in the cell's own coordinates, modulo the pitch, and the Metal1 "
              "offset sets the row's class.", ""]
    track_rows = []
    for row in range(rows):
        first = next(placement for placement in where if placement.row == row and not placement.mirrored)
        track_rows.append([row, microns(first.y), f"{first.orient} or {'S' if first.flipped else 'FN'}",
                           *(microns(first.phases(tracks[layer], cells[0])[1][0]) for layer in LAYERS)])
    lines += table_rows(["Row", "y (um)", "Orientation", *(f"{layer} y tracks (um)" for layer in LAYERS)],
                        track_rows) + [""]
    for layer in LAYERS:
        offsets = sorted({placement.phases(tracks[layer], cell)[0][0] for placement in where for cell in cells})
        where_they_fall = (f"at {microns(offsets[0])} um in every placement" if len(offsets) == 1 else
                           f"at {len(offsets)} offsets ({', '.join(microns(value) for value in offsets)} um)")
        lines.append(f"The {layer} x tracks, {microns(tracks[layer].x_pitch)} um apart, fall {where_they_fall}.")
    lines += [""]

    lines += ["## Counts", "",
              "Each pin's least count is given with the first placement at which it falls, and its greatest count "
              "beside it.", ""]
    lines += table_rows(["Cell", "Pin", "Layer", "Least", "At", "Greatest"],
                        [[result.cell, result.pin, " and ".join(result.layers), result.least, result.at.label(),
                          result.greatest] for result in results]) + [""]
    if without:
        names = without[0] if len(without) == 1 else f"{', '.join(without[:-1])} and {without[-1]}"
        lines += [f"{names} {'have' if len(without) > 1 else 'has'} no signal pins.", ""]
    changed = [(ours, theirs) for ours, theirs in zip(results, done["other"]) if ours.least != theirs.least]
    other_offsets = sorted({placement.phases(tracks["Metal1"], cells[0])[1][0]
                            for placement in placements(site, tracks, core_row + 1)})
    lines += [f"With the core's first row at y = {microns((core_row + 1) * site.height)} um instead, the Metal1 y "
              f"tracks fall at {' and '.join(microns(value) for value in other_offsets)} um. "
              + ("No pin's least count changes then." if not changed else
                 "The least counts that change are " + ", ".join(
                     f"{ours.cell}/{ours.pin} ({ours.least} to {theirs.least})" for ours, theirs in changed) + "."),
              ""]

    lines += [f"## Pins with fewer than {FEWEST} points", ""]
    if failing:
        lines += table_rows(["Cell", "Pin", "Least", "At"],
                            [[result.cell, result.pin, result.least, result.at.label()] for result in failing])
    else:
        lines += ["None."]
    lines += [""]
    return "\n".join(lines + comparison_section(done["compared"], done["version"], tracks))


def comparison_section(compared, version, tracks):
    pins = list(dict.fromkeys(row.pin for row in compared))
    instances = list(dict.fromkeys(row.instance for row in compared))
    by = {(row.instance, row.pin): row for row in compared}
    dropped = [(row, point) for row in compared for point in row.dropped]
    unexplained = [row for row in compared if row.extra or row.dropped_with_landing]
    lines = ["## Comparison with OpenROAD", "",
             f"{COMPARED_CELL} was placed in OpenROAD {version} in rows "
             f"{' and '.join(str(row) for row in COMPARED_ROWS)} of a four-row core, so one row of each class, "
             f"{len(instances) // len(COMPARED_ROWS)} instances a row at every column phase, unmirrored and "
             "mirrored, on the platform's tracks. The router's own pin access (`pin_access` with the signal layers "
             f"{ROUTING_LAYERS}) then gave its access points.", "",
             "OpenROAD reaches a Metal2 pin from Metal3. Its points lie on the Metal2 x tracks and the Metal3 y "
             f"tracks ({microns(tracks['Metal3'].y_pitch)} um apart), and a point has only to lie inside the pin "
             "with a via that is clean against its surroundings. Our points lie on the Metal2 y tracks "
             f"({microns(tracks['Metal2'].y_pitch)} um apart) and need the whole landing inside the pin. The "
             "counts therefore differ by definition, and the table gives both.", ""]
    if unexplained:
        lines += ["OpenROAD's points differ from those of its grid inside the pin, beyond points where no landing "
                  "fits, at " + ", ".join(f"{row.instance}/{row.pin}" for row in unexplained) + ".", ""]
    else:
        less = "" if not dropped else (
            f", less {plural(len(dropped), 'point')} ("
            + ", ".join(f"{row.pin} at {microns(x)}, {microns(y)} um in {row.instance}" for row, (x, y) in dropped)
            + ") at which no landing lies inside the pin either")
        lines += [f"At all {len(instances)} instances, OpenROAD kept exactly the points of its own grid that lie "
                  f"inside the pin, as our enumeration finds them for the same placement{less}. This confirms our "
                  "placement of the tracks in every column, row and orientation.", ""]
    short = [row for row in compared if min(row.ours, len(row.openroad)) < FEWEST]
    if short:
        lines += [f"Pins with fewer than {FEWEST} points: "
                  + ", ".join(f"{row.instance}/{row.pin} ({row.ours} ours, {len(row.openroad)} OpenROAD's)"
                              for row in short) + ".", ""]
    else:
        lines += [f"Both give every pin at least {FEWEST} points at every instance.", ""]
    header = ["Instance", "Placement"]
    for pin in pins:
        header += [f"{pin} ours", f"{pin} OpenROAD"]
    table = []
    for instance in instances:
        line = [instance, by[(instance, pins[0])].placement.label()]
        for pin in pins:
            line += [by[(instance, pin)].ours, len(by[(instance, pin)].openroad)]
        table.append(line)
    return lines + table_rows(header, table) + [""]


# Command line

def run(lef_dir=LEF_DIR, tracks_path=None, table=None, core_row=CORE_ROW, compared=True):
    """Everything the report needs: the counts with the core's first row at core_row and one higher, and
    the OpenROAD comparison."""
    table = table or rule_table.load()
    tracks_path = Path(tracks_path) if tracks_path else platform_tracks()
    tracks = read_tracks(tracks_path)
    site, cells = read_cells(lef_dir, table.tpl("site"))
    sizes = landings(table)
    done = {"results": check(cells, site, tracks, sizes, core_row),
            "other": check(cells, site, tracks, sizes, core_row + 1),
            "cells": cells, "site": site, "tracks": tracks, "sizes": sizes, "table": table,
            "lef_dir": Path(lef_dir), "core_row": core_row}
    done["version"] = openroad_version()
    done["compared"] = compare(lef_dir, site, cells, tracks_path, sizes, core_row)
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.checks.access",
                                     description="Count the on-grid access points of every signal pin.")
    parser.add_argument("--lef", type=Path, default=LEF_DIR, help=f"folder of cell LEFs (default {shown(LEF_DIR)})")
    parser.add_argument("--report", type=Path, default=REPORT, help=f"the report (default {shown(REPORT)})")
    args = parser.parse_args(argv)
    try:
        done = run(args.lef)
        text = report(done)
    except BuildError as error:
        print(f"bulwarc.checks.access: {error}", file=sys.stderr)
        return 1
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(text)
    print(f"wrote {shown(args.report)}")
    failing = [result for result in done["results"] if not result.passed]
    for result in failing:
        print(f"{result.cell}/{result.pin}: {result.least} access points at {result.at.label()}", file=sys.stderr)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
