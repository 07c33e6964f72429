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

    def turn(self):
        """A quarter turn counter-clockwise about the origin."""
        for region in self.shapes.values():
            region.transform(db.Trans(db.Trans.R90))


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
    """Move an NMOS up into the ptap ring, gate contacts on top."""
    template, nm = drawing.template, drawing.rules.nm
    ring = template.ptap()
    inner = ring.inner
    # the ring's pSD reaches pSD.c1 into the hole
    hole = inner.enlarged(-nm("pSD.c1"), -nm("pSD.c1"))
    strap = gate_strap(part, "top", strap_height)
    poly, activ, gate, metal = part.box("GatPoly"), part.box("Activ"), part.gates(), part.box("Metal1")
    dy = shift_within(f"{part.device.name} in the ptap ring", [
        (poly.bottom, inner.bottom + nm("Gat.d"), "Gat.d"),
        (activ.bottom, inner.bottom + nm("Act.b"), "Act.b"),
        (activ.bottom, hole.bottom + nm("pSD.d"), "pSD.d"),
        (gate.bottom, hole.bottom + nm("pSD.j"), "pSD.j"),
        (metal.bottom, template.rail_width // 2 + nm("M1.b"), "M1.b"),
    ], [
        (poly.top, inner.top - nm("Gat.d"), "Gat.d"),
        (activ.top, inner.top - nm("Act.b"), "Act.b"),
        (activ.top, hole.top - nm("pSD.d"), "pSD.d"),
        (gate.top, hole.top - nm("pSD.j"), "pSD.j"),
        (strap.top, ring.top - template.contact_metal_half - nm("M1.b"), "M1.b"),
    ], drawing.rules.grid_nm)
    part.move(0, dy)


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


def drain_strap(drawing, nets, part, net, bar):
    """A Via1 on every drain stripe of part, joined on Metal2 at the middle of the diffusion and run out
    to the bar between x = bar[0] and bar[1]. Returns the strap."""
    nm, grid = drawing.rules.nm, drawing.rules.grid_nm
    via_half = nm("V1.a") // 2
    y = snap_up(part.box("Activ").center().y, grid)
    vias = []
    for stripe in part.stripes()[1::2]:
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


def sources_to_rails(drawing, nets, nmos, pmos):
    """Source stripes on Metal1 straight down to VSS and up to VDD."""
    for part in nmos:
        for stripe in part.stripes()[0::2]:
            drawing.add("Metal1", db.Box(stripe.left, 0, stripe.right, stripe.bottom))
            nets.add("Metal1", "VSS", stripe)
    for part in pmos:
        for stripe in part.stripes()[0::2]:
            drawing.add("Metal1", db.Box(stripe.left, stripe.top, stripe.right, drawing.template.height))
            nets.add("Metal1", "VDD", stripe)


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
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    resistor.turn()
    ring = template.ptap()
    inner = ring.inner
    block = (resistor.region("GatPoly") + resistor.region("PolyRes")).bbox().enlarged(nm("Rppd.d"), nm("Rppd.d"))
    salicide, metal = resistor.box("SalBlock"), resistor.box("Metal1")
    implant_edge = nm("pSD.c1") + nm("EXTB.c")
    ring_metal = template.contact_metal_half + nm("M1.b")
    name = f"{resistor.device.name} in the ptap ring"
    dx = shift_within(name, [
        (block.left, inner.left + implant_edge, "EXTB.c"),
        (salicide.left, inner.left + nm("Sal.d"), "Sal.d"),
        (metal.left, ring_metal, "M1.b"),
    ], [], grid)
    dy = centred(name, [
        (transposed(block), inner.bottom + implant_edge, inner.top - implant_edge, "EXTB.c"),
        (transposed(salicide), inner.bottom + nm("Sal.d"), inner.top - nm("Sal.d"), "Sal.d"),
        (transposed(metal), ring.bottom + ring_metal, ring.top - ring_metal, "M1.b"),
    ], (inner.bottom + inner.top) // 2 - block.center().y, grid)
    resistor.move(dx, dy)
    return block.moved(dx, dy)


def merge_parts(drawing, parts):
    for part in parts:
        for layer, region in part.shapes.items():
            drawing.regions[layer] += region


def build(spec, rules, run_dir=None, magic="magic"):
    """The layout of one cell from its spec: the template, then whatever the cell's kind draws inside it.
    Devices come from Magic, run in run_dir."""
    kind = kinds.of(spec)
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
