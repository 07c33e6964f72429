import ast
import dataclasses
import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from bulwarc import ROOT, BuildError, kitcheck, layout, rules, spec
from bulwarc.kinds import logic
from bulwarc.template import Template

DRAWING_CODE = [ROOT / "bulwarc" / "template.py", ROOT / "bulwarc" / "layout.py",
                *sorted((ROOT / "bulwarc" / "kinds").glob("*.py"))]
# tables that hold no geometry: layer numbers, and the characterisation index of a kind
NOT_DRAWING = ("LAYERS", "KIND", "LOADS")


def table_copy(tmp_path, edit):
    data = yaml.safe_load(rules.TABLE.read_text())
    edit(data)
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def build(name, table):
    return layout.build(spec.load(ROOT / "cells" / f"{name}.yaml", table), table)


def regions(built):
    cell = built.top_cell()
    return {(info.layer, info.datatype): db.Region(cell.shapes(index)) for index, info in
            ((index, built.get_info(index)) for index in built.layer_indexes())}


def differing_layers(first, second):
    one, two = regions(first), regions(second)
    return {layer for layer in one.keys() | two.keys()
            if not (one.get(layer, db.Region()) ^ two.get(layer, db.Region())).is_empty()}


# edited rules move the layout

@pytest.mark.parametrize("rule, layers", [
    ("NW.e", {layout.LAYERS["NWell"], layout.LAYERS["Activ"]}),
    ("NW.f", {layout.LAYERS["Activ"], layout.LAYERS["pSD"]}),
    ("pSD.c1", {layout.LAYERS["pSD"]}),
])
def test_edited_rule_moves_tap(tmp_path, rule, layers):
    table = rules.load()
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, data["rules"][rule] + 0.05))
    edited = rules.load(path)

    changed = differing_layers(build("bw_tap", table), build("bw_tap", edited))
    assert layers <= changed

    with pytest.raises(BuildError, match=rule.replace(".", r"\.")):
        kitcheck.check(table=path)


# a gap between a ring's walls under M1.e is filled; bw_fill's is exactly M1.e

def ring_metal_holes(built_layout):
    metal = regions(built_layout)[layout.LAYERS["Metal1"]].merged()
    return sum(polygon.holes() for polygon in metal.each())


@pytest.mark.parametrize("m1_e, holes", [(0.22, 2), (0.225, 0)])
def test_gap_between_walls_under_m1_e_is_filled(tmp_path, m1_e, holes):
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__("M1.e", m1_e))
    assert ring_metal_holes(build("bw_fill", rules.load(path))) == holes


def test_edited_template_moves_fill(tmp_path):
    path = table_copy(tmp_path, lambda data: data["template"].__setitem__("nwell_bottom", 3.78))
    changed = differing_layers(build("bw_fill", rules.load()), build("bw_fill", rules.load(path)))
    assert layout.LAYERS["NWell"] in changed


def test_no_spacing_literal_in_drawing_code():
    allowed = {0, 1, 2, 0.001}
    for path in DRAWING_CODE:
        tree = ast.parse(path.read_text())
        layer_map = [node for node in tree.body if isinstance(node, ast.Assign)
                     and any(isinstance(target, ast.Name) and target.id in NOT_DRAWING for target in node.targets)]
        skipped = {id(node) for table in layer_map for node in ast.walk(table)}
        found = [(path.name, node.lineno, node.value) for node in ast.walk(tree)
                 if isinstance(node, ast.Constant) and type(node.value) in (int, float)
                 and node.value not in allowed and id(node) not in skipped]
        assert not found


# deterministic output

def test_same_gds_twice(tmp_path):
    table = rules.load()
    for name in ("bw_tap", "bw_fill"):
        first = layout.write(build(name, table), tmp_path / "a" / f"{name}.gds").read_bytes()
        second = layout.write(build(name, table), tmp_path / "b" / f"{name}.gds").read_bytes()
        assert first == second


# template geometry

def test_rings_and_well():
    template = Template(rules.load(), 2)
    table = template.rules
    ptap, ntap, nwell = template.ptap(), template.ntap(), template.nwell()
    assert ptap.bottom == 0 and ntap.top == template.height
    assert nwell.bottom - ptap.outer.top == table.nm("NW.f")
    assert ntap.outer.bottom - nwell.bottom == table.nm("NW.e")
    assert nwell.top - ntap.outer.top == table.nm("NW.e")
    assert template.hollow(ptap) and template.hollow(ntap)
    narrow = Template(table, 1)
    assert not narrow.hollow(narrow.ptap()) and not narrow.hollow(narrow.ntap())


def test_wall_contacts_keep_their_spacing():
    template = Template(rules.load(), 1)
    least = template.rules.nm("Cnt.a") + template.rules.nm("Cnt.b")
    for ring in (template.ptap(), template.ntap()):
        rows = template.contact_rows(ring.bottom, ring.top)
        assert rows[0] == ring.bottom and rows[-1] == ring.top
        assert min(upper - lower for lower, upper in zip(rows, rows[1:])) >= least


def test_every_contact_under_activ_and_metal1():
    for name in ("bw_tap", "bw_fill"):
        found = regions(build(name, rules.load()))
        contacts = found[layout.LAYERS["Cont"]]
        assert (contacts - found[layout.LAYERS["Activ"]]).is_empty()
        assert (contacts - found[layout.LAYERS["Metal1"]]).is_empty()


