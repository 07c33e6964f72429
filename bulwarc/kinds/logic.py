"""Logic cells: columns of one NMOS under one PMOS, joined straight (inverting stages) or crossed (a tie pair)."""

import itertools
from dataclasses import dataclass

import klayout.db as db

from .. import BuildError, layout
from ..layout import Drawing, Part, centred, gate_strap, place_nmos, place_pmos, snap_up, union
from ..rules import to_um
from ..spec import NMOS, PMOS, TRANSISTORS
from . import Kind, Timing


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


def wire_columns(drawing, spec, columns):
    """Metal2 bars between and beside the columns, gates and drains strapped to them, sources to the rails."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    nets = layout.template_nets(drawing)
    via_half = nm("V1.a") // 2
    landing = nm("V1.a") + 2 * nm("M2.c1")
    pins = {pin.name for pin in spec.pins}

    # bars: pins at the template's smallest pin shape, inner nets one via wide, the outer bars
    # half the wide-metal space from the edges
    slots = [columns[0].left] + [column.right for column in columns]
    edge = layout.bar_margin(rules)
    bars = []
    for index, net in enumerate(slots):
        width = layout.pin_bar_width(rules) if net in pins else snap_up(max(nm("M2.a"), landing), grid)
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

        # drains
        for part in (column.nmos, column.pmos):
            net = column.net(part, "d")
            spans[slot(net)].append(layout.drain_strap(drawing, nets, part, net, bars[slot(net)]))

    layout.sources_to_rails(drawing, nets, [column.nmos for column in columns], [column.pmos for column in columns])

    for net, (left, right), joined in zip(slots, bars, spans):
        bar = db.Box(left, min(box.bottom for box in joined), right, max(box.top for box in joined))
        if net in pins:
            layout.draw_pin_bar(drawing, nets, net, bar)
        else:
            drawing.add("Metal2", bar)
            nets.add("Metal2", net, bar)

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))

    layout.merge_parts(drawing, [part for column in columns for part in (column.nmos, column.pmos)])

    # one implant over every PMOS, so that PMOS of different widths leave no pSD notch
    drawing.add("pSD", union([column.pmos for column in columns], "pSD"))


def draw(drawing, spec, parts):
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


KIND = Kind("logic", draw=draw, places=TRANSISTORS, extracted=True,
            timing=Timing("7x7", settle_per_farad=8e-9 / 1e-12, supply_charges_load=True))
