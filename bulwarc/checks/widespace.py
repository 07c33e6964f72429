"""M1.e and Mn.e: space beside a wide line over a long run, where the two sides of a notch in one shape count too."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import klayout.db as db

from .. import BuildError, rules
from . import geometry
from .geometry import um, where

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    space: int  # nm, the least space beside a wide line
    width: int  # nm, a line wider than this is wide
    run: int  # nm, a parallel run longer than this

    def __str__(self):
        return f"{self.name} {um(self.space)} um beside lines wider than {um(self.width)} um over more than {um(self.run)} um"


@dataclass
class Violation:
    rule: Rule
    space: int  # nm
    run: float  # nm of the wide line's edge that faces the other edge
    place: db.DPoint

    def __str__(self):
        return f"{self.rule.name} {um(self.space)} um over {um(round(self.run))} um at {where(self.place)}"


@dataclass
class Result:
    name: str
    violations: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.violations


def table_rules(table=None):
    """One rule a metal: M1.e on Metal1, and the kit's Mn.e, which the table holds as M2.e, above it."""
    table = table or rules.load()
    found = []
    for number, layer in enumerate(METALS, start=1):
        source = "M1.e" if number == 1 else "M2.e"
        found.append(Rule(f"M{number}.e", layer, table.nm(source), table.nm(f"{source}.width"), table.nm(f"{source}.run")))
    return found


def facing(part, other):
    """Length of part's projection onto other, and the middle of that stretch, halfway across the gap."""
    length = math.hypot(other.dx(), other.dy())
    along = (other.dx() / length, other.dy() / length)

    def position(point):
        return (point.x - other.p1.x) * along[0] + (point.y - other.p1.y) * along[1]

    low = max(min(position(part.p1), position(part.p2)), 0.0)
    high = min(max(position(part.p1), position(part.p2)), length)
    middle = (low + high) / 2
    on_other = db.DPoint(other.p1.x + along[0] * middle, other.p1.y + along[1] * middle)
    # cut_point meets the lines through both edges, so the foot may lie past part's ends
    across = db.DEdge(part.p1.x, part.p1.y, part.p2.x, part.p2.y)
    foot = across.cut_point(db.DEdge(on_other, on_other + db.DVector(-along[1], along[0]))) or on_other
    return high - low, db.DPoint((on_other.x + foot.x) / 2, (on_other.y + foot.y) / 2)


def check(region, rule):
    """Every pair of facing edges under the rule's space, over more than its run, with one edge on a wide line."""
    metal = region.merged()
    half = rule.width // 2
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(rule.space, False, db.Metrics.Projection, None, rule.run + 1, None)

    found = []
    for pair in pairs.each():
        best = None
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([side]) & wide_edges).each():
                run, place = facing(part, other)
                if run > rule.run and (best is None or run > best[0]):
                    best = (run, place)
        if best is not None:
            found.append(Violation(rule, pair.distance(), best[0], best[1]))
    return sorted(found, key=lambda violation: (violation.place.y, violation.place.x))


def check_layout(layout, rule_list, required=("Metal1",)):
    layout.require(*required)
    result = Result(layout.name)
    for rule in rule_list:
        result.violations += check(layout.layer(rule.layer), rule)
    return result


def metals_only(cell):
    kept = {layer: region for layer, region in cell.regions.items() if layer in METALS}
    return geometry.Geometry(cell.name, cell.boundary, kept)


def flip_name(cell, mirrored):
    return f"{cell.name} mirrored" if mirrored else cell.name


def pairs(named, cells):
    """Every ordered pair with a named cell on at least one side, each as drawn and mirrored."""
    for left, right in product(cells, cells):
        if left.name not in named and right.name not in named:
            continue
        for mirrored_left, mirrored_right in product((False, True), (False, True)):
            yield (left, mirrored_left), (right, mirrored_right)


def described(rule_list):
    upper = rule_list[1]
    return (f"{rule_list[0]}, {upper.name} to {rule_list[-1].name} {um(upper.space)} um beside lines "
            f"wider than {um(upper.width)} um")


def line(result):
    if result.passed:
        return f"{result.name}: pass"
    return f"{result.name}: FAIL: " + "; ".join(str(violation) for violation in result.violations)


def run(names, folder=geometry.GDS_DIR, out=print):
    """The named cells alone and beside every built cell, in rows turned over about the shared VDD rail."""
    rule_list = table_rules()
    every = geometry.built_cells(folder)
    unknown = [name for name in names if name not in every]
    if unknown:
        raise BuildError(f"no GDS under {folder} for {', '.join(unknown)}")
    cells = [metals_only(geometry.read(geometry.cell_path(name, folder), name)) for name in every]
    named = set(names)

    failed = set()
    for cell in cells:
        if cell.name in named:
            result = check_layout(cell, rule_list)
            if not result.passed:
                out(line(result))
                failed.add(cell.name)

    count = 0
    for left, right in pairs(named, cells):
        count += 1
        row, _ = geometry.row([left, right], f"{flip_name(*left)} | {flip_name(*right)}")
        result = check_layout(row, rule_list)
        if not result.passed:
            out(line(result))
            failed.update(name for name in (left[0].name, right[0].name) if name in named)

    verdict = "FAIL" if failed else "pass"
    out(f"widespace: {len(named) - len(failed)} of {len(named)} cells pass alone and in {count} abutted pairs, "
        f"{described(rule_list)}, {verdict}")
    return not failed


def run_routed(path, out=print):
    """A placed and routed layout, on every metal that it has, Metal1 and Metal2 at least."""
    rule_list = table_rules()
    layout = geometry.read(path)
    result = check_layout(layout, rule_list, required=("Metal1", "Metal2"))
    out(line(result))
    out(f"widespace: {Path(path).name}, {described(rule_list)}, {'pass' if result.passed else 'FAIL'}")
    return result.passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.checks.widespace",
                                     description="M1.e and Mn.e with notches, on cells alone and abutted, or on a routed GDS")
    parser.add_argument("cells", nargs="*", help="cells under build/gds (default: every one)")
    parser.add_argument("--gds", default=geometry.GDS_DIR, help="folder of the cell GDS files")
    parser.add_argument("--routed", help="a routed GDS, checked in place of the cells")
    args = parser.parse_args(argv)
    try:
        if args.routed:
            if args.cells:
                raise BuildError("give either cells or --routed, not both")
            return 0 if run_routed(args.routed) else 1
        names = args.cells or geometry.built_cells(args.gds)
        return 0 if run(names, args.gds) else 1
    except BuildError as error:
        print(f"widespace: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