@pytest.mark.parametrize("key, value, ok", [
    ("ring_width", 0.30, True),
    ("ring_width", 0.295, False),
    ("site_width", 0.34, False),
    ("nwell_bottom", 0.5, False),
    ("rail_width", 0.16, True),
    ("rail_width", 0.155, False),
])
def test_template_limits(tmp_path, key, value, ok):
    table = rules.load(table_copy(tmp_path, lambda data: data["template"].__setitem__(key, value)))
    if ok:
        Template(table, 2)
    else:
        with pytest.raises(BuildError):
            Template(table, 2)


def test_no_sites_stops():
    with pytest.raises(BuildError, match="at least one site"):
        Template(rules.load(), 0)


def test_unknown_kind_stops():
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_tap.yaml", table)
    one.kind = "clamp"
    with pytest.raises(BuildError, match=r"cells/bw_tap\.yaml: kind 'clamp' has no module under bulwarc/kinds"):
        layout.build(one, table)


# rule table input

def test_missing_table_stops(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        rules.load(tmp_path / "none.yaml")


def test_garbled_table_stops(tmp_path):
    path = tmp_path / "table.yaml"
    path.write_text("kit: ihp-sg13g2\nrules: [\n")
    with pytest.raises(BuildError, match="not valid YAML"):
        rules.load(path)


def test_unknown_rule_stops():
    with pytest.raises(BuildError, match="no rule NW.z"):
        rules.load()["NW.z"]


def test_repeated_rule_stops(tmp_path):
    path = tmp_path / "table.yaml"
    path.write_text(Path(rules.TABLE).read_text().replace("  NW.e: 0.24\n", "  NW.e: 0.24\n  NW.e: 0.25\n"))
    with pytest.raises(BuildError, match="appears twice"):
        rules.load(path)


# logic cells through Magic

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    table = rules.load()
    return layout.build(spec.load(ROOT / "cells" / "bw_inv_8.yaml", table), table,
                        run_dir=tmp_path_factory.mktemp("magic"))


def build_inverter(table, run_dir, sites=None):
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml", table)
    if sites is not None:
        one.sites = sites
    return layout.build(one, table, run_dir=run_dir)


@pytest.mark.parametrize("rule, layers", [
    ("pSD.j", {layout.LAYERS["GatPoly"], layout.LAYERS["Activ"]}),
    ("V1.c1", {layout.LAYERS["GatPoly"], layout.LAYERS["Via1"]}),
    ("NW.e", {layout.LAYERS["NWell"], layout.LAYERS["GatPoly"]}),
])
def test_edited_rule_moves_inverter(tmp_path, inverter, rule, layers):
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, data["rules"][rule] + 0.05))
    changed = differing_layers(inverter, build_inverter(rules.load(path), tmp_path / "magic"))
    assert layers <= changed


def test_same_inverter_twice(tmp_path, inverter):
    first = layout.write(inverter, tmp_path / "a.gds").read_bytes()
    second = layout.write(build_inverter(rules.load(), tmp_path / "magic"), tmp_path / "b.gds").read_bytes()
    assert first == second


def test_inverter_pins_are_labelled_bars(inverter):
    found = regions(inverter)
    texts = {shape.text.string for shape in inverter.top_cell().shapes(inverter.layer(*layout.LAYERS["Metal2.text"])).each()}
    assert texts == {"A", "Y"}
    bars = found[layout.LAYERS["Metal2.pin"]]
    assert bars.count() == 2
    assert (bars - found[layout.LAYERS["Metal2"]]).is_empty()


def metal2_x_pitch():
    tracks = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "make_tracks.tcl"
    found = re.search(r"^make_tracks Metal2 .*-x_pitch (\S+)", tracks.read_text(), re.M)
    assert found, f"{tracks} has no Metal2 x pitch"
    return round(float(found.group(1)) * 1000)


@pytest.fixture(scope="module")
def logic_cells(tmp_path_factory, inverter):
    table = rules.load()
    built = {"bw_inv_8": inverter}
    for name in ("bw_buf_8", "bw_tiehilo"):
        built[name] = layout.build(spec.load(ROOT / "cells" / f"{name}.yaml", table), table,
                                   run_dir=tmp_path_factory.mktemp("magic"))
    return built


@pytest.mark.parametrize("name, pins", [("bw_buf_8", {"A", "X"}), ("bw_tiehilo", {"HI", "LO"})])
def test_columns_label_only_their_pins(logic_cells, name, pins):
    built = logic_cells[name]
    texts = {shape.text.string for shape in built.top_cell().shapes(built.layer(*layout.LAYERS["Metal2.text"])).each()}
    assert texts == pins
    assert regions(built)[layout.LAYERS["Metal2.pin"]].count() == 2


def test_buffer_joins_its_stages_on_one_inner_bar(logic_cells):
    found = regions(logic_cells["bw_buf_8"])
    bars = [polygon.bbox() for polygon in found[layout.LAYERS["Metal2"]].merged().each()]
    pins = [polygon.bbox() for polygon in found[layout.LAYERS["Metal2.pin"]].each()]
    # A, n1 and X, each one piece of Metal2 with its straps
    assert len(bars) == 3
    inner = [box for box in bars if not any(box.contains(pin.center()) for pin in pins)]
    assert len(inner) == 1


