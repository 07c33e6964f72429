"""LU.a: the largest distance from P+Activ in NWell to an NWell tie, measured as the kit deck measures it."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import BuildError, rules
from . import geometry
from .geometry import centre, um, where

LAYERS = ("Activ", "pSD", "NWell")
COARSE = 100  # nm, the deck's own step


@dataclass
class Reach:
    distance: int  # nm of growth that covers the whole piece, None when no growth does
    place: db.DPoint  # middle of what was still uncovered one step earlier


@dataclass
class Result:
    name: str
    limit: int
    reaches: list = field(default_factory=list)

    @property
    def worst(self):
        if not self.reaches:
            return None
        return max(self.reaches, key=lambda reach: float("inf") if reach.distance is None else reach.distance)

    @property
    def failures(self):
        return [reach for reach in self.reaches if reach.distance is None or reach.distance > self.limit]

    @property
    def passed(self):
        return not self.failures


def grow(region, step, well):
    return (region.sized(step) & well).merged()


def measure(cell, limit, grid, coarse=COARSE):
    """Every P+Activ piece in NWell with the growth from the ties that first covers it.

    The ties grow in square steps cut back to the NWell, as in the deck, so the distance is a Chebyshev
    distance along paths inside the well. The step that covers a piece is redone in grid steps.
    """
    if coarse % grid:
        raise BuildError(f"the coarse step {coarse} nm is not a whole number of {grid} nm grid steps")
    cell.require(*LAYERS)
    activ, implant, well = cell.layer("Activ"), cell.layer("pSD"), cell.layer("NWell")
    pieces = [db.Region(polygon) for polygon in (activ & implant & well).merged().each()]

    # as in the deck, N+ Activ in the well ties it only where it holds a contact
    ties = ((activ & well) - implant).merged()
    ties = ties.covering(cell.layer("Cont") & ties)

    found = [None] * len(pieces)
    waiting = list(range(len(pieces)))
    state, grown = ties, 0
    while waiting:
        step = grow(state, coarse, well)
        covered = [index for index in waiting if (pieces[index] - step).is_empty()]

        # the same step again in grid steps, from the last state that left these pieces uncovered
        fine = state
        for count in range(1, coarse // grid + 1):
            if all(found[index] is not None for index in covered):
                break
            before, fine = fine, grow(fine, grid, well)
            for index in covered:
                if found[index] is None and (pieces[index] - fine).is_empty():
                    found[index] = Reach(grown + count * grid, centre((pieces[index] - before).bbox()))

        # the coarse step can jump a slit in the well that grid steps cannot, and the deck jumps it too
        for index in covered:
            if found[index] is None:
                found[index] = Reach(grown + coarse, centre((pieces[index] - state).bbox()))
        waiting = [index for index in waiting if index not in covered]

        if (step ^ state).is_empty():
            break
        state, grown = step, grown + coarse

    for index in waiting:
        found[index] = Reach(None, centre((pieces[index] - state).bbox()))
    return Result(cell.name, limit, found)


def limits():
    table = rules.load()
    return table.nm("LU.a"), table.grid_nm


def check_cell(cell, limit, grid):
    """The cell alone and in its own row pair in both flips."""
    paired, _ = geometry.row(geometry.both_flips([cell]))
    return measure(cell, limit, grid), measure(paired, limit, grid)


def largest(result):
    worst = result.worst
    if worst is None:
        return "no P+Activ in NWell"
    if worst.distance is None:
        return f"unreached at {where(worst.place)}"
    return f"{um(worst.distance)} um at {where(worst.place)}"


def failure(reach):
    if reach.distance is None:
        return f"P+Activ that no tie reaches at {where(reach.place)}"
    return f"P+Activ {um(reach.distance)} um from a tie at {where(reach.place)}"


def line(name, alone, paired):
    text = f"{name}: alone {largest(alone)}, row {largest(paired)}, LU.a {um(alone.limit)} um"
    if alone.passed and paired.passed:
        return text + ", pass"
    details = [f"{failure(reach)} alone" for reach in alone.failures]
    details += [f"{failure(reach)} in the row" for reach in paired.failures]
    return text + ", FAIL: " + "; ".join(details)


def run(names, folder=geometry.GDS_DIR, out=print):
    limit, grid = limits()
    cells = [geometry.read(geometry.cell_path(name, folder), name) for name in names]
    failed = []
    for cell in cells:
        alone, paired = check_cell(cell, limit, grid)
        out(line(cell.name, alone, paired))
        if not (alone.passed and paired.passed):
            failed.append(cell.name)

    library, _ = geometry.row(geometry.both_flips(cells), "library row")
    whole = measure(library, limit, grid)
    verdict = "pass" if not failed and whole.passed else "FAIL"
    text = f"latchup: {len(cells) - len(failed)} of {len(cells)} cells pass, library row {largest(whole)}"
    if whole.failures:
        text += " (" + "; ".join(failure(reach) for reach in whole.failures) + ")"
    out(f"{text}, LU.a {um(limit)} um, {verdict}")
    return verdict == "pass"


def main(argv=None):
    return geometry.command("latchup", "LU.a distance from P+Activ in NWell to an NWell tie, alone and in abutted rows", run, argv)


if __name__ == "__main__":
    sys.exit(main())
