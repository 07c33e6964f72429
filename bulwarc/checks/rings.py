"""Ring continuity: a closed ptap ring around the NMOS gates, a closed ntap ring around the PMOS gates."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import geometry
from .geometry import centre, where

LAYERS = ("Activ", "pSD", "NWell")
KINDS = ("ptap", "ntap")
GATES = {"ptap": "NMOS", "ntap": "PMOS"}
BREAK = "ring break"


@dataclass
class Finding:
    kind: str
    what: str
    place: db.DPoint = None

    def __str__(self):
        text = f"{self.kind} {self.what}"
        return text if self.place is None else f"{text} at {where(self.place)}"


@dataclass
class Result:
    name: str
    findings: list = field(default_factory=list)

    @property
    def breaks(self):
        return sum(1 for finding in self.findings if finding.what.startswith(BREAK))

    @property
    def passed(self):
        return not self.findings


def taps(cell, kind):
    """The tap of one ring; pieces that meet only at a corner stay apart, as diffusion does not join there."""
    activ, implant, well = cell.layer("Activ"), cell.layer("pSD"), cell.layer("NWell")
    tap = (activ & implant) - well if kind == "ptap" else (activ & well) - implant
    return tap.merged(True, 0)


def gates(cell, kind):
    gate = cell.layer("GatPoly") & cell.layer("Activ")
    well = cell.layer("NWell")
    return (gate - well if kind == "ptap" else gate & well).merged()


def holes(tap):
    found = db.Region()
    for piece in tap.each():
        for index in range(piece.holes()):
            found.insert(db.Polygon(list(piece.each_point_hole(index))))
    return found


def escapes(tap, loose, frame):
    """Places where the free space around the loose gates reaches the edge of the frame."""
    free = (db.Region(frame) - tap).merged()
    edge = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    places = []
    for space in free.interacting(loose).each():
        exits = (db.Region(space) & edge).merged()
        if exits.is_empty():
            places.append(None)
        places.extend(on_edge(opening.bbox(), frame) for opening in exits.each())
    return places


def on_edge(box, frame):
    """The middle of an opening, on the frame's edge rather than 1 nm inside it."""
    x, y = centre(box).x, centre(box).y
    if box.width() == 1:
        x = frame.left if box.left == frame.left else frame.right
    if box.height() == 1:
        y = frame.bottom if box.bottom == frame.bottom else frame.top
    return db.DPoint(x, y)


def check_kind(cell, kind, alone):
    """Findings for one ring. A gate must lie inside a hole of the tap without touching it; from a gate
    that does not, the free space is followed out to the frame, and each opening there is one break."""
    tap = taps(cell, kind)
    gate = gates(cell, kind)
    found = []
    if tap.is_empty():
        return [Finding(kind, "missing")]

    # one piece across the whole width
    pieces = list(tap.each())
    if alone and len(pieces) > 1:
        found.append(Finding(kind, f"in {len(pieces)} pieces"))
    for piece in pieces:
        box = piece.bbox()
        if box.left > cell.boundary.left or box.right < cell.boundary.right:
            found.append(Finding(kind, "short of the cell width", centre(box)))
    if gate.is_empty():
        return found

    # gates strictly inside a hole; shrinking the holes by 1 nm rejects a gate that touches the ring
    loose = gate.not_inside(holes(tap).sized(-1))
    on_ring = loose.interacting(tap)
    off_ring = loose.not_interacting(tap)
    outside = off_ring.not_inside(db.Region(tap.bbox()))
    for polygon in on_ring.each():
        found.append(Finding(kind, f"{GATES[kind]} gate touches the ring", centre(polygon.bbox())))
    for polygon in outside.each():
        found.append(Finding(kind, f"{GATES[kind]} gate outside the ring", centre(polygon.bbox())))

    open_gates = off_ring.inside(db.Region(tap.bbox()))
    if not open_gates.is_empty():
        frame = tap.bbox() + gate.bbox()
        for place in escapes(tap, open_gates, frame):
            found.append(Finding(kind, BREAK if place is not None else f"{BREAK}, not located", place))
    return found


def check(cell, alone=True):
    cell.require(*LAYERS)
    result = Result(cell.name)
    for kind in KINDS:
        result.findings.extend(check_kind(cell, kind, alone))
    return result


def check_cell(cell):
    """The cell alone and in its own row pair in both flips."""
    paired, _ = geometry.row(geometry.both_flips([cell]))
    return check(cell), check(paired, alone=False)


def counted(count):
    return f"{count} break" if count == 1 else f"{count} breaks"


def line(name, alone, paired):
    text = f"{name}: alone {counted(alone.breaks)}, row {counted(paired.breaks)}"
    if alone.passed and paired.passed:
        return text + ", pass"
    details = [f"{finding} alone" for finding in alone.findings]
    details += [f"{finding} in the row" for finding in paired.findings]
    return text + ", FAIL: " + "; ".join(details)


def run(names, folder=geometry.GDS_DIR, out=print):
    cells = [geometry.read(geometry.cell_path(name, folder), name) for name in names]
    failed = []
    for cell in cells:
        alone, paired = check_cell(cell)
        out(line(cell.name, alone, paired))
        if not (alone.passed and paired.passed):
            failed.append(cell.name)

    library, _ = geometry.row(geometry.both_flips(cells), "library row")
    whole = check(library, alone=False)
    verdict = "pass" if not failed and whole.passed else "FAIL"
    text = f"rings: {len(cells) - len(failed)} of {len(cells)} cells pass, library row {counted(whole.breaks)}"
    if whole.findings:
        text += " (" + "; ".join(str(finding) for finding in whole.findings) + ")"
    out(f"{text}, {verdict}")
    return verdict == "pass"


def main(argv=None):
    return geometry.command("rings", "ptap and ntap ring continuity, alone and in abutted rows", run, argv)


if __name__ == "__main__":
    sys.exit(main())