def test_one_pmos_implant_without_notches(logic_cells):
    """PMOS of two widths in bw_buf_8 share one rectangle of pSD."""
    implant = regions(logic_cells["bw_buf_8"])[layout.LAYERS["pSD"]].merged()
    upper = [polygon for polygon in implant.each() if polygon.bbox().bottom > Template(rules.load(), 10).nwell_bottom]
    assert len(upper) == 1 and upper[0].is_box()


@pytest.mark.parametrize("name", ["bw_inv_8", "bw_buf_8", "bw_tiehilo"])
def test_pins_hold_two_metal2_tracks_at_every_offset(logic_cells, name):
    """Every x offset of the site against the 0.42 um Metal2 tracks, in both x orientations."""
    table = rules.load()
    built = logic_cells[name]
    bars = regions(built)[layout.LAYERS["Metal2.pin"]]
    template = Template(table, spec.load(ROOT / "cells" / f"{name}.yaml", table).sites)
    pitch = metal2_x_pitch()
    landing = table.nm("V1.a") // 2 + table.nm("M2.c1")
    for box in (polygon.bbox() for polygon in bars.each()):
        for mirrored in (False, True):
            left, right = (template.width - box.right, template.width - box.left) if mirrored else (box.left, box.right)
            for site in range(pitch // math.gcd(pitch, template.pitch)):
                offset = site * template.pitch
                tracks = [x for x in range(0, template.width + offset + pitch, pitch)
                          if left + landing <= x - offset <= right - landing]
                assert len(tracks) >= 2, (box, mirrored, site)


@pytest.mark.parametrize("name", ["bw_inv_8", "bw_buf_8", "bw_tiehilo"])
def test_no_poly_crosses_a_ring(logic_cells, name):
    table = rules.load()
    found = regions(logic_cells[name])
    template = Template(table, spec.load(ROOT / "cells" / f"{name}.yaml", table).sites)
    for ring in (template.ptap(), template.ntap()):
        walls = db.Region(ring.outer) - db.Region(ring.inner)
        assert (found[layout.LAYERS["GatPoly"]] & walls).is_empty()


def test_inverter_one_site_short_stops(tmp_path):
    with pytest.raises(BuildError, match=r"MN/MP in the rings does not fit: pSD\.j is short by 0\.11 um"):
        build_inverter(rules.load(), tmp_path, sites=5)


def test_inverter_without_butts_stops_on_six_sites(tmp_path):
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml", table)
    for device in one.devices:
        device.butt = ()
    with pytest.raises(BuildError, match=r"MN/MP in the rings does not fit: Act\.b is short by"):
        layout.build(one, table, run_dir=tmp_path)


def test_stage_with_source_off_its_rail_stops(tmp_path):
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml", table)
    one.devices[0].butt = ()
    one.devices[0].terminals["s"] = "Y"
    with pytest.raises(BuildError, match=r"MN\.s must be on VSS"):
        layout.build(one, table, run_dir=tmp_path)


def test_stage_with_split_gates_stops(tmp_path):
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml", table)
    one.devices[1].terminals["g"] = "Y"
    with pytest.raises(BuildError, match="must share gate and drain nets"):
        layout.build(one, table, run_dir=tmp_path)


def cell_with(name, edit, sites=None):
    table = rules.load()
    one = spec.load(ROOT / "cells" / f"{name}.yaml", table)
    edit({device.name: device for device in one.devices}, one)
    if sites is not None:
        one.sites = sites
    return one, table


@pytest.mark.parametrize("name, sites, message", [
    ("bw_buf_8", 7, r"MN1/MN2/MP1/MP2 in the rings does not fit: pSD\.j is short by 0\.14 um"),
    ("bw_tiehilo", 5, r"5 sites cannot hold the Metal2 bar of HI and the next 0\.24 um apart"),
])
def test_columns_one_site_short_stop(tmp_path, name, sites, message):
    one, table = cell_with(name, lambda devices, cell: None, sites)
    with pytest.raises(BuildError, match=message):
        layout.build(one, table, run_dir=tmp_path)


def test_tie_pair_stops_on_five_sites_with_its_sources_butted(tmp_path):
    """The two pin bars, not the devices, keep bw_tiehilo on six sites."""
    def edit(devices, cell):
        devices["MN"].butt = devices["MP"].butt = ("left",)
    one, table = cell_with("bw_tiehilo", edit, 5)
    with pytest.raises(BuildError, match=r"5 sites cannot hold the Metal2 bar of HI and the next 0\.24 um apart"):
        layout.build(one, table, run_dir=tmp_path)


def test_column_that_takes_another_net_stops(tmp_path):
    def edit(devices, cell):
        devices["MN2"].terminals["g"] = devices["MP2"].terminals["g"] = "A"
    one, table = cell_with("bw_buf_8", edit)
    with pytest.raises(BuildError, match="MN1 drives n1, but MN2 beside it takes A"):
        layout.build(one, table, run_dir=tmp_path)


def test_unpaired_transistor_stops(tmp_path):
    def edit(devices, cell):
        cell.devices.remove(devices["MP2"])
        devices["MP1"].share = ""
    one, table = cell_with("bw_buf_8", edit)
    with pytest.raises(BuildError, match="one NMOS and one PMOS, not 2 NMOS and 1 PMOS"):
        layout.build(one, table, run_dir=tmp_path)


def two_nets(space):
    nets = layout.Nets()
    nets.add("Metal2", "n1", db.Box(0, 0, 200, 1000))
    nets.add("Metal2", "A", db.Box(200 + space, 0, 400 + space, 1000))
    return nets


def test_nets_at_their_spacing_pass():
    two_nets(210).check("bw_case", "Metal2", "M2.b", 210)


@pytest.mark.parametrize("first, second", [("n1", "A"), ("A", "n1")])
def test_nets_just_inside_their_spacing_stop(first, second):
    nets = layout.Nets()
    nets.add("Metal2", first, db.Box(0, 0, 200, 1000))
    nets.add("Metal2", second, db.Box(405, 0, 600, 1000))
    with pytest.raises(BuildError, match="A and n1 come closer than M2.b on Metal2"):
        nets.check("bw_case", "Metal2", "M2.b", 210)


def test_nets_that_touch_stop():
    with pytest.raises(BuildError, match="A and n1 touch on Metal2"):
        two_nets(-5).check("bw_case", "Metal2", "M2.b", 210)


def test_corner_to_corner_spacing_is_euclidean():
    """Two corners 150 nm apart in x and y are 212 nm apart, which M2.b (210 nm) allows."""
    nets = layout.Nets()
    nets.add("Metal2", "n1", db.Box(0, 0, 200, 200))
    nets.add("Metal2", "A", db.Box(350, 350, 550, 550))
    nets.check("bw_case", "Metal2", "M2.b", 210)


@pytest.mark.parametrize("lower", [
    [(0, 100, "Act.b"), (10, 200, "Gat.d")],
    [(10, 200, "Gat.d"), (0, 100, "Act.b")],
])
def test_shift_meets_the_greatest_lower_bound(lower):
    assert layout.shift_within("MN", lower, [(50, 300, "M1.b")], 5) == 190


def test_shift_snaps_up_to_the_grid():
    assert layout.shift_within("MN", [(0, 101, "Act.b")], [], 5) == 105


@pytest.mark.parametrize("upper, rule", [
    ([(60, 250, "M1.b"), (0, 300, "Gat.d")], "M1.b"),
    ([(0, 300, "Gat.d"), (60, 250, "M1.b")], "M1.b"),
])
def test_shift_past_an_upper_bound_stops(upper, rule):
    with pytest.raises(BuildError, match=rf"MN does not fit: {re.escape(rule)} is short by 0\.01 um"):
        layout.shift_within("MN", [(0, 200, "Act.b")], upper, 5)


def test_given_shift_is_checked_against_lower_bounds():
    with pytest.raises(BuildError, match=r"Act\.b is short by 0\.005 um"):
        layout.shift_within("MN", [(0, 200, "Act.b")], [], 5, start=195)
    assert layout.shift_within("MN", [(0, 200, "Act.b")], [], 5, start=200) == 200


@pytest.mark.parametrize("share", [True, False])
def test_gap_widens_until_the_wiring_clears(tmp_path, monkeypatch, share):
    """Three refused gaps put the buffer's stages three grid steps further apart, gate to gate across their
    shared stripe, or Activ to Activ without it (on ten sites)."""
    table = rules.load()
    real = logic.wire_columns
    gaps = []

    def refuse_three(drawing, cell, columns):
        one, two = columns[0].nmos, columns[1].nmos
        if share:
            gaps.append(two.gates().left - one.gates().right)
        else:
            gaps.append(two.box("Activ").left - one.box("Activ").right)
        if len(gaps) <= 3:
            raise BuildError("planted wiring fault")
        return real(drawing, cell, columns)

    def edit(devices, cell):
        if not share:
            devices["MN1"].share = devices["MP1"].share = ""

    monkeypatch.setattr(logic, "wire_columns", refuse_three)
    one, table = cell_with("bw_buf_8", edit, None if share else 10)
    layout.build(one, table, run_dir=tmp_path)
    step = table.grid_nm
    # MN1's gate head reaches 85 nm past its gate into the rows where MN2's Activ is notched
    first = 85 + table.nm("Gat.d") + table.nm("Act.c") if share else table.nm("Act.b")
    assert gaps == [first + count * step for count in range(4)]


def test_single_column_does_not_search(tmp_path, monkeypatch):
    def refuse(drawing, cell, columns):
        raise BuildError("planted wiring fault")

    monkeypatch.setattr(logic, "wire_columns", refuse)
    with pytest.raises(BuildError, match="planted wiring fault"):
        build_inverter(rules.load(), tmp_path)


# the secondary ESD cell

@pytest.fixture(scope="module")
def esd_cell(tmp_path_factory):
    table = rules.load()
    return layout.build(spec.load(ROOT / "cells" / "bw_esd_sec.yaml", table), table,
                        run_dir=tmp_path_factory.mktemp("magic"))


def test_esd_pins_are_labelled_bars(esd_cell):
    found = regions(esd_cell)
    texts = {shape.text.string for shape in esd_cell.top_cell().shapes(esd_cell.layer(*layout.LAYERS["Metal2.text"])).each()}
    assert texts == {"PAD", "CORE"}
    assert found[layout.LAYERS["Metal2.pin"]].count() == 2


def test_extblock_encloses_the_resistor_by_rppd_d(esd_cell):
    table = rules.load()
    found = regions(esd_cell)
    poly = (found[layout.LAYERS["GatPoly"]] + found[layout.LAYERS["PolyRes"]]).merged()
    resistor = poly.interacting(found[layout.LAYERS["PolyRes"]]).bbox()
    assert found[layout.LAYERS["EXTBlock"]].bbox() == resistor.enlarged(table.nm("Rppd.d"), table.nm("Rppd.d"))


def test_esd_poly_stays_inside_the_rings(esd_cell):
    table = rules.load()
    found = regions(esd_cell)
    template = Template(table, spec.load(ROOT / "cells" / "bw_esd_sec.yaml", table).sites)
    for ring in (template.ptap(), template.ntap()):
        walls = db.Region(ring.outer) - db.Region(ring.inner)
        assert (found[layout.LAYERS["GatPoly"]] & walls).is_empty()
        assert (found[layout.LAYERS["PolyRes"]] & walls).is_empty()


@pytest.mark.parametrize("rule, layers", [
    ("EXTB.c", {layout.LAYERS["PolyRes"], layout.LAYERS["EXTBlock"]}),
    ("pSD.d", {layout.LAYERS["GatPoly"], layout.LAYERS["Activ"]}),
])
def test_edited_rule_moves_the_esd_cell(tmp_path, esd_cell, rule, layers):
    # the butted NMOS leaves 0.13 um beside it on 39 sites, so the edit stays under that
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, data["rules"][rule] + 0.1))
    table = rules.load(path)
    moved = layout.build(spec.load(ROOT / "cells" / "bw_esd_sec.yaml", table), table, run_dir=tmp_path / "magic")
    assert layers <= differing_layers(esd_cell, moved)


