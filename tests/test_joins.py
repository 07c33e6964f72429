import re

import klayout.db as db
import pytest
import yaml

from bulwarc import ROOT, BuildError, layout, rules, spec
from bulwarc.layers import LAYERS
from bulwarc.spec import Device
from bulwarc.template import Template


def table_copy(tmp_path, edit):
    data = yaml.safe_load(rules.TABLE.read_text())
    edit(data)
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    return rules.load(path)


def set_rule(name, value):
    def edit(data):
        data["rules"][name] = value
    return edit


def cell(name, table=None, edit=None, sites=None):
    table = table or rules.load()
    one = spec.load(ROOT / "cells" / f"{name}.yaml", table)
    if edit is not None:
        edit({device.name: device for device in one.devices}, one)
    if sites is not None:
        one.sites = sites
    return one, table


def regions(built):
    top = built.top_cell()
    return {name: db.Region(top.shapes(built.layer(*LAYERS[name]))).merged() for name in LAYERS}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    found = {}
    for name in ("bw_inv_8", "bw_buf_8", "bw_esd_sec"):
        one, table = cell(name)
        found[name] = layout.build(one, table, run_dir=tmp_path_factory.mktemp("magic"))
    return found


# implant edge and contacts at a butt

@pytest.mark.parametrize("side", ["left", "right"])
def test_nmos_butt_sits_on_the_ring_implant(side):
    table = rules.load()
    template = Template(table, 6)
    inner = template.ptap().inner
    edge, contact = layout.butt_edges(template, True, side)
    if side == "left":
        assert edge == inner.left + table.nm("pSD.c1")
        assert contact == edge + table.nm("Cnt.g1")
    else:
        assert edge == inner.right - table.nm("pSD.c1")
        assert contact == edge - table.nm("Cnt.g1")


@pytest.mark.parametrize("rule, value, depth", [
    (None, None, 330),
    ("pSD.d1", 0.08, 380),
    ("Cnt.g1", 0.14, 370),
    ("pSD.f", 0.4, 400),
])
def test_pmos_implant_edge_takes_the_deepest_bound(tmp_path, rule, value, depth):
    """The wall's N+ (pSD.d1), the wall's contacts (Cnt.g1) and the tie's extension (pSD.f), each the deepest once."""
    table = rules.load() if rule is None else table_copy(tmp_path, set_rule(rule, value))
    template = Template(table, 6)
    ring = template.ntap()
    left, contact = layout.butt_edges(template, False, "left")
    right, _ = layout.butt_edges(template, False, "right")
    assert left - ring.outer.left == depth
    assert ring.outer.right - right == depth
    assert contact == left + table.nm("Cnt.g2")


@pytest.mark.parametrize("value, ok", [(0.33, True), (0.335, False)])
def test_ptap_tie_under_psd_e_stops(tmp_path, value, ok):
    template = Template(table_copy(tmp_path, set_rule("pSD.e", value)), 6)
    if ok:
        layout.butt_edges(template, True, "left")
    else:
        with pytest.raises(BuildError, match=r"leaves 0\.33 um of tie, under pSD\.e"):
            layout.butt_edges(template, True, "left")


# which stripes may butt or share

def builds_to_the_join_check(tmp_path, name, edit, pattern):
    one, table = cell(name, edit=edit)
    with pytest.raises(BuildError, match=pattern):
        layout.build(one, table, run_dir=tmp_path, magic="no-magic-needed")


def test_butted_drain_stops(tmp_path):
    def edit(devices, one):
        devices["MN"].butt = ("right",)
    builds_to_the_join_check(tmp_path, "bw_tiehilo", edit,
                             r"MN cannot butt its right stripe into the ptap ring, since that stripe is its drain "
                             r"on LO and the ring is on VSS")


