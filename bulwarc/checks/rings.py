"""Ring continuity: a closed ptap ring around the NMOS zone, a closed ntap ring around the PMOS zone."""

import functools
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import BuildError, kinds, rules, spec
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


@dataclass
class Zone:
    """Where one ring lies and what it must close around, found in each cell alone.

    frame is the bounding box of the cell's tap, and in a row the union of the placed cells' boxes.
    inside is the free space in a frame that lies further in than the ring width: the hole of a
    closed ring, or the hole and the cut of a cut one.
    """

    frame: db.Region
    inside: db.Region


@functools.lru_cache(maxsize=None)
def ring_width():
    """The template's ring width from the rule table, in nm."""
    return rules.load().tpl_nm("ring_width")


@functools.lru_cache(maxsize=None)
def site_width():
    return rules.load().tpl_nm("site_width")


@functools.lru_cache(maxsize=None)
def endcaps(folder=spec.CELLS):
    """Names of the cells whose kind closes a row end, from the specs in folder."""
    return frozenset(name for name, one in spec.load_all(folder).items() if kinds.of(one).endcap)


def held_back(kind, side, gap, short_sides):
    """Whether a tap that stops gap short of a side is an endcap's ntap held back from its short side.

    The railbreak holds its ntap ring back within its outer site, so we take less than a site, for the
    ntap alone, and only at a side that the caller names as an endcap's short side.
    """
    return kind == "ntap" and side in short_sides and gap < site_width()


def taps(cell, kind):
    """The tap of one ring; pieces that meet only at a corner stay apart, as diffusion does not join there."""
    activ, implant, well = cell.layer("Activ"), cell.layer("pSD"), cell.layer("NWell")
    tap = (activ & implant) - well if kind == "ptap" else (activ & well) - implant
    return tap.merged(True, 0)


