"""Cell layout in klayout.db: the row template around whatever the cell's kind places inside it."""

import itertools
from dataclasses import dataclass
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

    def turn(self):
        """A quarter turn counter-clockwise about the origin."""
        for region in self.shapes.values():
            region.transform(db.Trans(db.Trans.R90))


# devices that each kind of cell places
PLACED = {"logic": TRANSISTORS, "esd": TRANSISTORS + ("rppd",)}


def generate(spec, run_dir=None, magic="magic"):
    """Every device of the spec through Magic, gate contacts facing the middle of the row."""
    requests = []
    for device in spec.devices:
        if device.device not in PLACED[spec.kind]:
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


@dataclass
class Column:
    """An NMOS under a PMOS, their gates and drains on the Metal2 bars to either side."""

    nmos: Part
    pmos: Part
    left: str
    right: str

    def net(self, part, terminal):
        return part.device.terminals[terminal]

    def side(self, net):
        return "left" if net == self.left else "right"


def logic_columns(spec, parts):
    """Pair the devices in spec order into columns, each an inverting stage or a cross-coupled pair."""
    nmos = [part for part in parts if part.device.device in NMOS]
    pmos = [part for part in parts if part.device.device in PMOS]
    if not nmos or len(nmos) != len(pmos):
        raise BuildError(f"{spec.name}: the logic generator draws columns of one NMOS and one PMOS, "
                         f"not {len(nmos)} NMOS and {len(pmos)} PMOS")

    columns = []
    for low, high in zip(nmos, pmos):
        for part, supply in ((low, "VSS"), (high, "VDD")):
            for terminal in ("s", "b"):
                if part.device.terminals[terminal] != supply:
                    raise BuildError(f"{spec.name}: {part.device.name}.{terminal} must be on {supply}, "
                                     f"the rail whose ring holds it")
        gate, drain = low.device.terminals["g"], low.device.terminals["d"]
        if gate == drain or {high.device.terminals["g"], high.device.terminals["d"]} != {gate, drain}:
            raise BuildError(f"{spec.name}: {low.device.name} and {high.device.name} must share gate and drain nets, "
                             "either straight (a stage) or crossed (a tie pair)")
        columns.append(Column(low, high, gate, drain))

    for one, two in zip(columns, columns[1:]):
        if one.right != two.left:
            raise BuildError(f"{spec.name}: {one.nmos.device.name} drives {one.right}, "
                             f"but {two.nmos.device.name} beside it takes {two.left}")
    return columns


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


