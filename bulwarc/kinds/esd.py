"""Secondary ESD cells: a series rppd from PAD to CORE, and CORE clamped to both rails."""

import klayout.db as db

from .. import BuildError, layout
from ..layout import place_nmos, place_pmos, shift_within, snap_up
from ..spec import NMOS, TRANSISTORS
from . import Kind, Timing

# A secondary ESD stage drives one buffer input. Its series resistor would make edges of 5 to 6 ns at
# the kit's 2.4 pF, twice the longest slew that any input of the library is characterised for, so its
# loads stop at 0.3 pF. 0.1872 pF stays in, since the Verilog takes its specify delays there.
LOADS = tuple(pf * 1e-12 for pf in (0.001, 0.01, 0.025, 0.05, 0.1, 0.1872, 0.3))


def draw(drawing, spec, parts):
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

    # the NMOS can butt only its right source into the ring, since its left faces the resistor and the
    # PMOS stands over it
    if nmos.device.butt not in ((), ("right",)) or pmos.device.butt or nmos.device.share or pmos.device.share:
        raise BuildError(f"{spec.name}: the ESD generator butts only {nmos.device.name}'s right stripe")

    strap_height = nm("V1.a") + 2 * nm("V1.c1")
    place_nmos(drawing, nmos, strap_height)
    place_pmos(drawing, pmos, strap_height)

    # resistor along x at the left of the NMOS zone
    block = layout.place_resistor(drawing, resistor)
    inner = template.ptap().inner
    ring_metal = template.contact_metal_half + nm("M1.b")

    # clamps right of the resistor, the PMOS over the NMOS
    activ = nmos.box("Activ")
    butted = "right" in nmos.device.butt
    if butted:
        stripe = layout.outer_stripe(nmos, "right")
        metal = db.Box()
        for polygon in nmos.region("Metal1").each():
            if polygon.bbox() != stripe:
                metal += polygon.bbox()
        right = layout.butt_bounds(template, nmos, "right")
    else:
        metal = nmos.box("Metal1")
        right = [(activ.right, inner.right - nm("Act.b"), "Act.b")]
    dx = shift_within(f"{nmos.device.name} beside {resistor.device.name}", [
        (activ.left, block.right + nm("pSD.d") - nm("Rppd.d") + nm("Rppd.b") , "pSD.d"),
        (activ.left, resistor.box("SalBlock").right + nm("Sal.d"), "Sal.d"),
        (nmos.box("Metal1").left, resistor.box("Metal1").right + nm("M1.b"), "M1.b"),
        (nmos.box("GatPoly").left, resistor.box("SalBlock").right + nm("Sal.d"), "Sal.d"),
    ], right + [
        (nmos.box("GatPoly").right, inner.right - nm("Gat.d"), "Gat.d"),
        (metal.right, template.width - ring_metal, "M1.b"),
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
    if butted:
        layout.butt_source(drawing, nmos, "right")

    nets = layout.template_nets(drawing)

    # gates tied off over the inner ring segments
    layout.tie_gates(drawing, nets, nmos, "top", "VSS")
    layout.tie_gates(drawing, nets, pmos, "bottom", "VDD")
    layout.sources_to_rails(drawing, nets, [nmos], [pmos])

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

    # drains onto CORE's bar
    pin_width = layout.pin_bar_width(rules)
    edge = layout.bar_margin(rules)
    pad_bar = [edge, edge + pin_width]
    core_left = snap_up(landings[core].center().x - pin_width // 2, grid)
    core_bar = [core_left, core_left + pin_width]
    if pad_bar[1] + nm("M2.e") > core_bar[0]:
        raise BuildError(f"{spec.name}: the PAD and CORE bars come within M2.e of each other")
    spans = {pad: [landings[pad].enlarged(nm("M2.c1"), nm("M2.c1"))], core: [landings[core].enlarged(nm("M2.c1"), nm("M2.c1"))]}
    for part in (nmos, pmos):
        spans[core].append(layout.drain_strap(drawing, nets, part, core, core_bar))
    for part in (nmos, pmos):
        for polygon in part.region("Metal1").not_interacting(part.region("Activ")).each():
            nets.add("Metal1", "VSS" if part is nmos else "VDD", polygon)
    # PAD's bar reaches as high as CORE's, so both pins hold the same tracks
    spans[pad].append(db.Box(pad_bar[0], spans[pad][0].bottom, pad_bar[1], max(box.top for box in spans[core])))
    for net, (left, right) in ((pad, pad_bar), (core, core_bar)):
        bar = db.Box(left, min(box.bottom for box in spans[net]), right, max(box.top for box in spans[net]))
        layout.draw_pin_bar(drawing, nets, net, bar)

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))

    layout.merge_parts(drawing, parts)
    drawing.add("EXTBlock", block)


# The input charges the load through the series resistor, about 1.8 kOhm at the slow corner, so we
# give it 25 ns per pF (14 time constants) and take nothing off VDD's energy for the load.
KIND = Kind("esd", draw=draw, places=TRANSISTORS + ("rppd",), extracted=True,
            timing=Timing("esd_7x7", settle_per_farad=25e-9 / 1e-12, supply_charges_load=False, loads=LOADS))
