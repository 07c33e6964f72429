"""Cell layout in klayout.db: the row template, and the steps that every kind of cell shares inside it."""

from pathlib import Path

import klayout.db as db

from . import ROOT, BuildError, kinds
from . import magic as generator
from .layers import LAYERS
from .rules import to_um
from .spec import NMOS
from .template import Template


class Drawing:
    """Regions by layer name, and labels, of one cell under construction."""

    def __init__(self, name, rules, template):
        self.name = name
        self.rules = rules
        self.template = template
        self.regions = {layer: db.Region() for layer in LAYERS}
        self.labels = []

    def add(self, layer, shape):
        self.regions[layer].insert(shape)

    def label(self, text, layer, point):
        self.labels.append((text, layer, point))

    def contact(self, x, y):
        half = self.rules.nm("Cnt.a") // 2
        self.add("Cont", db.Box(x - half, y - half, x + half, y + half))

    def contact_line(self, start, end):
        """Metal1 over a straight run of contacts, with the endcap enclosure on every side."""
        half = self.template.contact_metal_half
        box = db.Box(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                     max(start[0], end[0]) + half, max(start[1], end[1]) + half)
        self.add("Metal1", box)

    def via1(self, x, y):
        half = self.rules.nm("V1.a") // 2
        box = db.Box(x - half, y - half, x + half, y + half)
        self.add("Via1", box)
        return box

    def to_layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.name)
        for name, region in self.regions.items():
            if not region.is_empty():
                cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for text, layer, point in self.labels:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(point)))
        return layout


def draw_ring(drawing, ring, solid):
    """Activ, contacts and Metal1 of one guard ring; solid, or a hole under Act.b, fills the ring's hole with tap."""
    template = drawing.template
    activ = db.Region(ring.outer)
    if not solid and template.hollow(ring):
        activ -= db.Region(ring.inner)
    drawing.regions["Activ"] += activ

    columns = ring.columns
    for y in (ring.bottom, ring.top):
        for x in columns:
            drawing.contact(x, y)
        drawing.contact_line((columns[0], y), (columns[-1], y))
    for x in (columns[0], columns[-1]):
        for y in template.contact_rows(ring.bottom, ring.top)[1:-1]:
            drawing.contact(x, y)
        drawing.contact_line((x, ring.bottom), (x, ring.top))

    # A wall joins an abutting cell's wall, which can be a wide line, so a Metal1 gap beside it must meet
    # M1.e. A gap narrower than that has room for nothing and is filled.
    half = template.contact_metal_half
    gap = columns[-1] - columns[0] - 2 * half
    if 0 < gap < drawing.rules.nm("M1.e"):
        drawing.add("Metal1", db.Box(columns[0] - half, ring.bottom - half, columns[-1] + half, ring.top + half))
    return activ


def draw_template(drawing, solid=False):
    """Rails, both rings, NWell, pSD, boundary and the supply labels."""
    template, rules = drawing.template, drawing.rules

    # substrate ring and its implant
    ptap = template.ptap()
    activ = draw_ring(drawing, ptap, solid)
    drawing.regions["pSD"] += activ.sized(rules.nm("pSD.c1"))

    # NWell ring
    draw_ring(drawing, template.ntap(), solid)
    drawing.add("NWell", template.nwell())

    # rails
    for net, y in (("VSS", 0), ("VDD", template.height)):
        rail = template.rail(y)
        drawing.add("Metal1", rail)
        drawing.add("Metal1.pin", rail)
        drawing.label(net, "Metal1.text", rail.center())

    drawing.add("prBoundary", db.Box(0, 0, template.width, template.height))


class Part:
    """One generated device, with its shapes by layer, moved as it is placed."""

    def __init__(self, device, shapes):
        self.device = device
        self.shapes = {layer: region.dup() for layer, region in shapes.items()}

    def region(self, layer):
        return self.shapes.get(layer, db.Region())

    def box(self, layer):
        box = self.region(layer).bbox()
        if box.empty():
            raise BuildError(f"{self.device.name}: the generated {self.device.device} has no {layer}")
        return box

    def gates(self):
        return (self.region("GatPoly") & self.region("Activ")).merged().bbox()

    def stripes(self):
        """Metal1 over the diffusion contacts, left to right: source, drain, source and so on."""
        found = sorted((polygon.bbox() for polygon in self.region("Metal1").interacting(self.region("Activ")).each()),
                       key=lambda box: box.left)
        if len(found) != self.device.sizes["nf"] + 1:
            raise BuildError(f"{self.device.name}: {len(found)} diffusion contact stripes for "
                             f"{self.device.sizes['nf']} fingers")
        return found

    def pads(self):
        """Metal1 over the gate contacts."""
        return self.region("Metal1").not_interacting(self.region("Activ")).bbox()

    def move(self, dx, dy):
        for region in self.shapes.values():
            region.move(dx, dy)

    def turn(self, clockwise=False):
        """A quarter turn about the origin, counter-clockwise unless clockwise."""
        for region in self.shapes.values():
            region.transform(db.Trans(db.Trans.R270 if clockwise else db.Trans.R90))