@pytest.mark.parametrize("device, terminal, net, message", [
    ("MN", "g", "CORE", r"MN\.g must be on VSS"),
    ("MP", "d", "PAD", r"MP\.d must be on CORE"),
    ("R", "bn", "VDD", r"R\.bn must be on VSS"),
])
def test_esd_cell_with_a_net_off_its_place_stops(tmp_path, device, terminal, net, message):
    def edit(devices, cell):
        devices[device].terminals[terminal] = net
    one, table = cell_with("bw_esd_sec", edit)
    with pytest.raises(BuildError, match=message):
        layout.build(one, table, run_dir=tmp_path)


def test_esd_cell_without_its_resistor_stops(tmp_path):
    def edit(devices, cell):
        cell.devices.remove(devices["R"])
    one, table = cell_with("bw_esd_sec", edit)
    with pytest.raises(BuildError, match="draws one rppd, one NMOS and one PMOS"):
        layout.build(one, table, run_dir=tmp_path)


def test_resistor_in_a_logic_cell_stops(tmp_path):
    def edit(devices, cell):
        cell.kind = "logic"
    one, table = cell_with("bw_esd_sec", edit)
    with pytest.raises(BuildError, match="R is a rppd, which logic cells do not place"):
        layout.build(one, table, run_dir=tmp_path)


