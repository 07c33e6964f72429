"""Logic cells: columns of one NMOS under one PMOS, joined straight (inverting stages) or crossed (a tie pair)."""

import itertools
from dataclasses import dataclass

import klayout.db as db

from .. import BuildError, layout
from ..layout import Drawing, Part, gate_strap, place_nmos, place_pmos, shift_within, snap_up, union
from ..rules import to_um
from ..spec import NMOS, PMOS, SIDES, TRANSISTORS
from . import Kind, Timing


@dataclass
class Column:
    """An NMOS under a PMOS, their gates and drains on the Metal2 bars to either side."""

    nmos: Part
    pmos: Part
    left: str
    right: str
    shares: bool = False            # shares its right source stripe with the next column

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

    # butts only at the row ends, shares only with the next column, and in both rows at once
    for index, column in enumerate(columns):
        following = columns[index + 1] if index + 1 < len(columns) else None
        for part, other in ((column.nmos, following and following.nmos), (column.pmos, following and following.pmos)):
            device = part.device
            for side in device.butt:
                if (side == "left" and index > 0) or (side == "right" and following is not None):
                    raise BuildError(f"{spec.name}: {device.name}'s {side} stripe faces another column, "
                                     "not the ring's wall")
            if device.share and (other is None or device.share != other.device.name):
                raise BuildError(f"{spec.name}: {device.name} shares its stripe with {device.share}, "
                                 "which is not the device of the next column")
        shared = [bool(part.device.share) for part in (column.nmos, column.pmos)]
        if shared[0] != shared[1]:
            raise BuildError(f"{spec.name}: {column.nmos.device.name} and {column.pmos.device.name} must both "
                             "share their right stripe with the next column, or neither")
        column.shares = shared[0]
    return columns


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
            found += layout.butt_bounds(template, end, side)
            butted = layout.outer_stripe(end, side)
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


def place_columns(drawing, columns, widen):
    """Columns side by side, the whole group centred in the rings. Columns that share a source stripe stand
    their least shared gap apart, gate to gate, and other columns Act.b apart, Activ to Activ; widen
    (a whole number of grid steps) is added to every gap. Butted and shared stripes are then drawn."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    strap_height = nm("V1.a") + 2 * nm("V1.c1")

    previous = None
    for column in columns:
        place_nmos(drawing, column.nmos, strap_height)
        place_pmos(drawing, column.pmos, strap_height)
        if previous is None:
            column.nmos.move(-column.nmos.box("Activ").left, 0)
        elif previous.shares:
            gap = max(layout.share_gap(drawing, previous.nmos, column.nmos),
                      layout.share_gap(drawing, previous.pmos, column.pmos)) + widen
            column.nmos.move(previous.nmos.gates().right + gap - column.nmos.gates().left, 0)
        else:
            column.nmos.move(previous.nmos.box("Activ").right + nm("Act.b") + widen - column.nmos.box("Activ").left, 0)
        column.pmos.move(column.nmos.box("Activ").center().x - column.pmos.box("Activ").center().x, 0)
        if previous is not None and previous.shares:
            least = layout.share_gap(drawing, previous.pmos, column.pmos)
            if column.pmos.gates().left - previous.pmos.gates().right < least:
                raise BuildError(f"{drawing.name}: {previous.pmos.device.name} and {column.pmos.device.name} "
                                 "stand closer than their shared stripe allows")
        previous = column

    nmos, pmos = [column.nmos for column in columns], [column.pmos for column in columns]
    lower, upper = [], []
    for parts, low in ((nmos, True), (pmos, False)):
        left, right = row_bounds(drawing, parts, low)
        lower += left
        upper += right
    names = "/".join(part.device.name for part in nmos + pmos)
    shift = shift_within(f"{names} in the rings", lower, upper, grid,
                         snap_up(template.width // 2 - union(nmos, "Activ").center().x, grid))
    for part in nmos + pmos:
        part.move(shift, 0)

    for column, following in zip(columns, columns[1:]):
        if column.shares:
            layout.share_source(drawing, column.nmos, following.nmos)
            layout.share_source(drawing, column.pmos, following.pmos)
    for parts in (nmos, pmos):
        for side, end in zip(SIDES, (parts[0], parts[-1])):
            if side in end.device.butt:
                layout.butt_source(drawing, end, side)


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
            # between the columns, or right of a pin bar by M2.e where a shared stripe leaves no gap
            one, two = columns[index - 1].nmos, columns[index].nmos
            if columns[index - 1].shares:
                between = one.gates().right + two.gates().left
            else:
                between = one.box("Activ").right + two.box("Activ").left
            left = max((between - width) // 2 // grid * grid, bars[-1][1] + nm("M2.e"))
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

        # drains: an inner bar spans only the inner ends of its drains, and the outer bars' straps keep to
        # the outer ends, so that an inner bar never crosses a strap of the next column
        for part in (column.nmos, column.pmos):
            net = column.net(part, "d")
            if len(columns) == 1:
                at = "middle"
            else:
                at = "inner" if 0 < slot(net) < len(slots) - 1 else "outer"
            spans[slot(net)].append(layout.drain_strap(drawing, nets, part, net, bars[slot(net)], at))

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
    """Place and wire the columns, widening the gaps between them until the wiring clears every net.

    A wider gap only moves the devices closer to the ring walls, so the search ends where placement fails.
    """
    columns = logic_columns(spec, parts)
    rules = drawing.rules
    for attempt in itertools.count():
        trial = Drawing(drawing.name, rules, drawing.template)
        trial.regions = {layer: region.dup() for layer, region in drawing.regions.items()}
        trial.labels = list(drawing.labels)
        placed = [Column(Part(column.nmos.device, column.nmos.shapes), Part(column.pmos.device, column.pmos.shapes),
                         column.left, column.right, column.shares) for column in columns]
        place_columns(trial, placed, attempt * rules.grid_nm)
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
