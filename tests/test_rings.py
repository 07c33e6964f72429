import dataclasses

import klayout.db as db
import planted
import pytest

from bulwarc import ROOT, BuildError, rules
from bulwarc.checks import geometry, rings
from bulwarc.layers import LAYERS

WIDTH = 3360
HEIGHT = 7560
GRID = rules.load().grid_nm
PTAP = db.Box(-150, -150, WIDTH + 150, 3120)
NTAP = db.Box(-150, 3600, WIDTH + 150, HEIGHT + 150)
NWELL = db.Box(-390, 3360, WIDTH + 390, HEIGHT + 390)
RING = rules.load().tpl_nm("ring_width")
CASES = ROOT / "tests" / "cases" / "rings"


def ring(outer):
    return db.Region(outer) - db.Region(outer.enlarged(-RING, -RING))


def case(name="case", gaps=(), nmos=db.Box(1400, 1000, 1530, 2000), pmos=db.Box(1400, 4500, 1530, 6500),
         ptap=None, ntap=None, nmos_activ=None):
    """Both rings of a template-like cell around one NMOS and one PMOS gate; gaps are cut out of Activ."""
    shapes = {layer: db.Region() for layer in LAYERS}
    ptap = ring(PTAP) if ptap is None else ptap
    ntap = ring(NTAP) if ntap is None else ntap
    shapes["Activ"] += ptap + ntap
    shapes["pSD"] += ptap
    shapes["NWell"].insert(NWELL)
    shapes["prBoundary"].insert(db.Box(0, 0, WIDTH, HEIGHT))
    for gate, implant, activ in ((nmos, False, nmos_activ), (pmos, True, None)):
        if gate is None:
            continue
        if activ is None:
            activ = db.Box(gate.left - 500, gate.bottom, gate.right + 500, gate.top)
        shapes["Activ"].insert(activ)
        shapes["GatPoly"].insert(gate.enlarged(0, 180))
        if implant:
            shapes["pSD"].insert(activ.enlarged(300, 300))
    for gap in gaps:
        shapes["Activ"] -= db.Region(gap)
    return geometry.Geometry(name, db.Box(0, 0, WIDTH, HEIGHT), {layer: region.merged() for layer, region in shapes.items()})


def places(result):
    return sorted((round(finding.place.x), round(finding.place.y)) for finding in result.findings
                  if finding.what == rings.BREAK)


# closed rings

def test_closed_rings_pass_alone_and_in_rows():
    alone, paired = rings.check_cell(case())
    assert alone.passed and paired.passed
    assert alone.breaks == paired.breaks == 0


# one grid step of gap, and where it is reported

@pytest.mark.parametrize("gap, kind, place", [
    (db.Box(1000, -150, 1000 + GRID, 150), "ptap", (1002, -150)),
    (db.Box(-150, 1000, 150, 1000 + GRID), "ptap", (-150, 1002)),
    (db.Box(WIDTH - 150, 2000, WIDTH + 150, 2000 + GRID), "ptap", (WIDTH + 150, 2002)),
    (db.Box(2000, HEIGHT - 150, 2000 + GRID, HEIGHT + 150), "ntap", (2002, HEIGHT + 150)),
    (db.Box(-150, 5000, 150, 5000 + GRID), "ntap", (-150, 5002)),
])
def test_gap_of_one_grid_step_is_one_located_break(gap, kind, place):
    result = rings.check(case(gaps=[gap]))
    assert result.breaks == 1
    assert [finding.kind for finding in result.findings] == [kind]
    assert str(result.findings[0]).startswith(f"{kind} ring break at")
    assert places(result) == [place]


