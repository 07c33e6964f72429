import os
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest
import yaml

from bulwarc import ROOT, BuildError, kinds, layout, rules, spec, views
from bulwarc.checks import geometry
from bulwarc.kinds.railbreak import Railbreak
from bulwarc.template import Template

TABLE = rules.load()
NM = TABLE.nm
GRID = TABLE.grid_nm
HALF_RING = TABLE.tpl_nm("ring_width") // 2
SITE = TABLE.tpl_nm("site_width")
GAP = rules.read_yaml((ROOT / "tests" / "cases" / "railbreak" / "gap.yaml").read_text())
DECK = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
APART = 60_000  # nm between the groups of the DRC layout, beyond every rule's reach


def built(name):
    return geometry.read(geometry.cell_path(name), name)


def ntap(cell):
    return (cell.layer("Activ") & cell.layer("NWell")) - cell.layer("pSD")


def vdd_metal(cell):
    """Metal1 that crosses the VDD line at the top edge of the lower row."""
    line = db.Region(db.Box(cell.boundary.left - SITE, TABLE.tpl_nm("row_height") - 1,
                            cell.boundary.right + SITE, TABLE.tpl_nm("row_height") + 1))
    return cell.layer("Metal1").interacting(line)


def gap_cell(width):
    return geometry.Geometry("gap", db.Box(0, 0, width, TABLE.tpl_nm("row_height")), {})


def pair(gap):
    """A row pair of bw_tap and a mirrored railbreak, the gap, then a railbreak and bw_tap."""
    tap, railbreak = built("bw_tap"), built("bw_railbreak")
    row, _ = geometry.row([(tap, False), (railbreak, True), (gap_cell(gap), False), (railbreak, False), (tap, False)])
    return row


def held_back():
    """How far the built railbreak's NWell stops inside its short side."""
    return built("bw_railbreak").layer("NWell").bbox().left


def edited(tmp_path, values):
    data = yaml.safe_load(rules.TABLE.read_text())
    for rule, value in values.items():
        data["rules"][rule] = value
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    return rules.load(path)


def build(table):
    built_layout = layout.build(spec.load(ROOT / "cells" / "bw_railbreak.yaml", table), table)
    path = layout.write(built_layout, Path(table.path).parent / "bw_railbreak.gds")
    return geometry.read(path, "bw_railbreak")


# the kind and its spec

def test_kind_table_knows_the_railbreak():
    kind = kinds.table()["railbreak"]
    assert kind.template is Railbreak and kind.lef_class == "ENDCAP PRE" and kind.endcap
    assert [name for name, other in kinds.table().items() if other.endcap] == ["railbreak"]


def test_spec_loads():
    one = spec.load(ROOT / "cells" / "bw_railbreak.yaml", TABLE)
    assert (one.name, one.kind, one.sites, one.devices) == ("bw_railbreak", "railbreak", 2, [])
    assert [(pin.name, pin.use) for pin in one.pins] == [("VDD", "power"), ("VSS", "ground")]


def test_signoff_knows_the_endcap():
    config = tomllib.loads((ROOT / "signoff" / "bulwarc.toml").read_text())
    assert config["library"]["endcap"] == "bw_railbreak"


def test_lef_is_an_endcap_whose_vdd_stops_short():
    text = (ROOT / "lef" / "bw_railbreak.lef").read_text()
    assert "  CLASS ENDCAP PRE ;" in text
    _, cells = views.read_lef(ROOT / "lef" / "bw_railbreak.lef")
    pins = {pin.name: pin.shapes["Metal1"] for pin in cells["bw_railbreak"].pins}
    assert min(box[0] for box in pins["VSS"]) <= 0
    assert min(box[0] for box in pins["VDD"]) > 0


# where the NWell, the ntap ring and VDD stop

def test_least_sites():
    Railbreak(TABLE, 2)
    with pytest.raises(BuildError, match="railbreak of 1 sites has no room"):
        Railbreak(TABLE, 1)


def test_short_side_of_the_built_cell():
    cell = built("bw_railbreak")
    reach = HALF_RING + NM("NW.e")
    nwell = cell.layer("NWell").bbox()
    # inside the cell, and within a row cell's NWell, which it merges with
    assert 0 <= nwell.left <= reach
    assert ntap(cell).bbox().left >= HALF_RING + NM("Act.b")
    assert ntap(cell).bbox().left - nwell.left == NM("NW.e")
    assert vdd_metal(cell).bbox().left >= Template(TABLE, 1).contact_metal_half + NM("M1.e")
    # the long side is the row template's
    assert nwell.right == cell.boundary.right + reach
    assert ntap(cell).bbox().right == cell.boundary.right + HALF_RING


def test_ntap_metal1_has_no_gap_between_its_walls():
    # the right wall joins a neighbour's, which can be a wide line, so a gap under M1.e there is filled
    cell = built("bw_railbreak")
    upper = cell.layer("Metal1") & db.Region(db.Box(cell.boundary.left - SITE, TABLE.tpl_nm("nwell_bottom"),
                                                    cell.boundary.right + SITE, TABLE.tpl_nm("row_height")))
    assert upper.count() == 1
    assert sum(polygon.holes() for polygon in upper.each()) == 0


