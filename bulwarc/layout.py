"""Cell layout in klayout.db: the row template around whatever the cell's kind places inside it."""

from pathlib import Path

import klayout.db as db

from . import ROOT, BuildError
from . import magic as generator
from .layers import LAYERS
from .rules import to_um
from .spec import NMOS, PMOS, TRANSISTORS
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
    """Activ, contacts and Metal1 of one guard ring; solid fills the ring's hole with tap."""
    template = drawing.template
    activ = db.Region(ring.outer)
    if not solid:
        activ -= db.Region(ring.inner)
    drawing.regions["Activ"] += activ

    columns = template.contact_columns()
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
    solid = solid or not template.hollow()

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


def generate(spec, run_dir=None, magic="magic"):
    """Every device of the spec through Magic, gate contacts facing the middle of the row."""
    requests = []
    for device in spec.devices:
        if device.device not in TRANSISTORS:
            raise BuildError(f"{spec.name}: {device.name} is a {device.device}, which logic cells do not place")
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


def gate_strap(part, side, height):
    """Metal1 over the gate pads, tall enough for a Via1 with its endcap enclosure."""
    pads = part.pads()
    if side == "top":
        return db.Box(pads.left, pads.bottom, pads.right, max(pads.top, pads.bottom + height))
    return db.Box(pads.left, min(pads.bottom, pads.top - height), pads.right, pads.top)


def place_stage(drawing, nmos, pmos):
    """Move the NMOS into the ptap ring and the PMOS into the ntap ring, centred in x; return both gate straps."""
    template, rules = drawing.template, drawing.rules
    nm = rules.nm
    grid = rules.grid_nm
    ring_metal = template.contact_metal_half
    rail_half = template.rail_width // 2
    strap_height = nm("V1.a") + 2 * nm("V1.c1")
    middle = template.width // 2

    # NMOS, gate contacts on top, below the ptap ring's upper segment
    ring = template.ptap()
    inner = ring.inner
    # the ring's pSD reaches pSD.c1 into the hole
    hole = inner.enlarged(-nm("pSD.c1"), -nm("pSD.c1"))
    strap = gate_strap(nmos, "top", strap_height)
    poly, activ, gate, metal = nmos.box("GatPoly"), nmos.box("Activ"), nmos.gates(), nmos.box("Metal1")
    name = f"{nmos.device.name} in the ptap ring"
    dy = shift_within(name, [
        (poly.bottom, inner.bottom + nm("Gat.d"), "Gat.d"),
        (activ.bottom, inner.bottom + nm("Act.b"), "Act.b"),
        (activ.bottom, hole.bottom + nm("pSD.d"), "pSD.d"),
        (gate.bottom, hole.bottom + nm("pSD.j"), "pSD.j"),
        (metal.bottom, rail_half + nm("M1.b"), "M1.b"),
    ], [
        (poly.top, inner.top - nm("Gat.d"), "Gat.d"),
        (activ.top, inner.top - nm("Act.b"), "Act.b"),
        (activ.top, hole.top - nm("pSD.d"), "pSD.d"),
        (gate.top, hole.top - nm("pSD.j"), "pSD.j"),
        (strap.top, ring.top - ring_metal - nm("M1.b"), "M1.b"),
    ], grid)
    dx = centred(name, [
        (poly, inner.left + nm("Gat.d"), inner.right - nm("Gat.d"), "Gat.d"),
        (activ, inner.left + nm("Act.b"), inner.right - nm("Act.b"), "Act.b"),
        (activ, hole.left + nm("pSD.d"), hole.right - nm("pSD.d"), "pSD.d"),
        (gate, hole.left + nm("pSD.j"), hole.right - nm("pSD.j"), "pSD.j"),
        (metal, ring_metal + nm("M1.b"), template.width - ring_metal - nm("M1.b"), "M1.b"),
    ], middle - activ.center().x, grid)
    nmos.move(dx, dy)
    nmos_strap = strap.moved(dx, dy)

    # PMOS, gate contacts below, above the ntap ring's lower segment
    ring = template.ntap()
    inner = ring.inner
    well = template.nwell()
    strap = gate_strap(pmos, "bottom", strap_height)
    poly, activ, metal = pmos.box("GatPoly"), pmos.box("Activ"), pmos.box("Metal1")
    implant, nwell = pmos.box("pSD"), pmos.box("NWell")
    name = f"{pmos.device.name} in the ntap ring"
    dy = shift_within(name, [
        (strap.bottom, ring.bottom + ring_metal + nm("M1.b"), "M1.b"),
        (poly.bottom, inner.bottom + nm("Gat.d"), "Gat.d"),
        (activ.bottom, inner.bottom + nm("Act.b"), "Act.b"),
        (implant.bottom, inner.bottom + nm("pSD.d1"), "pSD.d1"),
        (nwell.bottom, well.bottom, "the template's NWell"),
    ], [
        (metal.top, template.height - rail_half - nm("M1.b"), "M1.b"),
        (poly.top, inner.top - nm("Gat.d"), "Gat.d"),
        (activ.top, inner.top - nm("Act.b"), "Act.b"),
        (implant.top, inner.top - nm("pSD.d1"), "pSD.d1"),
        (nwell.top, well.top, "the template's NWell"),
    ], grid)
    dx = centred(name, [
        (poly, inner.left + nm("Gat.d"), inner.right - nm("Gat.d"), "Gat.d"),
        (activ, inner.left + nm("Act.b"), inner.right - nm("Act.b"), "Act.b"),
        (implant, inner.left + nm("pSD.d1"), inner.right - nm("pSD.d1"), "pSD.d1"),
        (metal, ring_metal + nm("M1.b"), template.width - ring_metal - nm("M1.b"), "M1.b"),
    ], middle - activ.center().x, grid)
    pmos.move(dx, dy)
    return nmos_strap, strap.moved(dx, dy)


