"""RC-triggered rail clamps: an rppd chain and a MOS capacitor drive an inverter, which turns on a wide NMOS from VDD to VSS."""

from dataclasses import dataclass

import klayout.db as db

from .. import BuildError, layout
from .. import spec as cell_spec
from ..layout import gate_strap, place_nmos, place_pmos, shift_within, snap_up
from ..libfile import shown
from ..spec import TRANSISTORS
from . import Kind


# The cell's devices by their wiring, which the drawing and the hand figures share

@dataclass(frozen=True)
class Parts:
    sections: tuple             # rppd devices from VDD to the RC node, in order
    capacitor: cell_spec.Device
    pmos: cell_spec.Device
    nmos: cell_spec.Device
    clamp: cell_spec.Device

    @property
    def node(self):
        return self.capacitor.terminals["g"]

    @property
    def transistors(self):
        return (self.clamp, self.capacitor, self.pmos, self.nmos)


def parts(spec):
    """The devices by their wiring: the clamp from VDD to VSS, the inverter on its gate, the capacitor
    from the inverter's input to VSS, and the rppd chain from VDD to that input."""
    where = shown(spec.path)

    def pick(what, models, **nets):
        found = [device for device in spec.devices if device.device in models
                 and all(device.terminals[terminal] == net for terminal, net in nets.items())]
        if len(found) != 1:
            raise BuildError(f"{where}: {len(found)} devices are {what}, and the cell takes exactly one")
        return found[0]

    clamp = pick("an NMOS from VDD to VSS", cell_spec.NMOS, d="VDD", s="VSS", b="VSS")
    gate = clamp.terminals["g"]
    pmos = pick(f"a PMOS from VDD to {gate}", cell_spec.PMOS, d=gate, s="VDD", b="VDD")
    node = pmos.terminals["g"]
    nmos = pick(f"an NMOS from {gate} to VSS with its gate on {node}", cell_spec.NMOS, d=gate, g=node, s="VSS", b="VSS")
    capacitor = pick(f"an NMOS capacitor from {node} to VSS", cell_spec.NMOS, d="VSS", g=node, s="VSS", b="VSS")
    return Parts(chain(spec, node), capacitor, pmos, nmos, clamp)


def chain(spec, node):
    """The rppd sections from VDD to node in order. Every rppd of the cell must be on the chain with its
    body at VSS, and no other device may touch the chain's inner nets."""
    where = shown(spec.path)
    left = [device for device in spec.devices if device.device == "rppd"]
    for section in left:
        if section.terminals["bn"] != "VSS":
            raise BuildError(f"{where}: the body of {section.name} is on {section.terminals['bn']}, not VSS")
        if section.terminals["plus"] == section.terminals["minus"]:
            raise BuildError(f"{where}: both ends of {section.name} are on {section.terminals['plus']}")

    sections, net = [], "VDD"
    while net != node:
        found = [section for section in left if net in (section.terminals["plus"], section.terminals["minus"])]
        if len(found) != 1:
            raise BuildError(f"{where}: {len(found)} rppd sections go on from {net}, and the chain to {node} "
                             "takes exactly one")
        section = found[0]
        left.remove(section)
        sections.append(section)
        net = section.terminals["minus"] if section.terminals["plus"] == net else section.terminals["plus"]
        if net != node and net in ("VDD", "VSS"):
            raise BuildError(f"{where}: the rppd chain from VDD reaches {net} before {node}")
    if left:
        raise BuildError(f"{where}: {', '.join(section.name for section in left)} lie off the rppd chain "
                         f"from VDD to {node}")

    inner = {section.terminals[end] for section in sections for end in ("plus", "minus")} - {"VDD", node}
    for device in spec.devices:
        touching = sorted(inner & set(device.terminals.values()))
        if device.device != "rppd" and touching:
            raise BuildError(f"{where}: {device.name} touches {touching[0]} inside the rppd chain")
    return tuple(sections)


# Drawing

def chain_heads(sections, half):
    """The Metal1 of each section's two heads by net, for a chain folded after its first half: the lower row
    runs from VDD to the right and the upper row back to the left."""
    heads, net = {}, "VDD"
    for index, part in enumerate(sections):
        terminals = part.device.terminals
        onward = terminals["minus"] if terminals["plus"] == net else terminals["plus"]
        left, right = sorted((polygon.bbox() for polygon in part.region("Metal1").each()), key=lambda box: box.left)
        heads[part.device.name] = {net: left, onward: right} if index < half else {net: right, onward: left}
        net = onward
    return heads


def landing(drawing, head):
    """A Via1 at the middle of a resistor head, on Metal1 grown to hold it with V1.c1 all round."""
    nm, grid = drawing.rules.nm, drawing.rules.grid_nm
    reach = nm("V1.a") // 2 + nm("V1.c1")
    x, y = snap_up(head.center().x, grid), snap_up(head.center().y, grid)
    box = db.Box(min(head.left, x - reach), min(head.bottom, y - reach), max(head.right, x + reach), max(head.top, y + reach))
    drawing.add("Metal1", box)
    return box, drawing.via1(x, y)