def test_pair_across_the_domain_gap_keeps_nw_b1_and_vdd_apart():
    gap = GAP["gap_sites"] * SITE
    assert gap - SITE < NM(GAP["space_rule"]) <= gap
    row = pair(gap)
    left, right = sorted((polygon.bbox() for polygon in row.layer("NWell").each()), key=lambda box: box.left)
    assert right.left - left.right >= NM("NW.b1")
    assert row.layer("NWell").count() == 2
    assert db.Region(left).separation_check(db.Region(right), NM("NW.b1"), False, db.Metrics.Euclidian).is_empty()

    # one piece of VDD Metal1 in each section, and no Metal1 between them on the rail
    rails = sorted((polygon.bbox() for polygon in vdd_metal(row).each()), key=lambda box: box.left)
    assert len(rails) == 2
    between = db.Box(rails[0].right, rails[0].bottom, rails[1].left, rails[0].top)
    assert (row.layer("Metal1") & db.Region(between)).is_empty()
    assert rails[1].left - rails[0].right >= NM("M1.b")


# edited rules move the held-back side

@pytest.mark.parametrize("rule, moves", [("Act.b", 1), ("NW.e", -1)])
def test_edited_rule_moves_the_nwell(tmp_path, rule, moves):
    table = edited(tmp_path, {rule: TABLE[rule] + 0.01})
    assert build(table).layer("NWell").bbox().left == held_back() + moves * 10


@pytest.mark.parametrize("rule", ["NW.b1", "NW.b"])
def test_nwell_spacings_do_not_place_it_with_the_kit_values(tmp_path, rule):
    # NW.b1 is met by the domain gap itself, and the NWell merges with a row cell's, so NW.b plays no part
    table = edited(tmp_path, {rule: TABLE[rule] + 0.01})
    assert build(table).layer("NWell").bbox().left == held_back()


@pytest.mark.parametrize("extra", [0, 0.01])
def test_nwell_past_a_row_cells_reach_keeps_nw_b_from_it(tmp_path, extra):
    # with Act.b this wide the ring would put the NWell between a row cell's NWell and NW.b past it
    table = edited(tmp_path, {"Act.b": 0.5, "NW.b": TABLE["NW.b"] + extra})
    reach = HALF_RING + NM("NW.e")
    assert Railbreak(table, 4).nwell().left == reach + table.nm("NW.b")


@pytest.mark.parametrize("act_b, ok", [(0.18, True), (0.175, False)])
def test_vdd_rail_keeps_m1_e_from_a_neighbours_ring(tmp_path, act_b, ok):
    table = edited(tmp_path, {"Act.b": act_b})
    if ok:
        assert Railbreak(table, 2).rail(TABLE.tpl_nm("row_height")).left == Template(table, 1).contact_metal_half + table.nm("M1.e")
    else:
        with pytest.raises(BuildError, match="M1.e"):
            Railbreak(table, 2)


# the kit's DRC deck on the pair, on a copy one grid step short of NW.b1, and on every row cell
# against the short side

def marker_box(value):
    for shape in ("polygon", "box", "edge_pair", "edge", "path"):
        if getattr(value, f"is_{shape}")():
            return getattr(value, shape)().bbox().to_itype(geometry.DBU)
    raise AssertionError(f"a marker of an unknown kind: {value.to_s()}")


def kit_drc(groups, folder):
    """{group: {rule: [marker boxes]}} from one run of the kit's main deck in KLayout's batch mode."""
    regions, slots, y = {}, {}, 0
    for name, row in groups.items():
        for layer, region in row.regions.items():
            regions.setdefault(layer, db.Region()).insert(region.moved(0, y))
        slots[name] = (y, y + row.boundary.height())
        y += row.boundary.height() + APART
    gds = geometry.write(geometry.Geometry("railbreak_gap", db.Box(0, 0, 1, 1), regions), folder / "railbreak_gap.gds")
    report = folder / "drc.lyrdb"
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", "topcell=railbreak_gap",
                          "-rd", f"report={report}", "-rd", "run_mode=flat", "-rd", f"log={folder / 'drc.log'}"],
                         capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "completed" in run.stdout
    database = rdb.ReportDatabase("")
    database.load(str(report))
    categories = {category.rdb_id(): category.name() for category in database.each_category()}
    assert "NW.b1" in categories.values()
    found = {name: {} for name in groups}
    for item in database.each_item():
        for value in item.each_value():
            box = marker_box(value)
            name = next(name for name, (low, high) in slots.items() if low - APART // 2 <= box.center().y <= high + APART // 2)
            found[name].setdefault(categories[item.category_id()], []).append(box.moved(0, -slots[name][0]))
    return found


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    short = NM(GAP["space_rule"]) + GAP["space_offset_steps"] * GRID - 2 * held_back()
    groups = {"gap": pair(GAP["gap_sites"] * SITE), "short": pair(short)}
    tap, railbreak = built("bw_tap"), built("bw_railbreak")
    for name in geometry.built_cells():
        if name != "bw_railbreak":
            for mirrored in (False, True):
                groups[f"{name} {mirrored}"], _ = geometry.row([(tap, False), (built(name), mirrored), (railbreak, False), (tap, False)])
    return groups, kit_drc(groups, tmp_path_factory.mktemp("railbreak_drc"))


def test_kit_deck_passes_the_pair_at_the_domain_gap(deck_run):
    _, found = deck_run
    assert found["gap"] == {}


def test_kit_deck_refuses_the_pair_one_grid_step_short_of_nw_b1(deck_run):
    groups, found = deck_run
    assert set(found["short"]) == {"NW.b1"}
    nwell = sorted((polygon.bbox() for polygon in groups["short"].layer("NWell").each()), key=lambda box: box.left)
    assert nwell[1].left - nwell[0].right == NM("NW.b1") - GRID
    assert all(nwell[0].right <= box.left and box.right <= nwell[1].left for box in found["short"]["NW.b1"])


def test_kit_deck_passes_every_row_cell_against_the_short_side(deck_run):
    groups, found = deck_run
    assert len(groups) > 2
    assert {name: rules for name, rules in found.items() if name not in ("gap", "short") and rules} == {}