@pytest.mark.parametrize("device, ring, supply", [("MN", "ptap", "VSS"), ("MP", "ntap", "VDD")])
def test_butted_source_on_another_net_stops(tmp_path, device, ring, supply):
    def edit(devices, one):
        devices[device].terminals["s"] = "Y"
    builds_to_the_join_check(tmp_path, "bw_inv_8", edit,
                             rf"{device} cannot butt its left stripe into the {ring} ring, since that stripe is its "
                             rf"source on Y and the ring is on {supply}")


def test_shared_drain_stops(tmp_path):
    def edit(devices, one):
        devices["MN1"].sizes["nf"] = 3
    builds_to_the_join_check(tmp_path, "bw_buf_8", edit,
                             r"MN1 and MN2 cannot share a stripe, since MN1's right stripe is its drain on n1 and "
                             r"MN2's left stripe its source on VSS")


@pytest.mark.parametrize("device, first, second", [("MN1", "X", "VSS"), ("MN2", "VSS", "X")])
def test_shared_sources_on_two_nets_stop(tmp_path, device, first, second):
    def edit(devices, one):
        devices[device].terminals["s"] = "X"
        devices[device].butt = ()
    builds_to_the_join_check(tmp_path, "bw_buf_8", edit,
                             rf"MN1 and MN2 cannot share a stripe, since MN1's right stripe is its source on {first} "
                             rf"and MN2's left stripe its source on {second}")


def test_share_with_a_missing_device_stops(tmp_path):
    def edit(devices, one):
        one.devices.remove(devices["MN2"])
    builds_to_the_join_check(tmp_path, "bw_buf_8", edit, r"MN1 shares its stripe with MN2, which the cell does not hold")


@pytest.mark.parametrize("edit, message", [
    (lambda devices: (setattr(devices["MN1"], "share", ""), setattr(devices["MP1"], "share", ""),
                      setattr(devices["MN1"], "butt", ("left", "right"))),
     r"MN1's right stripe faces another column, not the ring's wall"),
    (lambda devices: setattr(devices["MP1"], "share", ""),
     r"MN1 and MP1 must both share their right stripe with the next column, or neither"),
    (lambda devices: (setattr(devices["MN2"], "butt", ()), setattr(devices["MN2"], "share", "MN1")),
     r"MN2 shares its stripe with MN1, which is not the device of the next column"),
])
def test_logic_join_out_of_place_stops(tmp_path, edit, message):
    one, table = cell("bw_buf_8", edit=lambda devices, cell: edit(devices))
    with pytest.raises(BuildError, match=message):
        layout.build(one, table, run_dir=tmp_path)


def test_esd_cell_butts_only_the_nmos_right_stripe(tmp_path):
    one, table = cell("bw_esd_sec", edit=lambda devices, cell: setattr(devices["MP"], "butt", ("left",)))
    with pytest.raises(BuildError, match=r"the ESD generator butts only MN's right stripe"):
        layout.build(one, table, run_dir=tmp_path)


# shared gap on drawn parts

def part(name, activ, heads):
    """A two-finger NMOS-like part: Activ, gates across it and poly heads above it, one contact stripe each side."""
    shapes = {layer: db.Region() for layer in ("Activ", "GatPoly", "Cont", "Metal1")}
    shapes["Activ"].insert(activ)
    for left in (activ.left + 340, activ.left + 850):
        shapes["GatPoly"].insert(db.Box(left, activ.bottom - 180, left + 130, activ.top + 70))
        if heads:
            shapes["GatPoly"].insert(db.Box(left - 85, activ.top + 70, left + 215, activ.top + 370))
    for left in (activ.left + 70, activ.left + 580, activ.left + 1090):
        shapes["Cont"].insert(db.Box(left, activ.bottom + 150, left + 160, activ.bottom + 310))
        shapes["Metal1"].insert(db.Box(left - 50, activ.bottom + 70, left + 210, activ.top - 70))
    return layout.Part(Device(name, "sg13_lv_nmos", {}, {"nf": 2}), shapes)


def drawing():
    table = rules.load()
    return layout.Drawing("bw_case", table, Template(table, 8))