def test_esd_cell_one_site_short_stops(tmp_path):
    one, table = cell_with("bw_esd_sec", lambda devices, cell: None)
    one.sites -= 1
    with pytest.raises(BuildError, match=r"MN beside R does not fit: Cnt\.g1 is short by 0\.35 um"):
        layout.build(one, table, run_dir=tmp_path)


def test_same_esd_cell_twice(tmp_path, esd_cell):
    table = rules.load()
    again = layout.build(spec.load(ROOT / "cells" / "bw_esd_sec.yaml", table), table, run_dir=tmp_path / "magic")
    assert layout.write(esd_cell, tmp_path / "a.gds").read_bytes() == layout.write(again, tmp_path / "b.gds").read_bytes()


# the antenna cell

@pytest.mark.parametrize("edit, message", [
    (lambda devices, cell: devices["D"].terminals.__setitem__("anode", "A"), r"D\.anode must be on VSS"),
    (lambda devices, cell: devices["D"].terminals.__setitem__("cathode", "VDD"), r"D\.cathode must be on an input pin"),
    (lambda devices, cell: cell.devices.append(devices["D"]), "draws exactly one dantenna"),
])
def test_antenna_cell_with_its_diode_off_its_place_stops(tmp_path, edit, message):
    one, table = cell_with("bw_antenna", edit)
    with pytest.raises(BuildError, match=message):
        layout.build(one, table, run_dir=tmp_path)


def test_antenna_cell_one_site_short_stops(tmp_path):
    one, table = cell_with("bw_antenna", lambda devices, cell: None)
    one.sites -= 1
    with pytest.raises(BuildError, match=r"D in the ptap ring does not fit: Act\.b is short by 0\.24 um"):
        layout.build(one, table, run_dir=tmp_path)


