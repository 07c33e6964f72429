"""3.3 V rail clamps: one wide grounded-gate sg13_hv_nmos from VDD to VSS."""

from .. import BuildError, layout
from . import Kind

WANTED = {"d": "VDD", "g": "VSS", "s": "VSS", "b": "VSS"}


def draw(drawing, spec, parts):
    """The thick-oxide NMOS in the ptap ring, centred in x. Its gates tie into the ring's upper segment,
    its sources run down to VSS and its drains rise to VDD on Metal2 over the upper segment.

    The oxide keeps TGO.b from the ring and half of TGO.e from every cell edge, so the outer sources
    cannot butt into the walls.
    """
    template, rules = drawing.template, drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    if len(parts) != 1 or parts[0].device.device != "sg13_hv_nmos":
        raise BuildError(f"{spec.name}: the clamp generator draws exactly one sg13_hv_nmos")
    part = parts[0]
    device = part.device
    for terminal, net in WANTED.items():
        if device.terminals[terminal] != net:
            raise BuildError(f"{spec.name}: {device.name}.{terminal} must be on {net}")
    if device.butt or device.share:
        raise BuildError(f"{spec.name}: {device.name} keeps its thick oxide clear of the ring, "
                         "so its outer sources cannot butt or share")

    layout.place_nmos(drawing, part, nm("V1.a") + 2 * nm("V1.c1"))

    # centred between the walls
    inner = template.ptap().inner
    ring_metal = template.contact_metal_half + nm("M1.b")
    (oxide_left, oxide_right), _ = layout.oxide_bounds(drawing, part, template.ptap())
    bounds = [(part.box("GatPoly"), inner.left + nm("Gat.d"), inner.right - nm("Gat.d"), "Gat.d"),
              (part.box("Activ"), inner.left + nm("Act.b"), inner.right - nm("Act.b"), "Act.b"),
              (part.box("Metal1"), ring_metal, template.width - ring_metal, "M1.b")]
    shift = template.width // 2 - part.box("Activ").center().x
    dx = layout.shift_within(f"{device.name} in the ptap ring",
                             [(box.left, least, rule) for box, least, _, rule in bounds] + oxide_left,
                             [(box.right, most, rule) for box, _, most, rule in bounds] + oxide_right,
                             grid, layout.snap_up(shift, grid))
    part.move(dx, 0)

    nets = layout.template_nets(drawing)
    layout.tie_gates(drawing, nets, part, "top", "VSS")
    for polygon in part.region("Metal1").not_interacting(part.region("Activ")).each():
        nets.add("Metal1", "VSS", polygon)
    layout.sources_to_rails(drawing, nets, [part], [])
    layout.drains_to_top_rail(drawing, nets, part)

    nets.check(spec.name, "Metal1", "M1.b", nm("M1.b"))
    nets.check(spec.name, "Metal2", "M2.b", nm("M2.b"))
    layout.merge_parts(drawing, parts)


KIND = Kind("clamp_gghv", draw=draw, places=("sg13_hv_nmos",), extracted=True, supply="vddh", liberty="leakage")