def devices(cell, kind):
    """What the ring must hold, by name: gates, diodes and resistor bodies on its side of the NWell edge.

    A diode is Activ under Recog.diode as the kit's LVS derives dantenna (without pSD, for the ptap
    ring) and dpantenna (with pSD, for the ntap ring), so the tap of a ring under the marking is no
    diode. A resistor body is PolyRes that meets GatPoly, as the kit's rppd draws it: the body on
    PolyRes, its heads on GatPoly.
    """
    activ, poly, implant, well = (cell.layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell"))
    diode = activ & cell.layer("Recog.diode")
    diode = diode - implant if kind == "ptap" else diode & implant
    held = {f"{GATES[kind]} gate": poly & activ, "diode": diode, "resistor": cell.layer("PolyRes").interacting(poly)}
    side = (lambda region: region - well) if kind == "ptap" else (lambda region: region & well)
    return {name: side(region).merged() for name, region in held.items()}


def zones(cell):
    """Each ring's zone in the cell alone, by kind."""
    found = {}
    for kind in KINDS:
        tap = taps(cell, kind)
        frame = db.Region(tap.bbox())
        found[kind] = Zone(frame, ((frame - tap) & frame.sized(-ring_width())).merged())
    return found


def row(sequence, name=None):
    """The row pair of geometry.row, and the zones of its cells placed as the cells are."""
    built, _ = geometry.row(sequence, name)
    marked = {}
    for cell, _ in sequence:
        if id(cell) not in marked:
            regions = {}
            for kind, zone in zones(cell).items():
                regions[f"{kind} frame"], regions[f"{kind} inside"] = zone.frame, zone.inside
            marked[id(cell)] = geometry.Geometry(cell.name, cell.boundary, regions)
    placed, _ = geometry.row([(marked[id(cell)], mirrored) for cell, mirrored in sequence])
    return built, {kind: Zone(placed.layer(f"{kind} frame"), placed.layer(f"{kind} inside")) for kind in KINDS}


def holes(tap):
    found = db.Region()
    for piece in tap.each():
        for index in range(piece.holes()):
            found.insert(db.Polygon(list(piece.each_point_hole(index))))
    return found


def openings(tap, zone, frame):
    """Each piece of free space in the frame (a box or a region) that the zone touches, with the
    middles of its openings on the frame's edge."""
    frame = frame.dup() if isinstance(frame, db.Region) else db.Region(frame)
    free = (frame - tap).merged()
    edge = frame - frame.sized(-1)
    found = []
    for space in free.interacting(zone).each():
        exits = (db.Region(space) & edge).merged()
        found.append((space, [on_edge(opening.bbox(), frame) for opening in exits.each()]))
    return found


def escapes(tap, loose, frame):
    """Places where the free space around the loose shapes reaches the edge of the frame, None for
    a piece of free space that reaches it nowhere."""
    places = []
    for _, exits in openings(tap, loose, frame):
        places.extend(exits or [None])
    return places


def on_edge(box, frame):
    """The middle of an opening, on the frame's edge rather than 1 nm inside it."""
    def outside(probe):
        return not (db.Region(probe) - frame).is_empty()

    x, y = centre(box).x, centre(box).y
    if box.width() == 1:
        x = box.left if outside(db.Box(box.left - 1, box.bottom, box.left, box.top)) else box.right
    if box.height() == 1:
        y = box.bottom if outside(db.Box(box.left, box.bottom - 1, box.right, box.bottom)) else box.top
    return db.DPoint(x, y)


def check_kind(cell, kind, alone, zone, short_sides=()):
    """Findings for one ring. Every gate, diode and resistor must lie inside a hole of the tap without
    touching it. The free space around the zone's inside and around every shape that no hole holds is
    followed out to the frame, and each opening there is one break."""
    tap = taps(cell, kind)
    found = []
    if tap.is_empty():
        return [Finding(kind, "missing")]

    # one piece across the whole width
    pieces = list(tap.each())
    if alone and len(pieces) > 1:
        found.append(Finding(kind, f"in {len(pieces)} pieces"))
    bounds = cell.boundary
    for piece in pieces:
        box = piece.bbox()
        left = box.left > bounds.left and not held_back(kind, bounds.left, box.left - bounds.left, short_sides)
        right = box.right < bounds.right and not held_back(kind, bounds.right, bounds.right - box.right, short_sides)
        if left or right:
            found.append(Finding(kind, "short of the cell width", centre(box)))

    # shapes strictly inside a hole; shrinking the holes by 1 nm rejects a shape that touches the ring
    enclosed = holes(tap).sized(-1)
    frame = zone.frame
    loose = db.Region()
    for name, shapes in devices(cell, kind).items():
        shapes = shapes.not_inside(enclosed)
        off_ring = shapes.not_interacting(tap)
        for polygon in shapes.interacting(tap).each():
            found.append(Finding(kind, f"{name} touches the ring", centre(polygon.bbox())))
        for polygon in off_ring.not_inside(frame).each():
            found.append(Finding(kind, f"{name} outside the ring", centre(polygon.bbox())))
        loose += off_ring.inside(frame)

    inside = zone.inside & (frame - tap)
    places = []
    for space, exits in openings(tap, inside + loose, frame):
        if exits:
            places.extend(exits)
        elif not db.Region(space).interacting(loose).is_empty():
            found.append(Finding(kind, f"{BREAK}, not located"))
    found.extend(Finding(kind, BREAK, place) for place in sorted(places, key=lambda place: (place.x, place.y)))
    return found


def check(cell, alone=True, zones_of_cells=None, short_sides=()):
    """One cell alone, or a row with the zones of its cells from row(); short_sides are the x of the sides
    where an endcap's short side stands."""
    cell.require(*LAYERS)
    if zones_of_cells is None:
        if not alone:
            raise BuildError(f"{cell.name}: a row needs the ring zones of its cells, so build it with rings.row")
        zones_of_cells = zones(cell)
    result = Result(cell.name)
    for kind in KINDS:
        result.findings.extend(check_kind(cell, kind, alone, zones_of_cells[kind], short_sides))
    return result


def check_cell(cell, endcap=None):
    """The cell alone and in its own row pair in both flips. An endcap (by default a cell of an endcap kind)
    stands at both ends of its row instead, short sides out, as tapcell places it."""
    if endcap is None:
        endcap = cell.name in endcaps()
    if not endcap:
        paired, placed = row(geometry.both_flips([cell]))
        return check(cell), check(paired, False, placed)
    paired, placed = row([(cell, False), (cell, True)])
    ends = (paired.boundary.left, paired.boundary.right)
    return check(cell, short_sides=(cell.boundary.left,)), check(paired, False, placed, ends)


def library_rows(cells, ends):
    """The library row of every cell in both flips, closed by each endcap in turn, or by none."""
    middle = geometry.both_flips([cell for cell in cells if cell.name not in ends])
    closing = [cell for cell in cells if cell.name in ends]
    if not closing:
        return [middle]
    return [[(end, False)] + middle + [(end, True)] for end in closing]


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

    ends = endcaps()
    whole = Result("library row")
    for sequence in library_rows(cells, ends):
        library, placed = row(sequence, "library row")
        closed = (library.boundary.left, library.boundary.right) if sequence[0][0].name in ends else ()
        whole.findings.extend(check(library, False, placed, closed).findings)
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