def pin_box(built):
    cell = built.top_cell()
    return db.Region(cell.shapes(built.layer(*layout.LAYERS["Metal1.pin"]))).merged().interacting(
        db.Region(cell.shapes(built.layer(*layout.LAYERS["Recog.diode"])))).bbox()


def test_edited_rule_grows_the_antenna_pin(tmp_path):
    # Magic leaves 0.06 um of Metal1 past the contacts at the diode's ends, so M1.c1 at 0.07 um adds 0.01 um there
    table = rules.load()
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__("M1.c1", 0.07))
    before, after = pin_box(build("bw_antenna", table)), pin_box(build("bw_antenna", rules.load(path)))
    assert (before.left, before.bottom, before.right, before.top) == (430, 665, 1490, 2305)
    assert (after.left, after.bottom, after.right, after.top) == (430, 655, 1490, 2315)


# the RC clamp

@pytest.fixture(scope="module")
def clamp_cell(tmp_path_factory):
    table = rules.load()
    return layout.build(spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table), table,
                        run_dir=tmp_path_factory.mktemp("magic"))


def test_clamp_labels_its_inner_nets_on_metal2_without_pins(clamp_cell):
    found = regions(clamp_cell)
    texts = [shape.text for shape in clamp_cell.top_cell().shapes(clamp_cell.layer(*layout.LAYERS["Metal2.text"])).each()]
    assert sorted(text.string for text in texts) == ["gate", "rc"]
    for text in texts:
        assert found[layout.LAYERS["Metal2"]].interacting(db.Region(db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1))).count() == 1
    assert layout.LAYERS["Metal2.pin"] not in found or found[layout.LAYERS["Metal2.pin"]].is_empty()


def test_clamp_chain_lies_in_one_extblock(clamp_cell):
    table = rules.load()
    found = regions(clamp_cell)
    block = found[layout.LAYERS["EXTBlock"]].merged()
    bodies = (found[layout.LAYERS["GatPoly"]] + found[layout.LAYERS["PolyRes"]]).merged().interacting(found[layout.LAYERS["PolyRes"]])
    assert block.count() == 1 and block.is_box()
    assert block.bbox() == bodies.bbox().enlarged(table.nm("Rppd.d"), table.nm("Rppd.d"))
    # the two rows of two sections, their SalBlocks merged row over row
    assert bodies.count() == 4
    assert found[layout.LAYERS["SalBlock"]].merged().count() == 2


def test_every_clamp_drain_and_the_chain_rise_to_vdd(clamp_cell):
    table = rules.load()
    one = spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table)
    template = Template(table, one.sites)
    found = regions(clamp_cell)
    hole = db.Region(template.ntap().inner)
    vias = found[layout.LAYERS["Via1"]]
    clamp = next(device for device in one.devices if device.name == "MCLAMP")
    drains = (clamp.sizes["nf"] + 1) // 2
    rail = db.Region(template.rail(template.height))
    metal1 = found[layout.LAYERS["Metal1"]].merged()
    supply = metal1.interacting(rail)
    rising = [bar for bar in found[layout.LAYERS["Metal2"]].merged().each()
              if not supply.interacting(db.Region(bar) & vias & hole).is_empty()]
    # one bar a drain and one from the chain's first head, each starting in the ptap ring's hole
    assert len(rising) == drains + 1
    low = db.Region(template.ptap().inner)
    assert all(not (db.Region(bar) & vias & low).is_empty() for bar in rising)


def test_clamp_poly_stays_inside_the_rings(clamp_cell):
    table = rules.load()
    found = regions(clamp_cell)
    template = Template(table, spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table).sites)
    for ring in (template.ptap(), template.ntap()):
        walls = db.Region(ring.outer) - db.Region(ring.inner)
        assert (found[layout.LAYERS["GatPoly"]] & walls).is_empty()
        assert (found[layout.LAYERS["PolyRes"]] & walls).is_empty()


@pytest.mark.parametrize("rule, layers", [
    ("M2.b", {layout.LAYERS["Metal2"], layout.LAYERS["Via1"]}),
    ("Rppd.d", {layout.LAYERS["EXTBlock"], layout.LAYERS["PolyRes"]}),
])
def test_edited_rule_moves_the_clamp(tmp_path, clamp_cell, rule, layers):
    # the cell leaves 0.175 um beside the capacitor on 307 sites, so the edit stays under that
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, round(data["rules"][rule] + 0.02, 3)))
    table = rules.load(path)
    moved = layout.build(spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table), table, run_dir=tmp_path / "magic")
    assert layers <= differing_layers(clamp_cell, moved)


def test_clamp_rows_whose_salblocks_part_stop(tmp_path):
    # at Rppd.d + 0.02 um the SalBlocks of the two rows just touch, one grid step more parts them
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__("Rppd.d", round(data["rules"]["Rppd.d"] + 0.025, 3)))
    table = rules.load(path)
    with pytest.raises(BuildError, match="the SalBlocks of two rows of resistors do not merge"):
        layout.build(spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table), table, run_dir=tmp_path / "magic")


def test_clamp_one_site_short_stops(tmp_path):
    one, table = cell_with("bw_clamp_rc", lambda devices, cell: None)
    one.sites -= 1
    with pytest.raises(BuildError, match=r"MCAP beside the rppd chain does not fit: pSD\.d is short by 0\.305 um"):
        layout.build(one, table, run_dir=tmp_path)