def draw_stage(drawing, spec, parts):
    """One inverting stage: the NMOS and PMOS share gate and drain, each on a Metal2 bar across the rings."""
    template, rules = drawing.template, drawing.rules
    nm = rules.nm
    grid = rules.grid_nm

    nmos = [part for part in parts if part.device.device in NMOS]
    pmos = [part for part in parts if part.device.device in PMOS]
    if len(nmos) != 1 or len(pmos) != 1:
        raise BuildError(f"{spec.name}: the logic generator draws one NMOS and one PMOS (an inverting stage) so far")
    nmos, pmos = nmos[0], pmos[0]
    low, high = nmos.device.terminals, pmos.device.terminals
    if low["g"] != high["g"] or low["d"] != high["d"]:
        raise BuildError(f"{spec.name}: {nmos.device.name} and {pmos.device.name} must share gate and drain nets")
    for part, supply in ((nmos, "VSS"), (pmos, "VDD")):
        for terminal in ("s", "b"):
            if part.device.terminals[terminal] != supply:
                raise BuildError(f"{spec.name}: {part.device.name}.{terminal} must be on {supply}, "
                                 f"the rail whose ring holds it")

    straps = place_stage(drawing, nmos, pmos)

    # pin bars: half the wide-metal space from each cell edge, wide enough for two
    # access points with their via landing at every placement offset
    via_half = nm("V1.a") // 2
    bar_width = snap_up(rules.tpl_nm("pin_metal2_width") + nm("V1.a") + 2 * nm("M2.c1"), grid)
    edge = snap_up(nm("M2.e") // 2, grid)
    gate_left, gate_right = edge, edge + bar_width
    drain_left, drain_right = template.width - edge - bar_width, template.width - edge
    if gate_right + nm("M2.e") > drain_left:
        raise BuildError(f"{spec.name}: {spec.sites} sites cannot hold two pin bars {to_um(bar_width):g} um wide "
                         "with M2.e between them")

    # gate: a Via1 on each strap, under the gate bar
    gate_vias = []
    for strap in straps:
        least = max(strap.left + nm("V1.c1"), gate_left + nm("M2.c1")) + via_half
        most = min(strap.right - nm("V1.c1"), gate_right - nm("M2.c1")) - via_half
        if least > most:
            raise BuildError(f"{spec.name}: a gate strap does not reach under the gate bar")
        x = min(max(snap_up((gate_left + gate_right) // 2, grid), least), most)
        drawing.add("Metal1", strap)
        gate_vias.append(drawing.via1(x, strap.center().y))
    gate_bar = db.Box(gate_left, min(via.bottom for via in gate_vias) - nm("M2.c1"),
                      gate_right, max(via.top for via in gate_vias) + nm("M2.c1"))

    # drain: a Via1 on every drain stripe, joined on Metal2 at the middle of the diffusion
    drain_straps = []
    for part in (nmos, pmos):
        y = snap_up(part.box("Activ").center().y, grid)
        vias = []
        for stripe in part.stripes()[1::2]:
            if stripe.width() < nm("V1.a") + 2 * nm("V1.c"):
                raise BuildError(f"{spec.name}: a drain stripe of {part.device.name} is too narrow for Via1")
            vias.append(drawing.via1(stripe.center().x, y))
        margin = nm("M2.c1")
        drain_straps.append(db.Box(min(min(via.left for via in vias) - margin, drain_left), y - via_half - margin,
                                   max(max(via.right for via in vias) + margin, drain_right), y + via_half + margin))
    drain_bar = db.Box(drain_left, drain_straps[0].bottom, drain_right, drain_straps[1].top)
    if drain_straps[0].top + nm("M2.b") > gate_bar.bottom or gate_bar.top + nm("M2.b") > drain_straps[1].bottom:
        raise BuildError(f"{spec.name}: the drain straps come within M2.b of the gate bar")
    for box in drain_straps + [gate_bar, drain_bar]:
        drawing.add("Metal2", box)

    # sources to their rails
    for stripe in nmos.stripes()[0::2]:
        drawing.add("Metal1", db.Box(stripe.left, 0, stripe.right, stripe.bottom))
    for stripe in pmos.stripes()[0::2]:
        drawing.add("Metal1", db.Box(stripe.left, stripe.top, stripe.right, template.height))

    for part in parts:
        for layer, region in part.shapes.items():
            drawing.regions[layer] += region

    # pins
    pins = {pin.name for pin in spec.pins}
    for net, bar in ((low["g"], gate_bar), (low["d"], drain_bar)):
        if net in pins:
            drawing.add("Metal2.pin", bar)
            drawing.label(net, "Metal2.text", bar.center())


def build(spec, rules, run_dir=None, magic="magic"):
    """The layout of one cell from its spec. Devices come from Magic, run in run_dir."""
    template = Template(rules, spec.sites)
    drawing = Drawing(spec.name, rules, template)
    if spec.kind == "tap":
        draw_template(drawing)
    elif spec.kind == "fill":
        draw_template(drawing, solid=True)
    elif spec.kind == "logic":
        draw_template(drawing)
        draw_stage(drawing, spec, generate(spec, run_dir, magic))
    else:
        raise BuildError(f"{spec.name}: the generator draws no cell of kind {spec.kind} yet")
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