@pytest.mark.parametrize("left_top, right_top, heads, gap", [
    (1000, 1000, True, 380),
    (1000, 1370, True, 385),
    (1370, 1000, True, 385),
    (1000, 1370, False, 380),
])
def test_shared_gap_in_either_order(left_top, right_top, heads, gap):
    """A poly head beside the taller Activ sets the gap, whichever side is taller; bare poly does not."""
    left = part("MN1", db.Box(0, 0, 1320, left_top), heads)
    right = part("MN2", db.Box(5000, 0, 6320, right_top), heads)
    assert layout.share_gap(drawing(), left, right) == gap


def test_shared_stripe_keeps_one_contact_column_and_a_notch(tmp_path):
    table = rules.load()
    left = part("MN1", db.Box(0, 0, 1320, 1000), True)
    right = part("MN2", db.Box(0, 0, 1320, 1370), True)
    right.move(left.gates().right + 385 - right.gates().left, 0)
    layout.share_source(drawing(), left, right)
    activ = (left.region("Activ") + right.region("Activ")).merged()
    assert activ.count() == 1
    first = right.gates().left
    notch = activ & db.Region(db.Box(left.gates().right, 1000, first, 1370))
    assert notch.bbox().left == first - table.nm("Act.c")
    contacts = (left.region("Cont") + right.region("Cont")).merged()
    stripe = contacts & db.Region(db.Box(left.gates().right, -1000, first, 2000))
    assert {polygon.bbox().width() for polygon in stripe.each()} == {table.nm("Cnt.a")}
    assert min(polygon.bbox().left for polygon in stripe.each()) - left.gates().right >= table.nm("Cnt.f")
    assert first - max(polygon.bbox().right for polygon in stripe.each()) >= table.nm("Cnt.f")


def test_shared_activ_spanning_neither_height_stops():
    left = part("MN1", db.Box(0, 0, 1320, 1000), True)
    right = part("MN2", db.Box(0, 200, 1320, 1370), True)
    right.move(left.gates().right + 385 - right.gates().left, 0)
    with pytest.raises(BuildError, match="neither Activ spans the other's height"):
        layout.share_source(drawing(), left, right)


@pytest.mark.parametrize("offset, ok", [(0, True), (5, False)])
def test_butt_with_contacts_nearer_the_wall_stops(offset, ok):
    """A part placed so that its outer contacts sit at the implant edge plus Cnt.g1, or one grid step nearer."""
    canvas = drawing()
    _, contact = layout.butt_edges(canvas.template, True, "left")
    one = part("MN", db.Box(0, 500, 1320, 1500), True)
    one.move(contact - offset - one.region("Cont").bbox().left, 0)
    if ok:
        layout.butt_source(canvas, one, "left")
        assert one.region("Cont").bbox().left == contact
        assert one.box("Activ").left == canvas.template.ptap().inner.left
    else:
        with pytest.raises(BuildError, match=r"MN butted left: its contacts stand 0\.005 um nearer the wall than "
                                             r"Cnt\.g1 inside the implant edge"):
            layout.butt_source(canvas, one, "left")


@pytest.mark.parametrize("area, ok", [(0.485, True), (0.49, False)])
def test_tie_beside_the_inverter_under_psd_g_stops(tmp_path, area, ok):
    """MN's tie beside its butt is 1.48 um by 0.33 um (0.4884 um2), the smallest Activ at any of its butts."""
    table = table_copy(tmp_path, set_rule("pSD.g", area))
    one, _ = cell("bw_inv_8", table)
    if ok:
        layout.build(one, table, run_dir=tmp_path / "magic")
    else:
        with pytest.raises(BuildError, match=r"MN butted left: the Activ on one side of the implant edge is under "
                                             r"pSD\.g"):
            layout.build(one, table, run_dir=tmp_path / "magic")


