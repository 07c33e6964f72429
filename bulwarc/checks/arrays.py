"""Cnt.b1: contact arrays of more than 4 by 4 whose contacts stand closer than Cnt.b1 in both directions."""

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import rules
from . import geometry
from .geometry import centre, um, where

SIDE = 5  # rows and columns of the least array that Cnt.b1 covers, "more than 4"


@dataclass
class Array:
    boxes: list
    columns: int
    rows: int
    spacing_x: int  # least gap in nm where the contacts are tight both ways, None when nowhere
    spacing_y: int

    @property
    def passed(self):
        return self.spacing_x is None

    @property
    def box(self):
        box = db.Box()
        for contact in self.boxes:
            box += contact
        return box

    @property
    def place(self):
        return centre(self.box)


@dataclass
class Result:
    name: str
    limit: int
    arrays: list

    @property
    def failures(self):
        return [array for array in self.arrays if not array.passed]

    @property
    def passed(self):
        return not self.failures


def contacts(cell):
    cell.require("Cont")
    return [polygon.bbox() for polygon in cell.layer("Cont").each()]


def neighbours(boxes, limit):
    """Each contact's nearest contact to the right and above, when at most limit away.

    A neighbour must overlap the contact across the direction of the step, so a row that is shifted by a
    few grid steps still joins the array, as the deck's merge joins it.
    """
    right = nearest(boxes, limit, lambda box: (box.left, box.right, box.bottom, box.top))
    up = nearest(boxes, limit, lambda box: (box.bottom, box.top, box.left, box.right))
    return right, up


def nearest(boxes, limit, axes):
    spans = [axes(box) for box in boxes]
    order = sorted(range(len(boxes)), key=lambda index: spans[index][0])
    found = {}
    for position, index in enumerate(order):
        _, end, low, high = spans[index]
        best = None
        for other in order[position + 1:]:
            start, _, other_low, other_high = spans[other]
            if start - end > limit:
                break
            overlap = min(high, other_high) - max(low, other_low)
            if start < end or overlap <= 0:
                continue
            key = (start - end, -overlap, other_low)
            if best is None or key < best[0]:
                best = (key, other)
        if best is not None:
            found[index] = best[1]
    return found


def block(corner, right, up, side=SIDE):
    """The side by side block of linked contacts with corner at its lower left, or None."""
    grid = []
    start = corner
    for row in range(side):
        line = [start]
        while len(line) < side:
            following = right.get(line[-1])
            if following is None:
                return None
            line.append(following)
        grid.append(line)
        if row < side - 1:
            start = up.get(start)
            if start is None:
                return None
    for lower, upper in zip(grid, grid[1:]):
        if any(up.get(below) != above for below, above in zip(lower, upper)):
            return None
    return {index for line in grid for index in line}


def find(cell, limit):
    """Every array of at least SIDE by SIDE contacts linked at most limit apart, and where it breaks Cnt.b1.

    An array is the union of the full SIDE by SIDE blocks of linked contacts, joined wherever they link.
    """
    boxes = contacts(cell)
    right, up = neighbours(boxes, limit)

    members = set()
    for corner in range(len(boxes)):
        members |= block(corner, right, up) or set()
    left = {following: index for index, following in right.items() if {index, following} <= members}
    down = {above: index for index, above in up.items() if {index, above} <= members}

    # arrays as groups of block contacts joined by their links
    arrays = []
    waiting = set(members)
    while waiting:
        group, stack = set(), [waiting.pop()]
        while stack:
            index = stack.pop()
            group.add(index)
            for link in (right, up, left, down):
                other = link.get(index)
                if other in waiting:
                    waiting.discard(other)
                    stack.append(other)
        arrays.append(measure(sorted(group), boxes, right, up, limit))

    arrays.sort(key=lambda array: (array.box.bottom, array.box.left))
    return Result(cell.name, limit, arrays)


def measure(group, boxes, right, up, limit):
    """Size of one array and its least spacings where four contacts stand closer than limit both ways.

    Cnt.b1 need only hold in one direction, so only a 2 by 2 group tight in x and in y breaks it. The kit
    deck reads the rule the same way and passes three tight contacts in an L, so we do too.
    """
    inside = set(group)
    spacing_x = spacing_y = None
    for corner in group:
        across, above = right.get(corner), up.get(corner)
        diagonal = up.get(across)
        if diagonal is None or right.get(above) != diagonal or not {across, above, diagonal} <= inside:
            continue
        gaps_x = [boxes[across].left - boxes[corner].right, boxes[diagonal].left - boxes[above].right]
        gaps_y = [boxes[above].bottom - boxes[corner].top, boxes[diagonal].bottom - boxes[across].top]
        if max(gaps_x + gaps_y) >= limit:
            continue
        spacing_x = min(gaps_x + ([] if spacing_x is None else [spacing_x]))
        spacing_y = min(gaps_y + ([] if spacing_y is None else [spacing_y]))

    columns = chain(group, right, inside)
    rows = chain(group, up, inside)
    return Array([boxes[index] for index in group], columns, rows, spacing_x, spacing_y)


def chain(group, link, inside):
    """Contacts in the longest run of links within the array."""
    lengths = {}
    for start in group:
        run = [start]
        while run[-1] not in lengths and link.get(run[-1]) in inside:
            run.append(link[run[-1]])
        total = lengths.get(run[-1], 1)
        for index in reversed(run[:-1]):
            total += 1
            lengths[index] = total
        lengths.setdefault(run[-1], 1)
    return max(lengths[index] for index in group)


def cnt_b1():
    return rules.load().nm("Cnt.b1")


def counted(number):
    return f"{number} contact array{'' if number == 1 else 's'} of {SIDE} by {SIDE} or more"


def failure(array, limit):
    return (f"contact array under Cnt.b1 ({um(limit)} um) at {where(array.place)}, {array.columns} by {array.rows}, "
            f"{um(array.spacing_x)} um in x and {um(array.spacing_y)} um in y")


def line(result):
    text = f"{result.name}: {counted(len(result.arrays))}"
    if result.passed:
        if result.arrays:
            text += f", each at Cnt.b1 ({um(result.limit)} um) or wider in one direction"
        return text + ", pass"
    return text + ", FAIL: " + "; ".join(failure(array, result.limit) for array in result.failures)


def run(names, folder=geometry.GDS_DIR, out=print):
    limit = cnt_b1()
    cells = [geometry.read(geometry.cell_path(name, folder), name) for name in names]
    results = [find(cell, limit) for cell in cells]
    for result in results:
        out(line(result))
    passed = sum(result.passed for result in results)
    verdict = "pass" if passed == len(results) else "FAIL"
    out(f"arrays: {passed} of {len(results)} cells pass, Cnt.b1 {um(limit)} um, {verdict}")
    return verdict == "pass"


def main(argv=None):
    return geometry.command("arrays", "Cont arrays of more than 4 by 4 under Cnt.b1 spacing in both directions", run, argv)


if __name__ == "__main__":
    sys.exit(main())