def place_columns(drawing, columns, gap):
    """Columns side by side, gap apart in Activ, the whole group centred in the rings."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    strap_height = nm("V1.a") + 2 * nm("V1.c1")

    x = 0
    for column in columns:
        place_nmos(drawing, column.nmos, strap_height)
        place_pmos(drawing, column.pmos, strap_height)
        activ = column.nmos.box("Activ")
        column.nmos.move(x - activ.left, 0)
        column.pmos.move(column.nmos.box("Activ").center().x - column.pmos.box("Activ").center().x, 0)
        x = column.nmos.box("Activ").right + gap

    nmos, pmos = [column.nmos for column in columns], [column.pmos for column in columns]
    low, high = template.ptap().inner, template.ntap().inner
    hole = low.enlarged(-nm("pSD.c1"), -nm("pSD.c1"))
    gates = db.Box()
    for part in nmos:
        gates += part.gates()
    ring_metal = template.contact_metal_half + nm("M1.b")
    names = "/".join(part.device.name for part in nmos + pmos)
    shift = centred(f"{names} in the rings", [
        (union(nmos, "GatPoly"), low.left + nm("Gat.d"), low.right - nm("Gat.d"), "Gat.d"),
        (union(nmos, "Activ"), low.left + nm("Act.b"), low.right - nm("Act.b"), "Act.b"),
        (union(nmos, "Activ"), hole.left + nm("pSD.d"), hole.right - nm("pSD.d"), "pSD.d"),
        (gates, hole.left + nm("pSD.j"), hole.right - nm("pSD.j"), "pSD.j"),
        (union(nmos, "Metal1"), ring_metal, template.width - ring_metal, "M1.b"),
        (union(pmos, "GatPoly"), high.left + nm("Gat.d"), high.right - nm("Gat.d"), "Gat.d"),
        (union(pmos, "Activ"), high.left + nm("Act.b"), high.right - nm("Act.b"), "Act.b"),
        (union(pmos, "pSD"), high.left + nm("pSD.d1"), high.right - nm("pSD.d1"), "pSD.d1"),
        (union(pmos, "Metal1"), ring_metal, template.width - ring_metal, "M1.b"),
    ], template.width // 2 - union(nmos, "Activ").center().x, grid)
    for part in nmos + pmos:
        part.move(shift, 0)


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


def wire_columns(drawing, spec, columns):
    """Metal2 bars between and beside the columns, gates and drains strapped to them, sources to the rails."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    nets = Nets()
    via_half = nm("V1.a") // 2
    landing = nm("V1.a") + 2 * nm("M2.c1")
    pins = {pin.name for pin in spec.pins}

    # template metal
    for polygon in drawing.regions["Metal1"].merged().each():
        nets.add("Metal1", "VSS" if polygon.bbox().center().y < template.nwell_bottom else "VDD", polygon)

    # bars: pins wide enough for two access points with their via landing at every placement
    # offset, inner nets one via wide; the outer bars stand half the wide-metal space from the edges
    slots = [columns[0].left] + [column.right for column in columns]
    edge = snap_up(nm("M2.e") // 2, grid)
    bars = []
    for index, net in enumerate(slots):
        width = snap_up(rules.tpl_nm("pin_metal2_width") + landing, grid) if net in pins else snap_up(max(nm("M2.a"), landing), grid)
        if index == 0:
            left = edge
        elif index == len(slots) - 1:
            left = template.width - edge - width
        else:
            between = columns[index - 1].nmos.box("Activ").right + columns[index].nmos.box("Activ").left
            left = (between - width) // 2 // grid * grid
        bars.append([left, left + width])
    for (net, one), two in zip(zip(slots, bars), bars[1:]):
        if one[1] + nm("M2.e") > two[0]:
            raise BuildError(f"{spec.name}: {spec.sites} sites cannot hold the Metal2 bar of {net} "
                             f"and the next {to_um(nm('M2.e')):g} um apart")
    spans = [[] for _ in slots]

    for index, column in enumerate(columns):
        def slot(net):
            return index if column.side(net) == "left" else index + 1

        # gates: a Via1 on each strap under its bar, the strap run out to it where needed
        for part, side in ((column.nmos, "top"), (column.pmos, "bottom")):
            net = column.net(part, "g")
            left, right = bars[slot(net)]
            strap = gate_strap(part, side, nm("V1.a") + 2 * nm("V1.c1"))
            least = left + nm("M2.c1") + via_half
            most = right - nm("M2.c1") - via_half
            x = min(max(snap_up((left + right) // 2, grid), least), most)
            x = min(max(x, strap.left + nm("V1.c1") + via_half), strap.right - nm("V1.c1") - via_half)
            x = min(max(x, least), most)
            reach = via_half + nm("V1.c1")
            strap = db.Box(min(strap.left, x - reach), strap.bottom, max(strap.right, x + reach), strap.top)
            drawing.add("Metal1", strap)
            nets.add("Metal1", net, strap)
            via = drawing.via1(x, strap.center().y)
            spans[slot(net)].append(via.enlarged(nm("M2.c1"), nm("M2.c1")))
            for polygon in part.region("Metal1").not_interacting(part.region("Activ")).each():
                nets.add("Metal1", net, polygon)

        # drains: a Via1 on every drain stripe, joined on Metal2 at the middle of the diffusion
        for part in (column.nmos, column.pmos):
            net = column.net(part, "d")
            left, right = bars[slot(net)]
            y = snap_up(part.box("Activ").center().y, grid)
            vias = []
            for stripe in part.stripes()[1::2]:
                if stripe.width() < nm("V1.a") + 2 * nm("V1.c"):
                    raise BuildError(f"{spec.name}: a drain stripe of {part.device.name} is too narrow for Via1")
                vias.append(drawing.via1(stripe.center().x, y))
                nets.add("Metal1", net, stripe)
            margin = nm("M2.c1")
            strap = db.Box(min(min(via.left for via in vias) - margin, left), y - via_half - margin,
                           max(max(via.right for via in vias) + margin, right), y + via_half + margin)
            spans[slot(net)].append(strap)
            drawing.add("Metal2", strap)
            nets.add("Metal2", net, strap)

        # sources to their rails
        for stripe in column.nmos.stripes()[0::2]:
            drawing.add("Metal1", db.Box(stripe.left, 0, stripe.right, stripe.bottom))
            nets.add("Metal1", "VSS", stripe)
        for stripe in column.pmos.stripes()[0::2]:
            drawing.add("Metal1", db.Box(stripe.left, stripe.top, stripe.right, template.height))
            nets.add("Metal1", "VDD", stripe)

    for net, (left, right), joined in zip(slots, bars, spans):
        bar = db.Box(left, min(box.bottom for box in joined), right, max(box.top for box in joined))
        drawing.add("Metal2", bar)
        nets.add("Metal2", net, bar)
        if net in pins:
            drawing.add("Metal2.pin", bar)
            drawing.label(net, "Metal2.text", bar.center())

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))

    for column in columns:
        for part in (column.nmos, column.pmos):
            for layer, region in part.shapes.items():
                drawing.regions[layer] += region

    # one implant over every PMOS, so that PMOS of different widths leave no pSD notch
    drawing.add("pSD", union([column.pmos for column in columns], "pSD"))


def draw_logic(drawing, spec, parts):
    """Place and wire the columns, widening the gap between them until the wiring clears every net.

    A wider gap only moves the devices closer to the ring walls, so the search ends where placement fails.
    """
    columns = logic_columns(spec, parts)
    rules = drawing.rules
    for attempt in itertools.count():
        trial = Drawing(drawing.name, rules, drawing.template)
        trial.regions = {layer: region.dup() for layer, region in drawing.regions.items()}
        trial.labels = list(drawing.labels)
        placed = [Column(Part(column.nmos.device, column.nmos.shapes), Part(column.pmos.device, column.pmos.shapes),
                         column.left, column.right) for column in columns]
        place_columns(trial, placed, rules.nm("Act.b") + attempt * rules.grid_nm)
        try:
            wire_columns(trial, spec, placed)
        except BuildError:
            if len(columns) == 1:
                raise
            continue
        drawing.regions, drawing.labels = trial.regions, trial.labels
        return


def draw_esd(drawing, spec, parts):
    """A series rppd from PAD to CORE in the ptap ring, CORE clamped by a grounded-gate NMOS and a gate-off PMOS.

    The resistor lies along x at the left of the NMOS zone, with PAD's bar over its left head and CORE's
    bar over its right head. The NMOS gates join the ptap ring's upper segment and the PMOS gates the
    ntap ring's lower segment, so both clamps stay off without a gate on a pin.
    """
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    by_kind = {}
    for part in parts:
        kind = "rppd" if part.device.device == "rppd" else "nmos" if part.device.device in NMOS else "pmos"
        if kind in by_kind:
            raise BuildError(f"{spec.name}: the ESD generator draws one rppd, one NMOS and one PMOS")
        by_kind[kind] = part
    if set(by_kind) != {"rppd", "nmos", "pmos"}:
        raise BuildError(f"{spec.name}: the ESD generator draws one rppd, one NMOS and one PMOS")
    resistor, nmos, pmos = by_kind["rppd"], by_kind["nmos"], by_kind["pmos"]
    pad, core = resistor.device.terminals["plus"], resistor.device.terminals["minus"]
    wanted = {(nmos, "d"): core, (nmos, "g"): "VSS", (nmos, "s"): "VSS", (nmos, "b"): "VSS",
              (pmos, "d"): core, (pmos, "g"): "VDD", (pmos, "s"): "VDD", (pmos, "b"): "VDD",
              (resistor, "bn"): "VSS"}
    for (part, terminal), net in wanted.items():
        if part.device.terminals[terminal] != net:
            raise BuildError(f"{spec.name}: {part.device.name}.{terminal} must be on {net}")

    strap_height = nm("V1.a") + 2 * nm("V1.c1")
    place_nmos(drawing, nmos, strap_height)
    place_pmos(drawing, pmos, strap_height)

    # resistor along x, kept from the ring's tap, implant and metal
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
    block = block.moved(dx, dy)

    # clamps right of the resistor, the PMOS over the NMOS
    activ = nmos.box("Activ")
    dx = shift_within(f"{nmos.device.name} beside {resistor.device.name}", [
        (activ.left, block.right + nm("pSD.d") - nm("Rppd.d") + nm("Rppd.b") , "pSD.d"),
        (activ.left, resistor.box("SalBlock").right + nm("Sal.d"), "Sal.d"),
        (nmos.box("Metal1").left, resistor.box("Metal1").right + nm("M1.b"), "M1.b"),
        (nmos.box("GatPoly").left, resistor.box("SalBlock").right + nm("Sal.d"), "Sal.d"),
    ], [
        (activ.right, inner.right - nm("Act.b"), "Act.b"),
        (nmos.box("GatPoly").right, inner.right - nm("Gat.d"), "Gat.d"),
        (nmos.box("Metal1").right, template.width - ring_metal, "M1.b"),
    ], grid)
    nmos.move(dx, 0)
    high = template.ntap().inner
    centre = nmos.box("Activ").center().x - pmos.box("Activ").center().x
    shift_within(f"{pmos.device.name} over {nmos.device.name}", [
        (pmos.box("pSD").left, high.left + nm("pSD.d1"), "pSD.d1"),
        (pmos.box("Metal1").left, ring_metal, "M1.b"),
    ], [
        (pmos.box("pSD").right, high.right - nm("pSD.d1"), "pSD.d1"),
        (pmos.box("GatPoly").right, high.right - nm("Gat.d"), "Gat.d"),
        (pmos.box("Metal1").right, template.width - ring_metal, "M1.b"),
    ], grid, centre)
    pmos.move(centre, 0)

    nets = Nets()
    for polygon in drawing.regions["Metal1"].merged().each():
        nets.add("Metal1", "VSS" if polygon.bbox().center().y < template.nwell_bottom else "VDD", polygon)

    # gates into the ring segment that faces them
    for part, side, supply in ((nmos, "top", "VSS"), (pmos, "bottom", "VDD")):
        strap = gate_strap(part, side, strap_height)
        segment = template.ptap().top if side == "top" else template.ntap().bottom
        tie = db.Box(strap.left, min(strap.bottom, segment), strap.right, max(strap.top, segment))
        drawing.add("Metal1", tie)
        nets.add("Metal1", supply, tie)

    # sources to their rails
    for stripe in nmos.stripes()[0::2]:
        drawing.add("Metal1", db.Box(stripe.left, 0, stripe.right, stripe.bottom))
        nets.add("Metal1", "VSS", stripe)
    for stripe in pmos.stripes()[0::2]:
        drawing.add("Metal1", db.Box(stripe.left, stripe.top, stripe.right, template.height))
        nets.add("Metal1", "VDD", stripe)

    # a Via1 landing on each resistor head, left head on PAD and right head on CORE
    via_half = nm("V1.a") // 2
    reach = via_half + nm("V1.c1")
    heads = sorted((polygon.bbox() for polygon in resistor.region("Metal1").each()), key=lambda box: box.left)
    landings = {}
    for net, head in zip((pad, core), heads):
        x, y = snap_up(head.center().x, grid), snap_up(head.center().y, grid)
        landing = db.Box(min(head.left, x - reach), min(head.bottom, y - reach), max(head.right, x + reach), max(head.top, y + reach))
        drawing.add("Metal1", landing)
        nets.add("Metal1", net, landing)
        landings[net] = drawing.via1(x, y)

    # drains: a Via1 on every drain stripe, joined on Metal2 at the middle of the diffusion
    pin_width = snap_up(rules.tpl_nm("pin_metal2_width") + nm("V1.a") + 2 * nm("M2.c1"), grid)
    edge = snap_up(nm("M2.e") // 2, grid)
    pad_bar = [edge, edge + pin_width]
    core_left = snap_up(landings[core].center().x - pin_width // 2, grid)
    core_bar = [core_left, core_left + pin_width]
    if pad_bar[1] + nm("M2.e") > core_bar[0]:
        raise BuildError(f"{spec.name}: the PAD and CORE bars come within M2.e of each other")
    spans = {pad: [landings[pad].enlarged(nm("M2.c1"), nm("M2.c1"))], core: [landings[core].enlarged(nm("M2.c1"), nm("M2.c1"))]}
    for part in (nmos, pmos):
        y = snap_up(part.box("Activ").center().y, grid)
        vias = []
        for stripe in part.stripes()[1::2]:
            vias.append(drawing.via1(stripe.center().x, y))
            nets.add("Metal1", core, stripe)
        margin = nm("M2.c1")
        strap = db.Box(min(min(via.left for via in vias) - margin, core_bar[0]), y - via_half - margin,
                       max(max(via.right for via in vias) + margin, core_bar[1]), y + via_half + margin)
        drawing.add("Metal2", strap)
        nets.add("Metal2", core, strap)
        spans[core].append(strap)
    for part in (nmos, pmos):
        for polygon in part.region("Metal1").not_interacting(part.region("Activ")).each():
            nets.add("Metal1", "VSS" if part is nmos else "VDD", polygon)
    # PAD's bar reaches as high as CORE's, so both pins hold the same tracks
    spans[pad].append(db.Box(pad_bar[0], spans[pad][0].bottom, pad_bar[1], max(box.top for box in spans[core])))
    for net, (left, right) in ((pad, pad_bar), (core, core_bar)):
        bar = db.Box(left, min(box.bottom for box in spans[net]), right, max(box.top for box in spans[net]))
        drawing.add("Metal2", bar)
        nets.add("Metal2", net, bar)
        drawing.add("Metal2.pin", bar)
        drawing.label(net, "Metal2.text", bar.center())

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))

    for part in parts:
        for layer, region in part.shapes.items():
            drawing.regions[layer] += region
    drawing.add("EXTBlock", block)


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
        draw_logic(drawing, spec, generate(spec, run_dir, magic))
    elif spec.kind == "esd":
        draw_template(drawing)
        draw_esd(drawing, spec, generate(spec, run_dir, magic))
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