def test_pmos_pair_closer_than_its_shared_stripe_stops(tmp_path):
    """A four-finger MP1 centred over the two-finger MN1 reaches past the shared gap."""
    one, table = cell("bw_buf_8", edit=lambda devices, cell: devices["MP1"].sizes.__setitem__("nf", 4))
    with pytest.raises(BuildError, match="MP1 and MP2 stand closer than their shared stripe allows"):
        layout.build(one, table, run_dir=tmp_path)


# the built cells

def butted_contacts(found, template, nmos):
    ring = (template.ptap() if nmos else template.ntap()).inner
    inside = db.Region(ring)
    return [polygon.bbox() for polygon in (found["Cont"] & inside).each()]


@pytest.mark.parametrize("name", ["bw_inv_8", "bw_buf_8"])
def test_outer_contacts_sit_at_the_implant_edge(built, name):
    table = rules.load()
    found = regions(built[name])
    template = Template(table, spec.load(ROOT / "cells" / f"{name}.yaml", table).sites)
    for nmos in (True, False):
        boxes = butted_contacts(found, template, nmos)
        left, _ = layout.butt_edges(template, nmos, "left")
        right, _ = layout.butt_edges(template, nmos, "right")
        rule = table.nm("Cnt.g1" if nmos else "Cnt.g2")
        assert min(box.left for box in boxes) == left + rule
        assert max(box.right for box in boxes) == right - rule


@pytest.mark.parametrize("name", ["bw_inv_8", "bw_buf_8", "bw_esd_sec"])
def test_rings_keep_every_contact_and_join_the_butted_metal(built, name):
    """Every contact of the template's rings is drawn, and the butted stripes are one Metal1 shape with the wall."""
    table = rules.load()
    found = regions(built[name])
    template = Template(table, spec.load(ROOT / "cells" / f"{name}.yaml", table).sites)
    bare = layout.Drawing("bare", table, template)
    layout.draw_template(bare)
    assert (bare.regions["Cont"].merged() - found["Cont"]).is_empty()
    for ring in (template.ptap(), template.ntap()):
        walls = db.Region(ring.outer) - db.Region(ring.inner)
        metal = found["Metal1"].interacting(found["Cont"] & walls)
        assert metal.count() == 1


def test_pmos_implant_stops_at_its_edge(built):
    table = rules.load()
    found = regions(built["bw_inv_8"])
    template = Template(table, 6)
    upper = [polygon.bbox() for polygon in found["pSD"].each() if polygon.bbox().bottom > template.nwell_bottom]
    assert len(upper) == 1
    assert (upper[0].left, upper[0].right) == (layout.butt_edges(template, False, "left")[0],
                                               layout.butt_edges(template, False, "right")[0])


@pytest.mark.parametrize("name, nmos, pmos", [("bw_inv_8", 5.92, 8.96)])
def test_inverter_keeps_the_kit_drive(built, name, nmos, pmos):
    table = rules.load()
    found = regions(built[name])
    gates = found["GatPoly"] & found["Activ"]
    well = found["NWell"]
    widths = [sum(polygon.bbox().height() for polygon in region.each()) for region in (gates - well, gates & well)]
    assert widths == [round(nmos * 1000), round(pmos * 1000)]
    assert table.nm("Gat.a") in {polygon.bbox().width() for polygon in gates.each()}


def test_buffer_notch_keeps_gat_d_from_the_first_stage_heads(built):
    table = rules.load()
    found = regions(built["bw_buf_8"])
    template = Template(table, 8)
    hole = db.Region(template.ptap().inner)
    poly, activ = found["GatPoly"] & hole, found["Activ"] & hole
    assert poly.separation_check(activ, table.nm("Gat.d"), False, db.Metrics.Euclidian).is_empty()


