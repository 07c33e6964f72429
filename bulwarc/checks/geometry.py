"""Cell GDS read into merged regions by layer name, and abutted rows of cells in both flips."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import ROOT, BuildError
from ..layers import LAYERS

GDS_DIR = ROOT / "build" / "gds"
GDS_HEADER = b"\x00\x06\x00\x02"
DBU = 0.001


@dataclass
class Geometry:
    """One flat cell or row: merged regions by layer name and the placement boundary, in nm."""

    name: str
    boundary: db.Box
    regions: dict

    def layer(self, name):
        return self.regions.get(name, db.Region()).dup()

    def require(self, *names):
        missing = [name for name in names if self.regions.get(name, db.Region()).is_empty()]
        if missing:
            layers = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
            raise BuildError(f"{self.name}: no shapes on {layers}")


@dataclass
class Placement:
    cell: str
    mirrored: bool
    flipped: bool
    box: db.Box


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise BuildError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BuildError(f"{path}: cannot be read as GDS ({error})") from error
    if abs(layout.dbu - DBU) > DBU * 1e-6:
        raise BuildError(f"{path}: database unit {layout.dbu} um, the checks work in 1 nm")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise BuildError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if name is not None and top.name != name:
        raise BuildError(f"{path}: top cell {top.name}, expected {name}")

    regions = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[layer] = db.Region(top.begin_shapes_rec(index)).merged()
    boundary = regions.get("prBoundary", db.Region()).bbox()
    if boundary.empty():
        raise BuildError(f"{path}: no prBoundary, so the cell has no width or height to place it by")
    return Geometry(top.name, boundary, regions)


def cell_path(name, folder=GDS_DIR):
    return Path(folder) / f"{name}.gds"


def built_cells(folder=GDS_DIR):
    names = sorted(path.stem for path in Path(folder).glob("*.gds"))
    if not names:
        raise BuildError(f"no GDS under {folder}, run make first")
    return names


def both_flips(cells):
    """Every cell as drawn twice over, then mirrored, then as drawn, so that every side of a cell meets every other."""
    return ([(cell, False) for cell in cells] * 2 + [(cell, True) for cell in cells]
            + [(cell, False) for cell in cells])


def row(sequence, name=None):
    """Cells side by side at their own width, and a second row above mirrored about the shared VDD rail.

    sequence holds (Geometry, mirrored) pairs, mirrored meaning about the cell's vertical axis.
    Returns the flat row pair and the placements.
    """
    if not sequence:
        raise BuildError("a row needs at least one cell")
    height = sequence[0][0].boundary.height()
    for cell, _ in sequence:
        if cell.boundary.height() != height:
            raise BuildError(f"{cell.name} is {cell.boundary.height()} nm high, the row is {height} nm")

    regions = {}
    placements = []
    x = 0
    for cell, mirrored in sequence:
        box = cell.boundary
        for flipped in (False, True):
            # the second row is the first turned over about y = height, VDD to VDD
            if flipped:
                rotation = db.Trans.R180 if mirrored else db.Trans.M0
                dy = 2 * height + box.bottom
            else:
                rotation = db.Trans.M90 if mirrored else db.Trans.R0
                dy = -box.bottom
            dx = x + box.right if mirrored else x - box.left
            trans = db.Trans(dx, dy) * rotation
            for layer, region in cell.regions.items():
                regions.setdefault(layer, db.Region()).insert(region.transformed(trans))
            placements.append(Placement(cell.name, mirrored, flipped, box.transformed(trans)))
        x += box.width()

    regions = {layer: region.merged() for layer, region in regions.items()}
    if name is None:
        name = "row of " + " ".join(dict.fromkeys(cell.name for cell, _ in sequence))
    return Geometry(name, db.Box(0, 0, x, 2 * height), regions), placements


def centre(box):
    return db.DPoint((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def um(nanometres):
    """Microns with as many decimals as the value needs, down to 0.1 nm."""
    text = f"{nanometres / 1000 + 0.0:.4f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def where(point):
    return f"({um(point.x)}, {um(point.y)})"


def write(cell, path):
    """A cell's regions back into GDS, one layer each, as the checks read them."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    for name, region in cell.regions.items():
        if not region.is_empty():
            top.shapes(layout.layer(*LAYERS[name])).insert(region)
    layout.write(str(path))
    return path


def command(name, description, run, argv=None):
    """The command line that both GDS checks share: cells under build/gds, exit 1 on a failure or a stop."""
    parser = argparse.ArgumentParser(prog=f"python3 -m bulwarc.checks.{name}", description=description)
    parser.add_argument("cells", nargs="*", help="cells under build/gds (default: every one)")
    parser.add_argument("--gds", default=GDS_DIR, help="folder of the cell GDS files")
    args = parser.parse_args(argv)
    try:
        names = args.cells or built_cells(args.gds)
        return 0 if run(names, args.gds) else 1
    except BuildError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