def draw(drawing, spec, generated):
    """The clamp at the left wall of the ptap ring, the inverter's NMOS and the capacitor beside it, and the
    rppd chain folded in two rows at the right wall; the inverter's PMOS stands in the ntap ring over its NMOS.

    The chain starts at VDD at the lower left of its block, turns at the right end and comes back to the RC
    node at the upper left, next to the capacitor's gates. Two Metal2 bars carry the clamp's gate and the RC
    node over the inner ring segments to the PMOS, and every drain of the clamp rises to VDD on a bar of its own.
    """
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    found = parts(spec)
    by_name = {part.device.name: part for part in generated}
    if len(generated) != len(found.sections) + len(found.transistors):
        raise BuildError(f"{spec.name}: the clamp generator draws an rppd chain, a capacitor, an inverter and "
                         "a clamp, and nothing else")
    sections = [by_name[section.name] for section in found.sections]
    clamp, capacitor, nmos, pmos = (by_name[getattr(found, role).name] for role in ("clamp", "capacitor", "nmos", "pmos"))
    for part in generated:
        device = part.device
        if device.share or (device.butt and (part is not clamp or device.butt != ("left",))):
            raise BuildError(f"{spec.name}: the clamp generator butts only {clamp.device.name}'s left stripe")
    if len(sections) % 2:
        raise BuildError(f"{spec.name}: the clamp generator folds the rppd chain in two rows of equal count, "
                         f"not {len(sections)} sections")

    gate, node = found.clamp.terminals["g"], found.node
    strap_height = nm("V1.a") + 2 * nm("V1.c1")
    via_half = nm("V1.a") // 2
    reach = via_half + nm("V1.c1")
    bar_width = nm("V1.a") + 2 * nm("M2.c1")

    # chain folded at the right wall: lower row from VDD rightwards, upper row back to the node
    half = len(sections) // 2
    lower, upper = sections[:half], sections[half:][::-1]
    for part in lower:
        part.turn()
    for part in upper:
        part.turn(clockwise=True)
    blocks = layout.place_resistors(drawing, [lower, upper], "right")
    if blocks[half - 1].right != blocks[-1].right:
        raise BuildError(f"{spec.name}: the two rows of the rppd chain differ in length")
    heads = chain_heads(sections, half)

    # clamp butted into the left wall, the inverter's NMOS and the capacitor to its right
    for part in (clamp, nmos, capacitor):
        place_nmos(drawing, part, strap_height)
    place_pmos(drawing, pmos, strap_height)
    left, _ = layout.row_bounds(drawing, [clamp], True)
    clamp.move(shift_within(f"{clamp.device.name} in the ptap ring", left, [], grid), 0)
    layout.butt_source(drawing, clamp, "left")

    nets = layout.template_nets(drawing)
    drains = layout.drains_to_vdd(drawing, nets, clamp)

    # the gate bar M2.b right of the last drain bar, and the clamp's gate strap run out to it
    gate_left = snap_up(drains[-1].right + nm("M2.b"), grid)
    gate_bar = [gate_left, gate_left + bar_width]
    gate_x = gate_left + bar_width // 2
    clamp_strap = gate_strap(clamp, "top", strap_height)
    clamp_strap = db.Box(clamp_strap.left, clamp_strap.bottom, max(clamp_strap.right, gate_x + reach), clamp_strap.top)
    drawing.add("Metal1", clamp_strap)
    nets.add("Metal1", gate, clamp_strap)
    gate_spans = [drawing.via1(gate_x, clamp_strap.center().y).enlarged(nm("M2.c1"), nm("M2.c1"))]

    # the node's bar M2.b right of the gate bar
    node_left = gate_bar[1] + nm("M2.b")
    node_bar = [node_left, node_left + bar_width]
    node_x = node_left + bar_width // 2

    activ = clamp.box("Activ")
    nmos.move(shift_within(f"{nmos.device.name} beside {clamp.device.name}", [
        (nmos.box("Activ").left, activ.right + nm("Act.b"), "Act.b"),
        (nmos.box("Metal1").left, clamp.box("Metal1").right + nm("M1.b"), "M1.b"),
        (nmos.pads().left, clamp_strap.right + nm("M1.b"), "M1.b"),
    ], [], grid), 0)
    inverter_strap = gate_strap(nmos, "top", strap_height)
    capacitor.move(shift_within(f"{capacitor.device.name} beside {nmos.device.name}", [
        (capacitor.box("Activ").left, nmos.box("Activ").right + nm("Act.b"), "Act.b"),
        (capacitor.box("Metal1").left, nmos.box("Metal1").right + nm("M1.b"), "M1.b"),
        (capacitor.box("Metal1").left, inverter_strap.right + nm("M1.b"), "M1.b"),
    ], [], grid), 0)
    capacitor_strap = gate_strap(capacitor, "top", strap_height)

    # the capacitor keeps from the chain's implant, SalBlock and heads
    chain_implant = blocks[0].left + nm("Rppd.d") - nm("Rppd.b")
    salicide = db.Box()
    for part in sections:
        salicide += part.box("SalBlock")
    chain_metal = db.Box()
    for part in sections:
        chain_metal += part.box("Metal1")
    shift_within(f"{capacitor.device.name} beside the rppd chain", [], [
        (capacitor.box("Activ").right, chain_implant - nm("pSD.d"), "pSD.d"),
        (capacitor.box("Activ").right, salicide.left - nm("Sal.d"), "Sal.d"),
        (capacitor.box("GatPoly").right, salicide.left - nm("Sal.d"), "Sal.d"),
        (capacitor.box("Metal1").right, chain_metal.left - nm("M1.b"), "M1.b"),
    ], grid, 0)

    # the node: the inverter's gates up to the capacitor's strap, which runs on to the chain's last head
    node_head = heads[sections[-1].device.name][node]
    node_strap = db.Box(min(inverter_strap.left, node_x - reach), capacitor_strap.bottom,
                        node_head.right, capacitor_strap.top)
    inverter_strap = db.Box(inverter_strap.left, inverter_strap.bottom, inverter_strap.right, node_strap.top)
    onto_head = db.Box(node_head.left, node_head.bottom, node_head.right, node_strap.top)
    for box in (node_strap, inverter_strap, onto_head):
        drawing.add("Metal1", box)
        nets.add("Metal1", node, box)
    node_spans = [drawing.via1(node_x, node_strap.center().y).enlarged(nm("M2.c1"), nm("M2.c1"))]

    # PMOS with its first drain right of the gate bar and its metal clear of the last drain's strap
    stripes = pmos.stripes()
    pmos.move(shift_within(f"{pmos.device.name} over {nmos.device.name}", [
        (stripes[1].center().x - via_half - nm("M2.c1"), gate_bar[0], "M2.b"),
        (pmos.box("Metal1").left, drains[-1].center().x + reach + nm("M1.b"), "M1.b"),
    ], [], grid), 0)
    pmos_strap = gate_strap(pmos, "bottom", strap_height)
    pmos_strap = db.Box(min(pmos_strap.left, node_x - reach), pmos_strap.bottom,
                        max(pmos_strap.right, node_x + reach), pmos_strap.top)
    drawing.add("Metal1", pmos_strap)
    nets.add("Metal1", node, pmos_strap)
    node_spans.append(drawing.via1(node_x, pmos_strap.center().y).enlarged(nm("M2.c1"), nm("M2.c1")))
    high = template.ntap().inner
    ring_metal = template.contact_metal_half + nm("M1.b")
    shift_within(f"{pmos.device.name} in the ntap ring", [], [
        (pmos.box("pSD").right, high.right - nm("pSD.d1"), "pSD.d1"),
        (pmos.box("GatPoly").right, high.right - nm("Gat.d"), "Gat.d"),
        (pmos.box("Metal1").right, template.width - ring_metal, "M1.b"),
    ], grid, 0)

    # the inverter's drains onto the gate bar
    for part in (nmos, pmos):
        gate_spans.append(layout.drain_strap(drawing, nets, part, gate, gate_bar))

    # sources and the capacitor's diffusion to the rails
    layout.sources_to_rails(drawing, nets, [clamp, nmos], [pmos])
    layout.stripes_to_rail(drawing, nets, capacitor.stripes(), "VSS")
    for part, net in ((clamp, gate), (nmos, node), (capacitor, node), (pmos, node)):
        for polygon in part.region("Metal1").not_interacting(part.region("Activ")).each():
            nets.add("Metal1", net, polygon)

    # chain: heads on a net joined, the first head up to VDD
    for part in sections:
        for net, head in heads[part.device.name].items():
            nets.add("Metal1", net, head)
    for one, two in zip(sections, sections[1:]):
        net = (set(heads[one.device.name]) & set(heads[two.device.name])).pop()
        joint = heads[one.device.name][net] + heads[two.device.name][net]
        drawing.add("Metal1", joint)
        nets.add("Metal1", net, joint)
    box, via = landing(drawing, heads[sections[0].device.name]["VDD"])
    nets.add("Metal1", "VDD", box)
    layout.rise_to_vdd(drawing, nets, via.center().x, [via])

    # the gate and node bars, labelled, since the benches probe both nets
    for net, (left, right), spans in ((gate, gate_bar, gate_spans), (node, node_bar, node_spans)):
        bar = db.Box(left, min(box.bottom for box in spans), right, max(box.top for box in spans))
        drawing.add("Metal2", bar)
        nets.add("Metal2", net, bar)
        drawing.label(net, "Metal2.text", bar.center())

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))

    layout.merge_parts(drawing, generated)
    for block in blocks:
        drawing.add("EXTBlock", block)


KIND = Kind("clamp_rc", draw=draw, places=TRANSISTORS + ("rppd",), extracted=True, liberty="leakage")