def test_clamp_that_butts_its_inverter_stops(tmp_path):
    def edit(devices, cell):
        cell.devices[cell.devices.index(devices["MN"])] = dataclasses.replace(devices["MN"], butt=("left",))
    one, table = cell_with("bw_clamp_rc", edit)
    with pytest.raises(BuildError, match="butts only MCLAMP's left stripe"):
        layout.build(one, table, run_dir=tmp_path)


def test_clamp_with_an_odd_chain_stops(tmp_path):
    def edit(devices, cell):
        devices["R3"].terminals["minus"] = "rc"
        cell.devices.remove(devices["R4"])
        cell.nets.remove("r3")
    one, table = cell_with("bw_clamp_rc", edit)
    with pytest.raises(BuildError, match="two rows of equal count, not 3 sections"):
        layout.build(one, table, run_dir=tmp_path)


def test_clamp_with_a_second_capacitor_stops(tmp_path):
    def edit(devices, cell):
        cell.devices.append(dataclasses.replace(devices["MCAP"], name="MCAP2", terminals=dict(devices["MCAP"].terminals)))
    one, table = cell_with("bw_clamp_rc", edit)
    with pytest.raises(BuildError, match="2 devices are an NMOS capacitor from rc to VSS"):
        layout.build(one, table, run_dir=tmp_path)


def test_same_clamp_twice(tmp_path, clamp_cell):
    table = rules.load()
    again = layout.build(spec.load(ROOT / "cells" / "bw_clamp_rc.yaml", table), table, run_dir=tmp_path / "magic")
    assert layout.write(clamp_cell, tmp_path / "a.gds").read_bytes() == layout.write(again, tmp_path / "b.gds").read_bytes()


def test_via_column_holds_as_many_vias_as_fit():
    table = rules.load()
    drawing = layout.Drawing("column", table, Template(table, 2))
    reach = table.nm("V1.a") // 2 + table.nm("V1.c1")
    pitch = table.nm("V1.a") + table.nm("V1.b")
    assert len(layout.via_column(drawing, 0, 0, 2 * reach)) == 1
    assert len(layout.via_column(drawing, 0, 0, 2 * reach + pitch - table.grid_nm)) == 1
    vias = layout.via_column(drawing, 0, 0, 2 * reach + pitch)
    assert [via.center().y for via in vias] == [reach, reach + pitch]


def test_via_column_on_too_little_metal_stops():
    table = rules.load()
    drawing = layout.Drawing("column", table, Template(table, 2))
    reach = table.nm("V1.a") // 2 + table.nm("V1.c1")
    with pytest.raises(BuildError, match="cannot hold a Via1"):
        layout.via_column(drawing, 0, 0, 2 * reach - table.grid_nm)


# the 3.3 V rail clamp

@pytest.fixture(scope="module")
def gghv_cell(tmp_path_factory):
    table = rules.load()
    return layout.build(spec.load(ROOT / "cells" / "bw_clamp_gghv.yaml", table), table,
                        run_dir=tmp_path_factory.mktemp("magic"))


def oxide_and_outside(built):
    found = regions(built)
    oxide = found[layout.LAYERS["ThickGateOx"]].merged()
    return oxide, found[layout.LAYERS["Activ"]].outside(oxide)


def test_clamp_oxide_keeps_tgo_b_from_the_ring_and_half_tgo_e_from_every_edge(gghv_cell):
    table = rules.load()
    oxide, outside = oxide_and_outside(gghv_cell)
    found = regions(gghv_cell)
    assert oxide.count() == 1
    assert oxide.separation_check(outside, table.nm("TGO.b"), False, db.Metrics.Euclidian).is_empty()
    edge = found[layout.LAYERS["prBoundary"]].bbox()
    box = oxide.bbox()
    half = table.nm("TGO.e") // 2
    assert min(box.left - edge.left, edge.right - box.right, box.bottom - edge.bottom, edge.top - box.top) >= half
    # the rows stacked over VSS bind: the oxide stands exactly half of TGO.e above the cell's lower edge
    assert box.bottom - edge.bottom == half
    activ = found[layout.LAYERS["Activ"]] & oxide
    assert (activ.sized(table.nm("TGO.a")) - oxide).is_empty()


def test_clamp_oxide_pair_keeps_tgo_e_side_by_side_and_across_the_rail(gghv_cell):
    table = rules.load()
    oxide, _ = oxide_and_outside(gghv_cell)
    edge = regions(gghv_cell)[layout.LAYERS["prBoundary"]].bbox()
    beside = oxide.transformed(db.Trans(db.Trans.M90, edge.width(), 0)).moved(edge.width(), 0)
    below = oxide.transformed(db.Trans(db.Trans.M0, 0, 0))
    for other in (beside, below, oxide.moved(edge.width(), 0)):
        assert oxide.separation_check(other, table.nm("TGO.e"), False, db.Metrics.Euclidian).is_empty()


def test_clamp_metal2_stays_inside_the_cell(gghv_cell):
    found = regions(gghv_cell)
    edge = found[layout.LAYERS["prBoundary"]].bbox()
    assert (found[layout.LAYERS["Metal2"]] - db.Region(edge)).is_empty()
    assert not found[layout.LAYERS["Metal2"]].is_empty()


