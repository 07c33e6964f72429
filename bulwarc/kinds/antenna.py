"""Antenna diode cells: one dantenna from the input to VSS in the ptap ring, the pin on the diode's own Metal1."""

from .. import BuildError, layout
from ..layout import Part, centred, transposed
from ..rules import to_um
from . import Kind


def draw(drawing, spec, parts):
    """Centre the diode in the ptap ring's hole and label its Metal1 as the input pin."""
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    if len(parts) != 1 or parts[0].device.device != "dantenna":
        raise BuildError(f"{spec.name}: the antenna generator draws exactly one dantenna")
    generated = parts[0]
    device = generated.device
    if device.terminals["anode"] != "VSS":
        raise BuildError(f"{spec.name}: {device.name}.anode must be on VSS, the rail whose ring holds it")
    pin = device.terminals["cathode"]
    inputs = [one.name for one in spec.pins if one.direction == "input"]
    if pin not in inputs:
        raise BuildError(f"{spec.name}: {device.name}.cathode must be on an input pin, not {pin}")

    # the diode alone, its contacts enclosed by M1.c1 on every side
    activ = (generated.region("Activ") & generated.region("Recog.diode")).merged()
    contacts = generated.region("Cont").inside(activ)
    metal = generated.region("Metal1").interacting(contacts)
    metal.insert(contacts.bbox().enlarged(nm("M1.c1"), nm("M1.c1")))
    diode = Part(device, {"Activ": activ, "Cont": contacts, "Metal1": metal.merged(),
                          "Recog.diode": generated.region("Recog.diode").dup()})

    # centred in the hole, kept from the ring's tap, implant and metal
    ring = template.ptap()
    inner = ring.inner
    hole = inner.enlarged(-nm("pSD.c1"), -nm("pSD.c1"))
    ring_metal = template.contact_metal_half + nm("M1.b")
    box, wires = diode.box("Activ"), diode.box("Metal1")
    name = f"{device.name} in the ptap ring"
    dx = centred(name, [
        (box, inner.left + nm("Act.b"), inner.right - nm("Act.b"), "Act.b"),
        (box, hole.left + nm("pSD.d"), hole.right - nm("pSD.d"), "pSD.d"),
        (wires, ring_metal, template.width - ring_metal, "M1.b"),
    ], template.width // 2 - box.center().x, grid)
    dy = centred(name, [
        (transposed(box), inner.bottom + nm("Act.b"), inner.top - nm("Act.b"), "Act.b"),
        (transposed(box), hole.bottom + nm("pSD.d"), hole.top - nm("pSD.d"), "pSD.d"),
        (transposed(wires), template.rail_width // 2 + nm("M1.b"), ring.top - ring_metal, "M1.b"),
    ], (inner.bottom + inner.top) // 2 - box.center().y, grid)
    diode.move(dx, dy)

    # the diode's Metal1 is the pin
    shape = diode.region("Metal1")
    least = rules.tpl_nm("pin_metal1_height")
    if shape.bbox().height() < least:
        raise BuildError(f"{spec.name}: the Metal1 of {device.name} is {to_um(shape.bbox().height()):g} um tall, "
                         f"under the template's smallest Metal1 pin ({to_um(least):g} um)")
    nets = layout.template_nets(drawing)
    for polygon in shape.each():
        nets.add("Metal1", pin, polygon)
    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    drawing.regions["Metal1.pin"] += shape
    drawing.label(pin, "Metal1.text", shape.bbox().center())

    layout.merge_parts(drawing, [diode])


KIND = Kind("antenna", draw=draw, places=("dantenna",), lef_class="CORE ANTENNACELL", extracted=True,
            liberty="load")