def test_inner_bar_clears_the_output_straps(built):
    """The n1 bar spans the inner ends of the first stage's drains, and X's straps keep to the outer ends,
    so no Metal2 of X comes within M2.b of the box around n1's Metal2."""
    table = rules.load()
    found = regions(built["bw_buf_8"])
    pins = found["Metal2.pin"]
    inner = found["Metal2"].not_interacting(pins)
    top = built["bw_buf_8"].top_cell()
    label = next(shape.text for shape in top.shapes(built["bw_buf_8"].layer(*LAYERS["Metal2.text"])).each()
                 if shape.text.string == "X")
    output = found["Metal2"].interacting(db.Region(db.Box(label.x, label.y, label.x + 1, label.y + 1)))
    assert inner.count() == 1 and output.count() == 1
    around = db.Region(inner.bbox().enlarged(table.nm("M2.b"), table.nm("M2.b")))
    crossing = [polygon for polygon in output.each() if not (db.Region(polygon) & around).is_empty()]
    assert crossing == []


@pytest.mark.parametrize("name", ["bw_inv_8", "bw_buf_8", "bw_esd_sec"])
def test_every_contact_is_one_square(built, name):
    table = rules.load()
    size = table.nm("Cnt.a")
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in regions(built[name])["Cont"].each()} \
        == {(size, size)}


# edited Cnt.g1

def test_cnt_g1_moves_the_butted_stripe(tmp_path, built):
    table = table_copy(tmp_path, lambda data: data["rules"].__setitem__("Cnt.g1", data["rules"]["Cnt.g1"] + 0.01))
    one, _ = cell("bw_inv_8", table)
    moved = regions(layout.build(one, table, run_dir=tmp_path / "magic"))
    before = regions(built["bw_inv_8"])
    assert not (moved["Cont"] ^ before["Cont"]).is_empty()
    template = Template(table, 6)
    lows = butted_contacts(moved, template, True)
    old = butted_contacts(before, template, True)
    assert min(box.left for box in lows) == min(box.left for box in old) + 10
    assert max(box.right for box in lows) == max(box.right for box in old) - 10


@pytest.mark.xfail(strict=True, reason="bw_buf_8 keeps 0.035 um beside each butted stripe of its NMOS row, because "
                   "its A bar is the whole 1.13 um pin bar and the inner bar clears X's straps by height, "
                   "so a 0.01 um edit moves the stripes rather than stopping the build")
def test_cnt_g1_stops_the_buffer(tmp_path):
    table = table_copy(tmp_path, lambda data: data["rules"].__setitem__("Cnt.g1", data["rules"]["Cnt.g1"] + 0.01))
    one, _ = cell("bw_buf_8", table)
    with pytest.raises(BuildError, match=r"Cnt\.g1 is short by"):
        layout.build(one, table, run_dir=tmp_path / "magic")


def row_slack(found, template, table):
    """Room left in the NMOS row between its outer gates and the butted contacts with Cnt.f."""
    gates = (found["GatPoly"] & found["Activ"] & db.Region(template.ptap().inner)).bbox()
    reach = table.nm("Cnt.a") + table.nm("Cnt.f")
    left = gates.left - layout.butt_edges(template, True, "left")[1] - reach
    right = layout.butt_edges(template, True, "right")[1] - reach - gates.right
    return left + right


@pytest.mark.parametrize("past, ok", [(0, True), (1, False)])
def test_cnt_g1_past_the_buffer_slack_stops(tmp_path, built, past, ok):
    table = rules.load()
    slack = row_slack(regions(built["bw_buf_8"]), Template(table, 8), table)
    step = table.grid_nm
    grow = slack // 2 // step * step + past * step
    edited = table_copy(tmp_path, lambda data: data["rules"].__setitem__(
        "Cnt.g1", round(data["rules"]["Cnt.g1"] + grow / 1000, 3)))
    one, _ = cell("bw_buf_8", edited)
    if ok:
        layout.build(one, edited, run_dir=tmp_path / "magic")
    else:
        with pytest.raises(BuildError, match=re.escape(f"Cnt.g1 is short by {step / 1000:g} um")):
            layout.build(one, edited, run_dir=tmp_path / "magic")