def test_clamp_poly_stays_inside_the_ptap_ring(gghv_cell):
    table = rules.load()
    template = Template(table, spec.load(ROOT / "cells" / "bw_clamp_gghv.yaml", table).sites)
    poly = regions(gghv_cell)[layout.LAYERS["GatPoly"]]
    assert (poly - db.Region(template.ptap().inner)).is_empty()


@pytest.mark.parametrize("rule, layers", [
    ("TGO.b", {layout.LAYERS["ThickGateOx"], layout.LAYERS["GatPoly"]}),
    ("TGO.e", {layout.LAYERS["ThickGateOx"], layout.LAYERS["GatPoly"]}),
])
def test_edited_rule_moves_the_hv_clamp(tmp_path, gghv_cell, rule, layers):
    # the gate strap leaves the clamp 0.03 um of room in y, so the edit stays under that
    path = table_copy(tmp_path, lambda data: data["rules"].__setitem__(rule, data["rules"][rule] + 0.02))
    table = rules.load(path)
    moved = layout.build(spec.load(ROOT / "cells" / "bw_clamp_gghv.yaml", table), table, run_dir=tmp_path / "magic")
    assert layers <= differing_layers(gghv_cell, moved)


def test_hv_clamp_one_site_short_stops(tmp_path):
    one, table = cell_with("bw_clamp_gghv", lambda devices, cell: None)
    one.sites -= 1
    with pytest.raises(BuildError, match=r"MH in the ptap ring does not fit: TGO\.e is short by 0\.15 um"):
        layout.build(one, table, run_dir=tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda devices, cell: devices["MH"].terminals.__setitem__("g", "VDD"), r"MH\.g must be on VSS"),
    (lambda devices, cell: devices["MH"].terminals.__setitem__("d", "VSS"), r"MH\.d must be on VDD"),
    (lambda devices, cell: setattr(devices["MH"], "butt", ("left",)), "cannot butt or share"),
    (lambda devices, cell: cell.devices.append(devices["MH"]), "draws exactly one sg13_hv_nmos"),
])
def test_clamp_with_another_device_or_net_stops(tmp_path, edit, message):
    one, table = cell_with("bw_clamp_gghv", edit)
    with pytest.raises(BuildError, match=message):
        layout.build(one, table, run_dir=tmp_path)


def oxide_part(table, margin):
    """A made-up thick-oxide part: one Activ with one gate, its oxide margin nm around the Activ."""
    device = spec.Device("MH", "sg13_hv_nmos", {}, {"w": 1.0, "l": 0.45, "nf": 1})
    activ = db.Box(0, 0, 1130, 1000)
    return layout.Part(device, {"Activ": db.Region(activ), "GatPoly": db.Region(db.Box(340, -180, 790, 1180)),
                                "ThickGateOx": db.Region(activ.enlarged(margin, margin))})


@pytest.mark.parametrize("short", [0, 5])
def test_oxide_short_of_tgo_a_stops(short):
    table = rules.load()
    drawing = layout.Drawing("case", table, Template(table, 163))
    part = oxide_part(table, table.nm("TGO.a") - short)
    if short:
        with pytest.raises(BuildError, match="does not cover its Activ by TGO.a"):
            layout.check_oxide(drawing, part)
    else:
        layout.check_oxide(drawing, part)


# clearance from the power grid's via stacks on the rails

def rail_intrusions(cell, template):
    """Via1 and Metal2 of a built cell nearer a rail's centre line than the template's clearances."""
    via_clear, metal_clear = template.rail_clearances()
    found = []
    for layer, clear in (("Via1", via_clear), ("Metal2", metal_clear)):
        for y in (0, template.height):
            band = db.Region(db.Box(-template.width, y - clear, 2 * template.width, y + clear))
            found += [(layer, y, polygon.bbox()) for polygon in (cell.layer(layer) & band).each()]
    return found


@pytest.mark.parametrize("name", sorted(path.stem for path in (ROOT / "cells").glob("*.yaml")))
def test_built_cells_keep_clear_of_the_rail_via_stacks(name):
    from bulwarc.checks import geometry

    path = geometry.cell_path(name)
    assert path.is_file(), f"{path} is missing: run make first"
    table = rules.load()
    cell = geometry.read(path, name)
    template = Template(table, cell.boundary.width() // table.tpl_nm("site_width"))
    assert rail_intrusions(cell, template) == []


@pytest.mark.parametrize("layer, offset, found", [("Via1", 0, True), ("Via1", 5, False),
                                                  ("Metal2", 0, True), ("Metal2", 5, False)])
def test_rail_clearance_one_grid_step_either_side(layer, offset, found):
    from bulwarc.checks import geometry

    table = rules.load()
    template = Template(table, 2)
    via_clear, metal_clear = template.rail_clearances()
    clear = via_clear if layer == "Via1" else metal_clear
    top = template.height - clear + 1 - offset
    shape = db.Box(100, top - 190, 290, top)
    cell = geometry.Geometry("case", db.Box(0, 0, template.width, template.height), {layer: db.Region(shape)})
    assert bool(rail_intrusions(cell, template)) is found