def test_deleted_wall_is_one_break_in_the_middle_of_the_opening():
    wall = db.Box(-150, PTAP.bottom + RING, 150, PTAP.top - RING)
    result = rings.check(case(gaps=[wall]))
    assert result.breaks == 1
    assert places(result) == [(-150, (wall.bottom + wall.top) // 2)]


@pytest.mark.parametrize("gaps", [
    [db.Box(1000, -150, 1005, 150), db.Box(WIDTH - 150, 2000, WIDTH + 150, 2005)],
    [db.Box(WIDTH - 150, 2000, WIDTH + 150, 2005), db.Box(1000, -150, 1005, 150)],
])
def test_two_gaps_are_two_breaks_in_either_order(gaps):
    result = rings.check(case(gaps=gaps))
    assert result.breaks == 2
    assert places(result) == [(1002, -150), (WIDTH + 150, 2002)]
    # two cuts leave the ring in two pieces, and the corner piece does not cross the cell
    assert [finding.what for finding in result.findings if finding.what != rings.BREAK] == [
        "in 2 pieces", "short of the cell width"]


def test_segments_meeting_only_at_a_corner_are_a_break():
    # the two halves of the lower segment touch at (1.1, 0) and nowhere else
    result = rings.check(case(gaps=[db.Box(1000, -150, 1100, 0), db.Box(1100, 0, 1200, 150)]))
    assert result.breaks == 1
    assert places(result) == [(1050, -150)]


def test_space_that_reaches_no_edge_is_an_unlocated_break():
    # check_kind follows only gates that no hole holds; this is its guard for space that still ends nowhere
    assert rings.escapes(ring(PTAP), db.Region(db.Box(1400, 1000, 1530, 2000)), PTAP) == [None]


# rings with nothing inside, as bw_tap and bw_railbreak

def test_closed_rings_with_nothing_inside_pass_alone_and_in_rows():
    alone, paired = rings.check_cell(case(nmos=None, pmos=None))
    assert alone.passed and paired.passed


@pytest.mark.parametrize("gap, text, row_breaks", [
    (db.Box(1000, -150, 1000 + GRID, 150), "ptap ring break at (1.0025, -0.15)", 8),
    (db.Box(WIDTH - 150, 2000, WIDTH + 150, 2000 + GRID), "ptap ring break at (3.51, 2.0025)", 2),
    (db.Box(-150, 5000, 150, 5000 + GRID), "ntap ring break at (-0.15, 5.0025)", 2),
])
def test_gap_of_one_grid_step_in_a_ring_with_nothing_inside_is_a_located_break(gap, text, row_breaks):
    alone, paired = rings.check_cell(case(nmos=None, pmos=None, gaps=[gap]))
    assert [str(finding) for finding in alone.findings] == [text]
    # a cut lower wall opens under each of the four cells in both rows; a cut side wall is closed by its
    # neighbour's wall or meets the same cut in the mirrored neighbour, so it opens only at the row's end
    assert paired.breaks == row_breaks
    assert all(finding.what == rings.BREAK and finding.place is not None for finding in paired.findings)


# cuts and thinned walls in the built bw_tap, from tests/cases/rings

def case_file(name):
    return rules.read_yaml((CASES / name).read_text())


CUTS = case_file("cuts.yaml")
THINNED = case_file("thinned.yaml")


def cut(case):
    """The built cell with the case's box taken out of its layer."""
    cell = geometry.read(geometry.cell_path(case["cell"]), case["cell"])
    cell.regions[case["layer"]] -= db.Region(db.DBox(*case["box"]).to_itype(geometry.DBU))
    return cell


@pytest.mark.parametrize("case", CUTS + THINNED, ids=[case["name"] for case in CUTS + THINNED])
def test_cases_on_the_built_cells(case):
    alone, paired = rings.check_cell(cut(case))
    assert sorted(str(finding) for finding in alone.findings) == sorted(case["alone"])
    assert sorted(str(finding) for finding in paired.findings) == sorted(case["row"])


def test_case_files_ask_for_located_breaks_and_passes():
    # a cut case that asked for a pass would hide the blind spot again
    assert {"right_wall", "bottom_wall_wide", "bottom_wall_narrow"} <= {case["name"] for case in CUTS}
    for case in CUTS:
        assert case["alone"] and all(" ring break at (" in text for text in case["alone"])
    for case in CUTS[:3]:
        assert case["row"] and all(" ring break at (" in text for text in case["row"])
    assert all(case["alone"] == case["row"] == [] for case in THINNED)


@pytest.mark.parametrize("gap", [
    db.Box(1000, -150, 2000, 50),  # bottom wall to 0.1 um from outside
    db.Box(1000, -50, 2000, 150),  # bottom wall to 0.1 um from the hole
    db.Box(1000, -150, 2000, 150 - GRID),  # bottom wall to one grid step from outside
    db.Box(1000, -150 + GRID, 2000, 150),  # bottom wall to one grid step from the hole
    db.Box(-150, HEIGHT + 150 - 200, 2000, HEIGHT + 150),  # shared ntap wall from outside, from the corner
    db.Box(-150, HEIGHT + 150 - 200, WIDTH + 150, HEIGHT + 150),  # shared ntap wall from outside, all of it
])
def test_thinned_ring_without_a_cut_passes_alone_and_in_rows(gap):
    alone, paired = rings.check_cell(case(nmos=None, pmos=None, gaps=[gap]))
    assert alone.passed and paired.passed
    alone, paired = rings.check_cell(case(gaps=[gap]))
    assert alone.passed and paired.passed


# diodes and resistors, held like gates

def diode(cell, activ, marking=None, nwell=False):
    """A dantenna-like diode (N+ Activ under Recog.diode), or in NWell a dpantenna-like one with pSD."""
    cell.regions["Activ"].insert(activ)
    cell.regions["Recog.diode"].insert(activ.enlarged(100, 100) if marking is None else marking)
    if nwell:
        cell.regions["pSD"].insert(activ.enlarged(300, 300))
    else:
        cell.regions["pSD"] -= db.Region(activ)
    return cell


def resistor(cell, body):
    """An rppd-like resistor as the kit and Magic draw it: the body on PolyRes, a GatPoly head at either end."""
    cell.regions["PolyRes"].insert(body)
    for head in (db.Box(body.left - 400, body.bottom, body.left, body.top), db.Box(body.right, body.bottom, body.right + 400, body.top)):
        cell.regions["GatPoly"].insert(head)
    return cell


DIODE = db.Box(1000, 1000, 1500, 1500)
PDIODE = db.Box(1000, 5000, 1500, 5500)
BODY = db.Box(1000, 2000, 2500, 2400)
CUT = db.Box(1000, -150, 1000 + GRID, 150)
NCUT = db.Box(-150, 5000, 150, 5000 + GRID)


@pytest.mark.parametrize("held", [
    lambda cell: diode(cell, DIODE),
    lambda cell: diode(cell, PDIODE, nwell=True),
    lambda cell: resistor(cell, BODY),
], ids=["diode", "pdiode", "resistor"])
@pytest.mark.parametrize("gaps, kind", [([], None), ([CUT], "ptap"), ([NCUT], "ntap")], ids=["closed", "ptap_cut", "ntap_cut"])
def test_diode_or_resistor_in_a_ring(held, gaps, kind):
    cell = held(case(nmos=None, pmos=None, gaps=gaps))
    alone, paired = rings.check_cell(cell)
    if kind is None:
        assert alone.passed and paired.passed
    else:
        assert [(finding.kind, finding.what) for finding in alone.findings] == [(kind, rings.BREAK)]
        assert paired.breaks >= 1 and not paired.passed


def test_devices_are_split_by_the_nwell_edge_as_the_kit_derives_them():
    cell = resistor(diode(diode(case(nmos=None, pmos=None), DIODE), PDIODE, nwell=True), BODY)
    ptap, ntap = rings.devices(cell, "ptap"), rings.devices(cell, "ntap")
    assert [str(polygon.bbox()) for polygon in ptap["diode"].each()] == [str(DIODE)]
    assert [str(polygon.bbox()) for polygon in ntap["diode"].each()] == [str(PDIODE)]
    assert [str(polygon.bbox()) for polygon in ptap["resistor"].each()] == [str(BODY)]
    assert ptap["NMOS gate"].is_empty() and ntap["resistor"].is_empty()


def test_diode_marking_over_the_ring_leaves_the_ring_out_of_the_diode():
    # the ring's tap carries pSD (ptap) or lacks it (ntap), so neither is a diode under the marking
    cell = diode(case(nmos=None, pmos=None), DIODE, marking=db.Box(-1000, -1000, WIDTH + 1000, HEIGHT + 1000))
    cell.regions["pSD"].insert(PDIODE.enlarged(300, 300))
    cell.regions["Activ"].insert(PDIODE)
    assert rings.check(cell).passed


@pytest.mark.parametrize("held, text", [
    (lambda cell: diode(cell, db.Box(150, 1000, 650, 1500)), "ptap diode touches the ring at (0.4, 1.25)"),
    (lambda cell: resistor(cell, db.Box(1000, 150, 1500, 1000)), "ptap resistor touches the ring at (1.25, 0.575)"),
    (lambda cell: diode(cell, db.Box(WIDTH + 1000, 1000, WIDTH + 1500, 1500)), "ptap diode outside the ring at (4.61, 1.25)"),
    (lambda cell: resistor(cell, db.Box(WIDTH + 1000, 1000, WIDTH + 2500, 1500)), "ptap resistor outside the ring at (5.11, 1.25)"),
])
def test_diode_or_resistor_touching_or_outside_the_ring_fails(held, text):
    assert [str(finding) for finding in rings.check(held(case(nmos=None, pmos=None))).findings] == [text]


def test_diode_in_a_notch_from_outside_is_not_enclosed():
    # thinning the wall from outside leaves a notch that is no zone; a diode in it is held by no hole
    notch = db.Box(1000, -150, 2000, 50)
    assert rings.check(case(nmos=None, pmos=None, gaps=[notch])).passed
    cell = diode(case(nmos=None, pmos=None, gaps=[notch]), db.Box(1200, -100, 1800, 0), marking=db.Box(1100, -150, 1900, 50))
    assert [str(finding) for finding in rings.check(cell).findings] == ["ptap ring break at (1.5, -0.15)"]


def test_resistor_of_the_built_clamp_is_held_by_the_ptap_ring():
    cell = geometry.read(geometry.cell_path("bw_esd_sec"), "bw_esd_sec")
    body = rings.devices(cell, "ptap")["resistor"]
    assert body.count() == 1
    assert not body.inside(rings.holes(rings.taps(cell, "ptap")).sized(-1)).is_empty()
    alone, paired = rings.check_cell(cell)
    assert alone.passed and paired.passed


# gates against the hole

@pytest.mark.parametrize("left, passed", [(PTAP.left + RING, False), (PTAP.left + RING + GRID, True)])
def test_gate_touching_the_ring_is_not_enclosed(left, passed):
    cell = case(nmos=db.Box(left, 1000, left + 130, 2000), nmos_activ=db.Box(left, 1000, left + 1000, 2000))
    result = rings.check(cell)
    assert result.passed is passed
    if not passed:
        assert [str(finding) for finding in result.findings] == ["ptap NMOS gate touches the ring at (0.215, 1.5)"]


def test_gate_outside_the_ring_fails():
    cell = case()
    cell.regions["GatPoly"].insert(db.Box(WIDTH + 1000, 1000, WIDTH + 1130, 2000))
    cell.regions["Activ"].insert(db.Box(WIDTH + 600, 1000, WIDTH + 1600, 2000))
    result = rings.check(cell)
    assert [str(finding) for finding in result.findings] == ["ptap NMOS gate outside the ring at (4.425, 1.5)"]


# solid tap with no gates, as bw_fill

def solid(right=WIDTH + 150, cut=None):
    ptap = db.Region(db.Box(-150, -150, right, 3120))
    ntap = db.Region(db.Box(-150, 3600, right, HEIGHT + 150))
    if cut is not None:
        ptap -= db.Region(cut)
    return case(nmos=None, pmos=None, ptap=ptap, ntap=ntap)


def test_solid_tap_across_the_cell_passes():
    assert rings.check(solid(right=WIDTH)).passed


def test_solid_tap_one_grid_step_short_fails():
    result = rings.check(solid(right=WIDTH - GRID))
    assert [finding.what for finding in result.findings] == ["short of the cell width", "short of the cell width"]


def test_solid_tap_in_two_pieces_fails():
    result = rings.check(solid(cut=db.Box(1000, -150, 1005, 3120)))
    assert "in 2 pieces" in [finding.what for finding in result.findings]


@pytest.mark.xfail(strict=True, reason="a notch from outside deeper than the ring width reaches the zone, which "
                   "is taken for a cut, although solid tap has no hole for it to open")
def test_notch_deeper_than_the_ring_width_into_solid_tap_passes():
    notch = db.Box(1000, -150, 1100, -150 + RING + 50)
    assert rings.check(solid(right=WIDTH, cut=notch)).passed


# an endcap's ntap held back from its short side, as bw_railbreak draws it

SITE = rules.load().tpl_nm("site_width")


def held_back(held, side="left", kind="ntap"):
    """A cell with nothing inside its rings whose ntap (or ptap) ring begins held inside one side."""
    outer = NTAP if kind == "ntap" else PTAP
    if side == "left":
        outer = db.Box(held, outer.bottom, outer.right, outer.top)
    else:
        outer = db.Box(outer.left, outer.bottom, WIDTH - held, outer.top)
    cell = case(nmos=None, pmos=None, **{kind: ring(outer)})
    if kind == "ntap":
        cell.regions["NWell"] = db.Region(NWELL) & db.Region(outer.enlarged(240, 240))
    return cell


@pytest.mark.parametrize("held", [GRID, SITE - GRID])
def test_endcap_ntap_held_back_within_its_outer_site_passes(held):
    alone, paired = rings.check_cell(held_back(held), endcap=True)
    assert alone.passed and paired.passed


def test_endcap_ntap_held_back_a_whole_site_is_short():
    alone, paired = rings.check_cell(held_back(SITE), endcap=True)
    assert [str(finding) for finding in alone.findings] == [f"ntap short of the cell width at ({geometry.um((SITE + WIDTH + 150) / 2)}, 5.655)"]
    assert [finding.what for finding in paired.findings] == ["short of the cell width"]


@pytest.mark.parametrize("side, kind", [("right", "ntap"), ("left", "ptap")])
def test_endcap_holds_back_only_its_ntap_and_only_on_its_short_side(side, kind):
    alone, _ = rings.check_cell(held_back(GRID, side, kind), endcap=True)
    assert [(finding.kind, finding.what) for finding in alone.findings] == [(kind, "short of the cell width")]


def test_cell_of_another_kind_may_not_hold_back_its_ntap():
    alone, paired = rings.check_cell(held_back(GRID), endcap=False)
    assert [finding.what for finding in alone.findings] == ["short of the cell width"]
    assert not paired.passed


def test_built_railbreak_passes_only_as_an_endcap():
    cell = geometry.read(geometry.cell_path("bw_railbreak"), "bw_railbreak")
    alone, paired = rings.check_cell(cell)
    assert alone.passed and paired.passed
    alone, _ = rings.check_cell(cell, endcap=False)
    assert [str(finding) for finding in alone.findings] == ["ntap short of the cell width at (0.735, 5.655)"]


def test_endcaps_come_from_the_kind_table():
    assert rings.endcaps() == {"bw_railbreak"}


def test_missing_or_garbled_spec_folder_stops(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        rings.endcaps(tmp_path / "none")
    (tmp_path / "bw_cap.yaml").write_text("cell: [bw_cap\n")
    with pytest.raises(BuildError, match="bw_cap.yaml"):
        rings.endcaps(tmp_path)


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_library_row_is_closed_by_each_endcap_in_turn(order):
    cells = [case(name) for name in ("middle", *order)]
    sequences = rings.library_rows(cells, {"one", "two"})
    assert len(sequences) == 2
    for sequence, end in zip(sequences, order):
        names = [(cell.name, mirrored) for cell, mirrored in sequence]
        assert names[0] == (end, False) and names[-1] == (end, True)
        assert {name for name, _ in names[1:-1]} == {"middle"}


def test_library_row_without_an_endcap_is_every_cell_in_both_flips():
    cells = [case("one"), case("two")]
    assert rings.library_rows(cells, set()) == [geometry.both_flips(cells)]


# rows

def test_row_places_mirrored_and_flipped_cells():
    cell = case()
    cell.regions["Metal1"].insert(db.Box(200, 300, 300, 400))
    built, placements = geometry.row(geometry.both_flips([cell]))
    assert built.boundary == db.Box(0, 0, 4 * WIDTH, 2 * HEIGHT)
    assert [(placement.mirrored, placement.flipped) for placement in placements] == [
        (False, False), (False, True), (False, False), (False, True),
        (True, False), (True, True), (False, False), (False, True)]
    markers = sorted((box.left, box.bottom) for box in (polygon.bbox() for polygon in built.layer("Metal1").each()))
    lower, upper = 300, 2 * HEIGHT - 400
    assert markers == sorted([(200, lower), (200, upper), (WIDTH + 200, lower), (WIDTH + 200, upper),
                              (3 * WIDTH - 300, lower), (3 * WIDTH - 300, upper),
                              (3 * WIDTH + 200, lower), (3 * WIDTH + 200, upper)])


def test_row_of_cells_of_another_height_stops():
    short = case()
    short.boundary = db.Box(0, 0, WIDTH, HEIGHT - 420)
    with pytest.raises(BuildError, match="high"):
        geometry.row([(case(), False), (short, False)])


def test_neighbour_wall_closes_a_missing_wall_in_the_row():
    wall = db.Box(-150, PTAP.bottom + RING, 150, PTAP.top - RING)
    broken = case("broken", gaps=[wall])
    built, zones = rings.row([(case(), False), (broken, False)])
    assert rings.check(broken).breaks == 1
    assert rings.check(built, False, zones).passed


def test_row_without_the_zones_of_its_cells_stops():
    built, _ = geometry.row([(case(), False)])
    with pytest.raises(BuildError, match="rings.row"):
        rings.check(built, alone=False)


def test_missing_wall_at_the_row_end_breaks_both_rows():
    wall = db.Box(-150, PTAP.bottom + RING, 150, PTAP.top - RING)
    _, paired = rings.check_cell(case(gaps=[wall]))
    assert paired.breaks == 2


# command line

def test_command_line_in_either_order(tmp_path, capsys):
    geometry.write(case("good"), tmp_path / "good.gds")
    geometry.write(case("bad", gaps=[db.Box(1000, -150, 1005, 150)]), tmp_path / "bad.gds")
    for order in (["good", "bad"], ["bad", "good"]):
        assert rings.main(["--gds", str(tmp_path), *order]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 3
        assert any(line.startswith("good:") and line.endswith(", pass") for line in lines)
        assert any(line.startswith("bad:") and "ptap ring break at (1.0025, -0.15)" in line for line in lines)
        assert lines[-1].endswith("FAIL")
    assert rings.main(["--gds", str(tmp_path), "good"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].endswith(", pass")


# inputs that cannot be checked

def test_missing_file_stops(tmp_path):
    with pytest.raises(BuildError, match="no such GDS"):
        geometry.read(tmp_path / "none.gds")
    assert rings.main(["--gds", str(tmp_path), "none"]) == 1


def test_empty_folder_stops(tmp_path):
    with pytest.raises(BuildError, match="run make"):
        geometry.built_cells(tmp_path)
    assert rings.main(["--gds", str(tmp_path)]) == 1


def test_text_file_stops(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    with pytest.raises(BuildError, match="not a GDS"):
        geometry.read(path)


def test_truncated_gds_stops(tmp_path):
    path = geometry.write(case(), tmp_path / "case.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(BuildError, match="cannot be read"):
        geometry.read(path)


def test_second_top_cell_stops(tmp_path):
    path = geometry.write(case(), tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    with pytest.raises(BuildError, match="2 top cells"):
        geometry.read(path)


def test_other_top_cell_name_or_unit_stops(tmp_path):
    path = geometry.write(case("other"), tmp_path / "case.gds")
    with pytest.raises(BuildError, match="top cell other, expected case"):
        geometry.read(path, "case")
    layout = db.Layout()
    layout.read(str(path))
    layout.dbu = 0.0005
    layout.write(str(path))
    with pytest.raises(BuildError, match="database unit"):
        geometry.read(path)


@pytest.mark.parametrize("layer", ["pSD", "NWell", "Activ"])
def test_missing_layer_stops(tmp_path, layer):
    cell = case()
    del cell.regions[layer]
    with pytest.raises(BuildError, match=layer):
        rings.check(geometry.read(geometry.write(cell, tmp_path / "case.gds")))


def test_rule_table_without_ring_width_stops(monkeypatch):
    table = rules.load()
    monkeypatch.setattr(rings.rules, "load", lambda: dataclasses.replace(table, template={}))
    rings.ring_width.cache_clear()
    try:
        with pytest.raises(BuildError, match="ring_width"):
            rings.check(case())
    finally:
        rings.ring_width.cache_clear()


def test_missing_boundary_stops(tmp_path):
    cell = case()
    del cell.regions["prBoundary"]
    with pytest.raises(BuildError, match="prBoundary"):
        geometry.read(geometry.write(cell, tmp_path / "case.gds"))


# the library

def test_built_cells_pass_alone_and_in_rows():
    names = geometry.built_cells()
    assert {"bw_tap", "bw_fill", "bw_inv_8", "bw_buf_8", "bw_tiehilo"} <= set(names)
    lines = []
    assert rings.run(names, out=lines.append)
    assert all(line.endswith(", pass") for line in lines)
    for name in names:
        alone, paired = rings.check_cell(geometry.read(geometry.cell_path(name), name))
        assert alone.passed and paired.passed


# the planted fault, on copies of the project

def build_and_check(folder):
    return planted.build_and_check(folder, ["build/gds/bw_inv_8.gds"], "bulwarc.checks.rings", "bw_inv_8")


def test_planted_ring_segment_fault_is_caught(tmp_path):
    caught = build_and_check(planted.patched_copy(tmp_path / "patched", "ring_segment.patch"))
    assert caught.returncode == 1
    assert "ring break" in caught.stdout

    clean = build_and_check(planted.project_copy(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "ring break" not in clean.stdout


# the antenna diode, which the ptap ring must hold

def test_antenna_diode_is_held_by_the_ptap_ring():
    cell = geometry.read(geometry.cell_path("bw_antenna"), "bw_antenna")
    diode = rings.devices(cell, "ptap")["diode"]
    assert [str(polygon.bbox()) for polygon in diode.each()] == ["(360,645;1560,2325)"]
    assert rings.devices(cell, "ntap")["diode"].is_empty()
    alone, paired = rings.check_cell(cell)
    assert alone.passed and paired.passed


@pytest.mark.parametrize("box, says", [
    ((1.77, 1.0, 2.07, 1.3), "ptap ring break at (2.07, 1.15)"),     # right wall
    ((0.8, -0.15, 1.1, 0.15), "ptap ring break at (0.95, -0.15)"),   # lower segment, under VSS
    ((0.8, 2.82, 1.1, 3.12), "ptap ring break at (0.95, 3.12)"),     # upper segment
])
def test_antenna_with_its_ptap_ring_cut_fails(box, says):
    cell = geometry.read(geometry.cell_path("bw_antenna"), "bw_antenna")
    cell.regions["Activ"] -= db.Region(db.DBox(*box).to_itype(geometry.DBU))
    alone, _ = rings.check_cell(cell)
    assert [str(finding) for finding in alone.findings] == [says]