def generate(spec, kind, run_dir=None, magic="magic"):
    """Every device of the spec through Magic, gate contacts facing the middle of the row."""
    requests = []
    for device in spec.devices:
        if device.device not in kind.places:
            raise BuildError(f"{spec.name}: {device.name} is a {device.device}, which {spec.kind} cells do not place")
        requests.append(generator.Request(device, "top" if device.device in NMOS else "bottom"))
    if run_dir is None:
        run_dir = ROOT / "build" / "magic" / spec.name
    shapes = generator.run(requests, run_dir, magic)
    return [Part(device, shapes[device.name]) for device in spec.devices]


def snap_up(value, grid):
    return -(-value // grid) * grid


def shift_within(name, lower, upper, grid, start=None):
    """The least shift that meets every lower bound, or start when given, checked against every bound.

    Bounds are (edge, limit, rule): a lower bound asks edge + shift >= limit, an upper one edge + shift <= limit.
    """
    shift = snap_up(max(limit - edge for edge, limit, _ in lower), grid) if start is None else start
    for edge, limit, rule in lower:
        if edge + shift < limit:
            raise BuildError(f"{name} does not fit: {rule} is short by {to_um(limit - edge - shift):g} um")
    for edge, limit, rule in upper:
        if edge + shift > limit:
            raise BuildError(f"{name} does not fit: {rule} is short by {to_um(edge + shift - limit):g} um")
    return shift


def centred(name, bounds, shift, grid):
    """Shift in x, snapped to the grid, checked against bounds that hold on both sides: (box, least x, greatest x, rule)."""
    return shift_within(name, [(box.left, least, rule) for box, least, _, rule in bounds],
                        [(box.right, most, rule) for box, _, most, rule in bounds], grid, snap_up(shift, grid))


def transposed(box):
    """x and y exchanged, so that the x helpers serve in y."""
    return db.Box(box.bottom, box.left, box.top, box.right)


def gate_strap(part, side, height):
    """Metal1 over the gate pads, tall enough for a Via1 with its endcap enclosure."""
    pads = part.pads()
    if side == "top":
        return db.Box(pads.left, pads.bottom, pads.right, max(pads.top, pads.bottom + height))
    return db.Box(pads.left, min(pads.bottom, pads.top - height), pads.right, pads.top)


def union(parts, layer):
    box = db.Box()
    for part in parts:
        box += part.box(layer)
    return box


def place_nmos(drawing, part, strap_height):
    """Move an NMOS up into the ptap ring, gate contacts on top. A thick-oxide NMOS also keeps its
    oxide clear of the ring and the cell edges (oxide_bounds) and its gates pSD.j1 from the ring's pSD."""
    template, nm = drawing.template, drawing.rules.nm
    ring = template.ptap()
    inner = ring.inner
    # the ring's pSD reaches pSD.c1 into the hole
    hole = inner.enlarged(-nm("pSD.c1"), -nm("pSD.c1"))
    strap = gate_strap(part, "top", strap_height)
    poly, activ, gate, metal = part.box("GatPoly"), part.box("Activ"), part.gates(), part.box("Metal1")
    lower = [
        (poly.bottom, inner.bottom + nm("Gat.d"), "Gat.d"),
        (activ.bottom, inner.bottom + nm("Act.b"), "Act.b"),
        (activ.bottom, hole.bottom + nm("pSD.d"), "pSD.d"),
        (gate.bottom, hole.bottom + nm("pSD.j"), "pSD.j"),
        (metal.bottom, template.rail_width // 2 + nm("M1.b"), "M1.b"),
    ]
    upper = [
        (poly.top, inner.top - nm("Gat.d"), "Gat.d"),
        (activ.top, inner.top - nm("Act.b"), "Act.b"),
        (activ.top, hole.top - nm("pSD.d"), "pSD.d"),
        (gate.top, hole.top - nm("pSD.j"), "pSD.j"),
        (strap.top, ring.top - template.contact_metal_half - nm("M1.b"), "M1.b"),
    ]
    if thick(part):
        _, (oxide_lower, oxide_upper) = oxide_bounds(drawing, part, ring)
        lower += oxide_lower + [(gate.bottom, hole.bottom + nm("pSD.j1"), "pSD.j1")]
        upper += oxide_upper + [(gate.top, hole.top - nm("pSD.j1"), "pSD.j1")]
    dy = shift_within(f"{part.device.name} in the ptap ring", lower, upper, drawing.rules.grid_nm)
    part.move(0, dy)


# thick oxide

def thick(part):
    return not part.region("ThickGateOx").is_empty()


def check_oxide(drawing, part):
    """Stop unless the part's ThickGateOx covers its Activ by TGO.a, as Magic draws it. The deck measures
    TGO.c (around the gates) over Activ only, so it holds wherever TGO.a does."""
    oxide = part.region("ThickGateOx")
    if not (part.region("Activ").sized(drawing.rules.nm("TGO.a")) - oxide).is_empty():
        raise BuildError(f"{drawing.name}: the ThickGateOx of {part.device.name} does not cover its Activ by TGO.a")


def oxide_bounds(drawing, part, ring):
    """Bounds on a thick-oxide part's ThickGateOx, as shift_within takes them: (lower, upper) in x, then
    (lower, upper) in y, each bound as (edge, limit, rule) along its own axis.

    The oxide keeps TGO.b from the ring's Activ, and half of TGO.e from every cell edge, because the same
    cell may stand beside it, or across a shared rail in the flipped row, with its own oxide as close."""
    template, nm = drawing.template, drawing.rules.nm
    check_oxide(drawing, part)
    oxide = part.box("ThickGateOx")
    inner = ring.inner
    half = snap_up(-(-nm("TGO.e") // 2), drawing.rules.grid_nm)
    return (([(oxide.left, half, "TGO.e"), (oxide.left, inner.left + nm("TGO.b"), "TGO.b")],
             [(oxide.right, template.width - half, "TGO.e"), (oxide.right, inner.right - nm("TGO.b"), "TGO.b")]),
            ([(oxide.bottom, half, "TGO.e"), (oxide.bottom, inner.bottom + nm("TGO.b"), "TGO.b")],
             [(oxide.top, template.height - half, "TGO.e"), (oxide.top, inner.top - nm("TGO.b"), "TGO.b")]))


def place_pmos(drawing, part, strap_height):
    """Move a PMOS into the ntap ring, gate contacts below."""
    template, nm = drawing.template, drawing.rules.nm
    ring = template.ntap()
    inner = ring.inner
    well = template.nwell()
    strap = gate_strap(part, "bottom", strap_height)
    poly, activ, metal = part.box("GatPoly"), part.box("Activ"), part.box("Metal1")
    implant, nwell = part.box("pSD"), part.box("NWell")
    dy = shift_within(f"{part.device.name} in the ntap ring", [
        (strap.bottom, ring.bottom + template.contact_metal_half + nm("M1.b"), "M1.b"),
        (poly.bottom, inner.bottom + nm("Gat.d"), "Gat.d"),
        (activ.bottom, inner.bottom + nm("Act.b"), "Act.b"),
        (implant.bottom, inner.bottom + nm("pSD.d1"), "pSD.d1"),
        (nwell.bottom, well.bottom, "the template's NWell"),
    ], [
        (metal.top, template.height - template.rail_width // 2 - nm("M1.b"), "M1.b"),
        (poly.top, inner.top - nm("Gat.d"), "Gat.d"),
        (activ.top, inner.top - nm("Act.b"), "Act.b"),
        (implant.top, inner.top - nm("pSD.d1"), "pSD.d1"),
        (nwell.top, well.top, "the template's NWell"),
    ], drawing.rules.grid_nm)
    part.move(0, dy)


class Nets:
    """Metal by net, so that the generator can stop on a short or a spacing before DRC does."""

    def __init__(self):
        self.metal = {}

    def add(self, layer, net, shape):
        self.metal.setdefault(layer, {}).setdefault(net, db.Region()).insert(shape)

    def check(self, name, layer, rule, space):
        found = sorted(self.metal.get(layer, {}).items())
        for index, (one, first) in enumerate(found):
            for two, second in found[index + 1:]:
                if not (first & second).is_empty():
                    raise BuildError(f"{name}: {one} and {two} touch on {layer}")
                if not first.merged().separation_check(second.merged(), space, False, db.Metrics.Euclidian).is_empty():
                    raise BuildError(f"{name}: {one} and {two} come closer than {rule} on {layer}")


def template_nets(drawing):
    """The template's Metal1 by supply: VSS below the NWell, VDD in it."""
    nets = Nets()
    for polygon in drawing.regions["Metal1"].merged().each():
        nets.add("Metal1", "VSS" if polygon.bbox().center().y < drawing.template.nwell_bottom else "VDD", polygon)
    return nets


def pin_bar_width(rules):
    """A Metal2 pin wide enough for two access points with their via landing at every placement offset."""
    landing = rules.nm("V1.a") + 2 * rules.nm("M2.c1")
    return snap_up(rules.tpl_nm("pin_metal2_width") + landing, rules.grid_nm)


def bar_margin(rules):
    """How far an outer Metal2 bar stands from the cell edge: half the wide-metal space."""
    return snap_up(rules.nm("M2.e") // 2, rules.grid_nm)


def draw_pin_bar(drawing, nets, net, bar):
    drawing.add("Metal2", bar)
    nets.add("Metal2", net, bar)
    drawing.add("Metal2.pin", bar)
    drawing.label(net, "Metal2.text", bar.center())


def drain_strap(drawing, nets, part, net, bar, at="middle"):
    """A Via1 on every drain stripe of part, joined on Metal2 and run out to the bar between x = bar[0] and
    bar[1]. The strap lies at the middle of the diffusion, or at the inner end of the stripes (towards the
    middle of the row) or their outer end (towards the rail). Returns the strap."""
    nm, grid = drawing.rules.nm, drawing.rules.grid_nm
    via_half = nm("V1.a") // 2
    stripes = part.stripes()[1::2]
    reach = via_half + nm("V1.c1")
    upward = (at == "inner") == (part.device.device in NMOS)
    if at == "middle":
        y = snap_up(part.box("Activ").center().y, grid)
    elif upward:
        y = (min(stripe.top for stripe in stripes) - reach) // grid * grid
    else:
        y = snap_up(max(stripe.bottom for stripe in stripes) + reach, grid)
    vias = []
    for stripe in stripes:
        if stripe.width() < nm("V1.a") + 2 * nm("V1.c"):
            raise BuildError(f"{drawing.name}: a drain stripe of {part.device.name} is too narrow for Via1")
        vias.append(drawing.via1(stripe.center().x, y))
        nets.add("Metal1", net, stripe)
    margin = nm("M2.c1")
    strap = db.Box(min(min(via.left for via in vias) - margin, bar[0]), y - via_half - margin,
                   max(max(via.right for via in vias) + margin, bar[1]), y + via_half + margin)
    drawing.add("Metal2", strap)
    nets.add("Metal2", net, strap)
    return strap


def drains_to_top_rail(drawing, nets, part):
    """An NMOS's drains joined to the VDD rail over the ptap ring's upper segment: a drain strap at the
    inner end of the stripes, a Metal2 riser from it over each drain, and a Via1 on a Metal1 tab that
    hangs from the rail, so that no Metal2 reaches past the cell's top edge."""
    template, nm, grid = drawing.template, drawing.rules.nm, drawing.rules.grid_nm
    middle = part.box("Activ").center().x
    strap = drain_strap(drawing, nets, part, "VDD", (middle, middle), "inner")
    reach = nm("V1.a") // 2 + nm("V1.c1")
    landing = nm("V1.a") // 2 + nm("M2.c1")
    rail = template.height - template.rail_width // 2
    # the via and the riser's top keep clear of the power grid's via stack on the rail
    via_clear, metal_clear = template.rail_clearances()
    highest = min(rail - reach, template.height - via_clear - nm("V1.a") // 2, template.height - metal_clear - landing)
    y = highest // grid * grid
    for stripe in part.stripes()[1::2]:
        x = stripe.center().x
        tab = db.Box(x - reach, y - reach, x + reach, rail)
        drawing.add("Metal1", tab)
        nets.add("Metal1", "VDD", tab)
        drawing.via1(x, y)
        riser = db.Box(x - landing, strap.bottom, x + landing, y + landing)
        drawing.add("Metal2", riser)
        nets.add("Metal2", "VDD", riser)


def sources_to_rails(drawing, nets, nmos, pmos):
    """Source stripes on Metal1 straight down to VSS and up to VDD."""
    for part in nmos:
        stripes_to_rail(drawing, nets, part.stripes()[0::2], "VSS")
    for part in pmos:
        stripes_to_rail(drawing, nets, part.stripes()[0::2], "VDD")


def stripes_to_rail(drawing, nets, stripes, supply):
    """Stripes on Metal1 straight down to VSS or up to VDD."""
    for stripe in stripes:
        if supply == "VSS":
            drawing.add("Metal1", db.Box(stripe.left, 0, stripe.right, stripe.bottom))
        else:
            drawing.add("Metal1", db.Box(stripe.left, stripe.top, stripe.right, drawing.template.height))
        nets.add("Metal1", supply, stripe)


# drains of a rail clamp

def via_column(drawing, x, bottom, top):
    """Via1 at x from bottom to top on Metal1 that is as narrow as a Via1 with V1.c, so each via keeps
    V1.c1 from the ends, at the least pitch V1.b allows. Returns the vias."""
    nm, grid = drawing.rules.nm, drawing.rules.grid_nm
    half = nm("V1.a") // 2
    reach = half + nm("V1.c1")
    pitch = nm("V1.a") + nm("V1.b")
    if top - bottom < 2 * reach:
        raise BuildError(f"{drawing.name}: {to_um(top - bottom):g} um of Metal1 at x = {to_um(x):g} um "
                         "cannot hold a Via1 with V1.c1 at both ends")
    count = (top - bottom - 2 * reach) // pitch + 1
    first = snap_up(bottom + reach + (top - bottom - 2 * reach - (count - 1) * pitch) // 2, grid)
    return [drawing.via1(x, first + index * pitch) for index in range(count)]


def rise_to_vdd(drawing, nets, x, vias):
    """A Metal2 bar from vias up into the ntap ring's hole, where a second column of Via1 lands on a Metal1
    strap from the ring's lower segment to the VDD rail. Returns the bar.

    The bar stops inside the hole, because a via on the rail itself would come within V1.b of the same via
    in the flipped row above."""
    template, nm = drawing.template, drawing.rules.nm
    ring = template.ntap()
    strap = db.Box(x - nm("V1.a") // 2 - nm("V1.c1"), ring.bottom, x + nm("V1.a") // 2 + nm("V1.c1"), template.height)
    drawing.add("Metal1", strap)
    nets.add("Metal1", "VDD", strap)
    # the top via and the bar over it keep clear of the power grid's via stack on the rail
    via_clear, metal_clear = template.rail_clearances()
    highest = min(template.height - via_clear, template.height - metal_clear - nm("M2.c"))
    landed = via_column(drawing, x, ring.bottom, min(template.height - template.rail_width // 2, highest + nm("V1.c1")))
    side = nm("V1.a") // 2 + nm("M2.c1")
    bar = db.Box(x - side, min(via.bottom for via in vias) - nm("M2.c"),
                 x + side, max(via.top for via in landed) + nm("M2.c"))
    drawing.add("Metal2", bar)
    nets.add("Metal2", "VDD", bar)
    return bar


def drains_to_vdd(drawing, nets, part):
    """Every drain of an NMOS clamp up to VDD: a column of Via1 along each drain stripe and a Metal2 bar over
    it to the VDD rail. Returns the bars, left to right."""
    nm = drawing.rules.nm
    bars = []
    for stripe in part.stripes()[1::2]:
        if stripe.width() < nm("V1.a") + 2 * nm("V1.c"):
            raise BuildError(f"{drawing.name}: a drain stripe of {part.device.name} is too narrow for Via1")
        nets.add("Metal1", "VDD", stripe)
        x = stripe.center().x
        bars.append(rise_to_vdd(drawing, nets, x, via_column(drawing, x, stripe.bottom, stripe.top)))
    return bars


def row_bounds(drawing, parts, nmos):
    """Bounds in x on a row of devices inside its ring, left and right, as shift_within takes them.
    A butted end keeps its gate clear of the moved contacts in place of Act.b from the ring."""
    template, nm = drawing.template, drawing.rules.nm
    inner = (template.ptap() if nmos else template.ntap()).inner
    ring_metal = template.contact_metal_half + nm("M1.b")
    gates = db.Box()
    for part in parts:
        gates += part.gates()
    poly, activ = union(parts, "GatPoly"), union(parts, "Activ")
    bounds = {}
    for side, end in (("left", parts[0]), ("right", parts[-1])):
        left = side == "left"
        inward = 1 if left else -1
        wall = inner.left if left else inner.right

        def edge(box):
            return box.left if left else box.right

        def limit(distance):
            return wall + inward * distance

        found = [(edge(poly), limit(nm("Gat.d")), "Gat.d")]
        metal = union(parts, "Metal1")
        if nmos:
            found.append((edge(gates), limit(nm("pSD.c1") + nm("pSD.j")), "pSD.j"))
        if side in end.device.butt:
            found += butt_bounds(template, end, side)
            butted = outer_stripe(end, side)
            metal = db.Box()
            for part in parts:
                for polygon in part.region("Metal1").each():
                    if part is not end or polygon.bbox() != butted:
                        metal += polygon.bbox()
        else:
            found.append((edge(activ), limit(nm("Act.b")), "Act.b"))
            if nmos:
                found.append((edge(activ), limit(nm("pSD.c1") + nm("pSD.d")), "pSD.d"))
            else:
                found.append((edge(union(parts, "pSD")), limit(nm("pSD.d1")), "pSD.d1"))
        found.append((edge(metal), ring_metal if left else template.width - ring_metal, "M1.b"))
        bounds[side] = found
    return bounds["left"], bounds["right"]


# butted and shared sources

ROLES = {"s": "source", "d": "drain"}


def ring_of(device):
    """The ring that holds a MOS, and its net."""
    return ("ptap", "VSS") if device.device in NMOS else ("ntap", "VDD")


def outer_terminal(device, side):
    """The terminal under a MOS's outer stripe on one side. Magic starts every device with a source on the
    left, so the right stripe is a source only when the finger count is even."""
    return "s" if side == "left" or device.sizes["nf"] % 2 == 0 else "d"


def check_joins(spec):
    """Stop where the spec butts or shares a stripe that is a drain, or a source on another net than the
    ring or the neighbour."""
    by_name = {device.name: device for device in spec.devices}
    for device in spec.devices:
        for side in device.butt:
            ring, supply = ring_of(device)
            terminal = outer_terminal(device, side)
            net = device.terminals[terminal]
            if terminal != "s" or net != supply:
                raise BuildError(f"{spec.name}: {device.name} cannot butt its {side} stripe into the {ring} ring, "
                                 f"since that stripe is its {ROLES[terminal]} on {net} and the ring is on {supply}")
        if device.share:
            other = by_name.get(device.share)
            if other is None:
                raise BuildError(f"{spec.name}: {device.name} shares its stripe with {device.share}, "
                                 "which the cell does not hold")
            mine, theirs = outer_terminal(device, "right"), outer_terminal(other, "left")
            first, second = device.terminals[mine], other.terminals[theirs]
            if mine != "s" or theirs != "s" or first != second:
                raise BuildError(f"{spec.name}: {device.name} and {other.name} cannot share a stripe, since "
                                 f"{device.name}'s right stripe is its {ROLES[mine]} on {first} and "
                                 f"{other.name}'s left stripe its {ROLES[theirs]} on {second}")


def butt_edges(template, nmos, side):
    """x of the implant edge at a source butted into one side wall of a ring, and of the outer edge of the
    source's contacts, Cnt.g1 (N+ source) or Cnt.g2 (P+ source) inside it.

    At the ptap ring the edge is the ring's own pSD. At the ntap ring the PMOS implant stops pSD.d1 short
    of the wall's N+, Cnt.g1 from the wall's contacts and pSD.f past the wall's outer edge, whichever lies
    furthest in. Either way the tie keeps pSD.e (P+) or pSD.f (N+) of Activ at the butt.
    """
    rules = template.rules
    nm = rules.nm
    ring = template.ptap() if nmos else template.ntap()
    left = side == "left"
    inward = 1 if left else -1
    outer = ring.outer.left if left else ring.outer.right
    if nmos:
        depth, tie = template.ring_width + nm("pSD.c1"), "pSD.e"
    else:
        wall_contact = template.half_ring + nm("Cnt.a") // 2
        depth = max(template.ring_width + nm("pSD.d1"), wall_contact + nm("Cnt.g1"), nm("pSD.f"))
        depth, tie = snap_up(depth, rules.grid_nm), "pSD.f"
    if depth < nm(tie):
        raise BuildError(f"a source butted into the {'ptap' if nmos else 'ntap'} ring leaves "
                         f"{to_um(depth):g} um of tie, under {tie}")
    edge = outer + inward * depth
    return edge, edge + inward * nm("Cnt.g1" if nmos else "Cnt.g2")


def butt_bounds(template, part, side):
    """Bounds in x, as shift_within takes them, that keep a butted side's outer gate Cnt.f past the moved
    contacts, and a PMOS gate pSD.i inside its cut implant."""
    nm = template.rules.nm
    nmos = part.device.device in NMOS
    edge, contact = butt_edges(template, nmos, side)
    inward = 1 if side == "left" else -1
    gate = part.gates().left if side == "left" else part.gates().right
    rule = "Cnt.g1" if nmos else "Cnt.g2"
    bounds = [(gate, contact + inward * (nm("Cnt.a") + nm("Cnt.f")), rule)]
    if not nmos:
        bounds.append((gate, edge + inward * nm("pSD.i"), "pSD.i"))
    return bounds


def outer_stripe(part, side):
    stripes = part.stripes()
    return stripes[0] if side == "left" else stripes[-1]


def move_stripe(part, stripe, dx):
    """Move the contacts and Metal1 of one stripe of part along x; returns the moved Metal1."""
    contacts = part.region("Cont").inside(db.Region(stripe))
    metal = part.region("Metal1").interacting(contacts)
    part.shapes["Cont"] = (part.region("Cont") - contacts) + contacts.moved(dx, 0)
    part.shapes["Metal1"] = (part.region("Metal1") - metal) + metal.moved(dx, 0)
    return stripe.moved(dx, 0)


def butt_source(drawing, part, side):
    """Extend a placed device's outer source to the side wall of its ring: the stripe moves out to the
    implant edge plus Cnt.g1 or Cnt.g2, Activ fills the space to the ring, a PMOS implant is cut at its
    edge, and Metal1 joins the stripe to the wall's, which lies within M1.b on the same net."""
    template, rules = drawing.template, drawing.rules
    nmos = part.device.device in NMOS
    ring = template.ptap() if nmos else template.ntap()
    left = side == "left"
    inward = 1 if left else -1
    edge, contact = butt_edges(template, nmos, side)
    name = f"{part.device.name} butted {side}"

    stripe = outer_stripe(part, side)
    contacts = part.region("Cont").inside(db.Region(stripe)).bbox()
    dx = contact - (contacts.left if left else contacts.right)
    if dx * inward > 0:
        raise BuildError(f"{name}: its contacts stand {to_um(dx * inward):g} um nearer the wall than "
                         f"{'Cnt.g1' if nmos else 'Cnt.g2'} inside the implant edge")
    moved = move_stripe(part, stripe, dx)

    activ = part.box("Activ")
    tie = to_um(activ.height()) * to_um(abs(edge - (ring.outer.left if left else ring.outer.right)))
    source = to_um(activ.height()) * to_um(abs((part.gates().left if left else part.gates().right) - edge))
    if min(tie, source) < rules["pSD.g"]:
        raise BuildError(f"{name}: the Activ on one side of the implant edge is under pSD.g")
    if left:
        part.shapes["Activ"].insert(db.Box(ring.inner.left, activ.bottom, activ.left, activ.top))
    else:
        part.shapes["Activ"].insert(db.Box(activ.right, activ.bottom, ring.inner.right, activ.top))
    if not nmos:
        implant = part.box("pSD")
        beyond = db.Box(min(implant.left, edge) - 1, implant.bottom, edge, implant.top) if left else \
            db.Box(edge, implant.bottom, max(implant.right, edge) + 1, implant.top)
        part.shapes["pSD"] = part.region("pSD") - db.Region(beyond)

    # over the stripe's run to its rail too, so that no notch is left at the ring's corner
    wall = 0 if left else template.width
    bottom, top = (0, moved.top) if nmos else (moved.bottom, template.height)
    drawing.add("Metal1", db.Box(min(wall, moved.left), bottom, max(wall, moved.right), top))


def share_gap(drawing, left, right):
    """Least distance from the last gate of left to the first gate of right when both share their facing
    source stripe in one Activ. The stripe holds a contact with Cnt.f on both sides. Where one Activ is
    taller, the taller one is notched back to Act.c from its own gate, and that notch must keep Gat.d from
    the other device's poly beside it."""
    rules = drawing.rules
    nm = rules.nm
    least = 2 * nm("Cnt.f") + nm("Cnt.a")
    last, first = left.gates().right, right.gates().left
    for tall, short, poly, reach in ((right, left, left.region("GatPoly"), lambda box: box.right - last),
                                     (left, right, right.region("GatPoly"), lambda box: first - box.left)):
        for band in notch_bands(tall.box("Activ"), short.box("Activ")):
            beside = poly & db.Region(band.enlarged(0, nm("Gat.d")))
            if not beside.is_empty():
                least = max(least, reach(beside.bbox()) + nm("Gat.d") + nm("Act.c"))
    return snap_up(least, rules.grid_nm)


def notch_bands(tall, short):
    """Rows of the taller Activ that the shorter one does not reach, as boxes of unbounded width."""
    far = abs(tall.left) + abs(tall.right) + abs(short.left) + abs(short.right) + 1
    bands = []
    if tall.top > short.top:
        bands.append(db.Box(-far, max(short.top, tall.bottom), far, tall.top))
    if tall.bottom < short.bottom:
        bands.append(db.Box(-far, tall.bottom, far, min(short.bottom, tall.top)))
    return bands


def share_source(drawing, left, right):
    """Join two placed devices through their facing source stripe. One column of contacts is kept, the
    shorter device's, in the middle of the stripe, and the other device's Metal1 stripe is laid over it;
    the taller Activ is notched back to Act.c from its gate in the rows that the shorter one does not reach."""
    rules = drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    last, first = left.gates().right, right.gates().left
    one, two = left.box("Activ"), right.box("Activ")
    if one.bottom >= two.bottom and one.top <= two.top:
        short, tall = left, right
    elif two.bottom >= one.bottom and two.top <= one.top:
        short, tall = right, left
    else:
        raise BuildError(f"{drawing.name}: {left.device.name} and {right.device.name} cannot share a stripe, "
                         "since neither Activ spans the other's height")

    kept = outer_stripe(short, "right" if short is left else "left")
    contacts = short.region("Cont").inside(db.Region(kept)).bbox()
    column = last + (first - last - nm("Cnt.a")) // 2 // grid * grid
    moved = move_stripe(short, kept, column - contacts.left)
    dropped = outer_stripe(tall, "left" if tall is right else "right")
    gone = tall.region("Cont").inside(db.Region(dropped))
    tall.shapes["Cont"] = tall.region("Cont") - gone
    tall.shapes["Metal1"] = (tall.region("Metal1") - tall.region("Metal1").interacting(db.Region(dropped))) + \
        short.region("Metal1").interacting(db.Region(moved))

    reach = short.box("Activ")
    short.shapes["Activ"].insert(db.Box(last, reach.bottom, first, reach.top))
    for band in notch_bands(tall.box("Activ"), reach):
        if tall is right:
            cut = db.Box(band.left, band.bottom, first - nm("Act.c"), band.top)
        else:
            cut = db.Box(last + nm("Act.c"), band.bottom, band.right, band.top)
        tall.shapes["Activ"] = tall.region("Activ") - db.Region(cut)


def tie_gates(drawing, nets, part, side, supply):
    """The gate strap run over the inner segment of the ring that holds part, which ties the gate off."""
    template = drawing.template
    strap = gate_strap(part, side, drawing.rules.nm("V1.a") + 2 * drawing.rules.nm("V1.c1"))
    segment = template.ptap().top if side == "top" else template.ntap().bottom
    tie = db.Box(strap.left, min(strap.bottom, segment), strap.right, max(strap.top, segment))
    drawing.add("Metal1", tie)
    nets.add("Metal1", supply, tie)


def place_resistor(drawing, resistor):
    """Turn a resistor along x at the left of the ptap ring's hole, centred in y, kept from the ring's tap,
    implant and metal. Returns its EXTBlock, Rppd.d around the body."""
    resistor.turn()
    return place_resistors(drawing, [[resistor]])[0]


def place_resistors(drawing, rows, side="left"):
    """Resistors that lie along x, in rows at one side of the ptap ring's hole: end to end in a row, rows
    one over the other from the bottom, the whole block centred in y and kept from the ring's tap, implant
    and metal. Returns the EXTBlock of each resistor, Rppd.d around its body, row by row.

    Neighbours stand twice Rppd.d apart, so that their EXTBlocks and implants join in one rectangle and
    the SalBlocks of two rows merge. A gap would have to keep EXTB.b, and the hole has no room for it."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    gap = 2 * nm("Rppd.d")
    if gap < nm("Gat.b"):
        raise BuildError(f"{drawing.name}: resistors twice Rppd.d apart would break Gat.b")

    def extent(part):
        return (part.region("GatPoly") + part.region("PolyRes")).bbox()

    bottom = 0
    for row in rows:
        right = 0
        for part in row:
            body = extent(part)
            part.move(right - body.left, bottom - body.bottom)
            right += body.width() + gap
        bottom += max(extent(part).height() for part in row) + gap
    for lower, upper in zip(rows, rows[1:]):
        below = db.Region()
        for part in lower:
            below += part.region("SalBlock")
        if all(below.interacting(part.region("SalBlock")).is_empty() for part in upper):
            raise BuildError(f"{drawing.name}: the SalBlocks of two rows of resistors do not merge")

    parts = [part for row in rows for part in row]
    ring = template.ptap()
    inner = ring.inner
    block = db.Box()
    for part in parts:
        block += extent(part).enlarged(nm("Rppd.d"), nm("Rppd.d"))
    salicide, metal = union(parts, "SalBlock"), union(parts, "Metal1")
    implant_edge = nm("pSD.c1") + nm("EXTB.c")
    ring_metal = template.contact_metal_half + nm("M1.b")
    name = f"{'/'.join(part.device.name for part in parts)} in the ptap ring"
    if side == "left":
        dx = shift_within(name, [
            (block.left, inner.left + implant_edge, "EXTB.c"),
            (salicide.left, inner.left + nm("Sal.d"), "Sal.d"),
            (metal.left, ring_metal, "M1.b"),
        ], [], grid)
    else:
        upper = [
            (block.right, inner.right - implant_edge, "EXTB.c"),
            (salicide.right, inner.right - nm("Sal.d"), "Sal.d"),
            (metal.right, template.width - ring_metal, "M1.b"),
        ]
        dx = shift_within(name, [], upper, grid, min(limit - edge for edge, limit, _ in upper) // grid * grid)
    dy = centred(name, [
        (transposed(block), inner.bottom + implant_edge, inner.top - implant_edge, "EXTB.c"),
        (transposed(salicide), inner.bottom + nm("Sal.d"), inner.top - nm("Sal.d"), "Sal.d"),
        (transposed(metal), ring.bottom + ring_metal, ring.top - ring_metal, "M1.b"),
    ], (inner.bottom + inner.top) // 2 - block.center().y, grid)
    for part in parts:
        part.move(dx, dy)
    return [extent(part).enlarged(nm("Rppd.d"), nm("Rppd.d")) for part in parts]


def merge_parts(drawing, parts):
    for part in parts:
        for layer, region in part.shapes.items():
            drawing.regions[layer] += region


def build(spec, rules, run_dir=None, magic="magic"):
    """The layout of one cell from its spec: the template, then whatever the cell's kind draws inside it.
    Devices come from Magic, run in run_dir."""
    kind = kinds.of(spec)
    check_joins(spec)
    template = (kind.template or Template)(rules, spec.sites)
    drawing = Drawing(spec.name, rules, template)
    draw_template(drawing, kind.solid)
    if kind.draw is not None:
        kind.draw(drawing, spec, generate(spec, kind, run_dir, magic))
    return drawing.to_layout()


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
