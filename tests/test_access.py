"""Tests of the pin access check, on the cases under tests/cases/access, the committed LEFs and OpenROAD."""

import math
import os
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError, rules, views
from bulwarc.checks import access

CASES = Path(__file__).parent / "cases" / "access"
LIBRARY = CASES / "library"
REAL = ["bw_buf_8", "bw_inv_8", "bw_tiehilo"]


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def tracks():
    return access.read_tracks(access.platform_tracks())


@pytest.fixture(scope="module")
def library(table):
    return access.read_cells(LIBRARY, table.tpl("site"))


@pytest.fixture(scope="module")
def sizes(table):
    return access.landings(table)


def pin_of(cells, cell_name, pin_name):
    cell = next(cell for cell in cells if cell.name == cell_name)
    return cell, next(pin for pin in cell.pins if pin.name == pin_name)


def counts_by_row(library, tracks, sizes, cell_name, pin_name):
    """{row: set of counts over the columns and mirrors of that row}"""
    site, cells = library
    cell, pin = pin_of(cells, cell_name, pin_name)
    found = {}
    for placement in access.placements(site, tracks):
        found.setdefault(placement.row, set()).add(access.count(pin, cell, placement, tracks, sizes))
    return found


def result_of(results, cell_name, pin_name):
    return next(result for result in results if (result.cell, result.pin) == (cell_name, pin_name))


# Tracks

def test_platform_tracks_are_read_in_nanometres(tracks):
    assert tracks["Metal1"] == access.Tracks("Metal1", 0, 480, 0, 480)
    assert tracks["Metal2"] == access.Tracks("Metal2", 0, 420, 0, 420)
    assert access.read_tracks(CASES / "tracks" / "reordered.tcl") == \
        {layer: tracks[layer] for layer in ("Metal1", "Metal2")}


@pytest.mark.parametrize("name, message", [
    ("garbled.tcl", "cannot read"),
    ("not_a_number.tcl", "is not a number"),
    ("unparsed.tcl", "cannot read 'set"),
    ("no_metal2.tcl", "no tracks for Metal2"),
    ("zero_pitch.tcl", "pitches must be positive"),
    ("twice.tcl", "made twice"),
])
def test_bad_track_file_fails(name, message):
    with pytest.raises(BuildError, match=message):
        access.read_tracks(CASES / "tracks" / name)


def test_missing_track_file_fails():
    with pytest.raises(BuildError, match="does not exist"):
        access.read_tracks(CASES / "tracks" / "missing.tcl")


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(BuildError, match="FLOW_HOME"):
        access.platform_tracks()


# LEF

@pytest.mark.parametrize("name, message", [
    ("no_shape.lef", "pin A of bw_case has no shape"),
    ("no_port.lef", "pin A of bw_case has no shape"),
    ("metal3_only.lef", "no shape on Metal1 or Metal2"),
    ("polygon.lef", "cannot read 'POLYGON"),
    ("short_rect.lef", "cannot read 'RECT"),
    ("rect_before_layer.lef", "cannot read 'RECT"),
    ("unknown_statement.lef", "cannot read 'PROPERTY"),
    ("origin.lef", "ORIGIN"),
    ("off_site.lef", "not whole sites"),
    ("unended.lef", "ends inside bw_case"),
])
def test_bad_lef_fails(name, message):
    site = views.Site("bw_site", 480, 7560)
    with pytest.raises(BuildError, match=message):
        _, cells = views.read_lef(CASES / name)
        for cell in cells.values():
            access.check_cell(cell, site)


def test_missing_lef_fails():
    with pytest.raises(BuildError, match="does not exist"):
        views.read_lef(CASES / "missing.lef")


def test_good_lef_is_read():
    _, cells = views.read_lef(CASES / "good.lef")
    pin = cells["bw_case"].pins[0]
    assert (cells["bw_case"].width, cells["bw_case"].height) == (960, 7560)
    assert pin.shapes == {"Metal2": [(100, 1000, 900, 3000)]}


def test_supply_pins_are_left_out_and_a_pin_without_use_is_a_signal(library):
    _, cells = library
    cell = next(cell for cell in cells if cell.name == "bw_case_metal1")
    assert [pin.name for pin in cell.signal_pins] == ["BAR", "THIN", "NEAR"]


def test_missing_site_fails():
    with pytest.raises(BuildError, match="no SITE nosite"):
        access.read_cells(LIBRARY, "nosite")


def test_folder_without_cells_fails(tmp_path):
    (tmp_path / access.TECH_LEF).write_text((LIBRARY / access.TECH_LEF).read_text())
    with pytest.raises(BuildError, match="no cell LEF"):
        access.read_cells(tmp_path, "bw_site")


# Landings

def test_landings_come_from_the_rule_table(sizes):
    assert sizes == {"Metal1": [(290, 210), (210, 290)], "Metal2": [(290, 200), (200, 290)]}


def test_landing_follows_an_edited_rule(tmp_path):
    text = rules.TABLE.read_text()
    assert "  V1.c1: 0.05\n" in text
    edited = tmp_path / "sg13g2.yaml"
    edited.write_text(text.replace("  V1.c1: 0.05\n", "  V1.c1: 0.06\n"))
    assert access.landings(rules.load(edited))["Metal1"] == [(310, 210), (210, 310)]


# Geometry

def test_exact_fit_passes_and_one_nanometre_less_fails():
    assert access.covered((0, 0, 290, 200), [(0, 0, 290, 200)])
    assert not access.covered((0, 0, 290, 200), [(0, 0, 289, 200)])
    assert not access.covered((0, 0, 290, 200), [(0, 1, 290, 200)])


def test_landing_across_abutting_rectangles_fits():
    assert access.covered((0, 0, 290, 200), [(0, 0, 150, 200), (150, 0, 290, 200)])
    assert access.covered((0, 0, 290, 200), [(0, 0, 290, 80), (0, 80, 290, 200)])
    assert not access.covered((0, 0, 290, 200), [(0, 0, 150, 200), (151, 0, 290, 200)])


def test_point_on_the_edge_is_inside_and_one_nanometre_out_is_not():
    assert access.covered((120, 500, 120, 500), [(120, 0, 1000, 1000)])
    assert not access.covered((119, 500, 119, 500), [(120, 0, 1000, 1000)])


def test_points_take_either_way_round():
    # a bar 0.21 wide and 0.29 tall holds the landing only upright
    assert access.points([(0, 0, 210, 290)], (105, 420), (145, 420), [(290, 210), (210, 290)]) == [(105, 145)]
    assert access.points([(0, 0, 210, 290)], (105, 420), (145, 420), [(290, 210)]) == []


# Placements

def test_placements_walk_seven_columns_four_rows_and_both_mirrors(library, tracks):
    site, cells = library
    where = access.placements(site, tracks)
    assert len(where) == 7 * 4 * 2
    assert {(placement.row, placement.orient) for placement in where} == \
        {(0, "N"), (0, "FN"), (1, "FS"), (1, "S"), (2, "N"), (2, "FN"), (3, "FS"), (3, "S")}

    cell = cells[0]
    metal1_y = {placement.row: placement.phases(tracks["Metal1"], cell)[1][0] for placement in where}
    assert metal1_y == {0: 120, 1: 120, 2: 360, 3: 360}
    assert {placement.phases(tracks["Metal2"], cell)[1][0] for placement in where} == {0}
    assert {placement.phases(tracks["Metal1"], cell)[0][0] for placement in where} == {0}
    assert sorted({placement.phases(tracks["Metal2"], cell)[0][0] for placement in where}) == \
        [0, 60, 120, 180, 240, 300, 360]


def test_core_two_rows_up_moves_metal1_to_the_other_offsets(library, tracks):
    site, cells = library
    where = access.placements(site, tracks, core_row=2)
    assert {placement.phases(tracks["Metal1"], cells[0])[1][0] for placement in where} == {0, 240}


def test_mirrored_placement_counts_tracks_from_the_right_edge(tracks):
    cell = views.Cell("bw_case", Path("bw_case.lef"), width=960, height=7560)
    unmirrored = access.Placement(480, 7560, "N", 1, 0)
    mirrored = access.Placement(480, 7560, "FN", 1, 0)
    # tracks at 0.84 and 1.26 um: 0.36 and 0.78 from the left edge, 0.6 and 0.18 from the right edge
    assert unmirrored.phases(tracks["Metal2"], cell)[0] == (360, 420)
    assert mirrored.phases(tracks["Metal2"], cell)[0] == (180, 420)


def test_placement_off_a_site_fails():
    with pytest.raises(BuildError, match="not on a site"):
        access.placement_at(views.Site("bw_site", 480, 7560), 240, 7560, False)


# Least

def test_least_is_taken_in_either_order():
    first = access.Placement(0, 7560, "N", 0, 0)
    second = access.Placement(480, 7560, "N", 1, 0)
    assert access.least([(first, 3), (second, 1)]) == (second, 1)
    assert access.least([(second, 1), (first, 3)]) == (second, 1)
    assert access.least([(first, 1), (second, 3)]) == (first, 1)
    assert access.least([(second, 3), (first, 1)]) == (first, 1)


def test_least_of_nothing_fails():
    with pytest.raises(BuildError, match="no placement"):
        access.least([])


# Cases at the limits

def test_metal1_bar_passes_at_every_placement(library, tracks, sizes):
    assert counts_by_row(library, tracks, sizes, "bw_case_metal1", "BAR") == {row: {2} for row in range(4)}


def test_thin_metal1_pin_at_1_97_has_no_point_where_a_track_crosses_it(library, tracks, sizes):
    # the track at 2.04 um (rows 0 and 1) crosses the pin, but no landing 0.21 um tall fits around it
    found = counts_by_row(library, tracks, sizes, "bw_case_metal1", "THIN")
    assert found[0] == found[1] == {0}
    assert found[2] == found[3] == {0}


def test_thin_metal1_pin_at_1_91_has_points_in_one_row_class_only(library, tracks, sizes):
    found = counts_by_row(library, tracks, sizes, "bw_case_metal1", "NEAR")
    assert found == {0: {3}, 1: {3}, 2: {0}, 3: {0}}


def test_two_tracks_pass_and_one_track_short_fails(library, tracks, sizes):
    site, cells = library
    results = access.check(cells, site, tracks, sizes)
    assert result_of(results, "bw_case_metal2", "TWO").least == 2
    assert result_of(results, "bw_case_metal2", "TWO").passed
    assert result_of(results, "bw_case_metal2", "SHORT").least == 1
    assert not result_of(results, "bw_case_metal2", "SHORT").passed


def test_two_thin_stripes_hold_no_point(library, tracks, sizes):
    """A drain output of two 0.16 um Metal2 stripes 1.02 um apart (design review, finding 1)."""
    site, cells = library
    found = result_of(access.check(cells, site, tracks, sizes), "bw_case_metal2", "STRIPES")
    assert found.least == 0
    assert not found.passed


def test_exact_landing_passes_and_one_grid_step_less_fails(library, tracks, sizes):
    site, cells = library
    results = access.check(cells, site, tracks, sizes)
    assert result_of(results, "bw_case_metal2", "TWO").passed
    assert result_of(results, "bw_case_metal2", "LESS").least == 1
    assert not result_of(results, "bw_case_metal2", "LESS").passed


def test_no_bar_0_48_tall_holds_a_square_landing_in_both_row_classes(library, tracks, sizes):
    # with the larger enclosure on all four sides, a bar of the template's height cannot serve both row
    # classes wherever it stands, which is why the landing is short on two sides
    site, cells = library
    cell, bar = pin_of(cells, "bw_case_metal1", "BAR")
    rows = [access.Placement(0, (access.CORE_ROW + row) * site.height, "N" if row % 2 == 0 else "FS", 0, row)
            for row in range(4)]
    square = {**sizes, "Metal1": [(290, 290)]}
    served = {"square": 0, "ours": 0}
    for bottom in range(1920, 2400, 5):
        moved = views.Pin("BAR", "SIGNAL", {"Metal1": [(300, bottom, 1140, bottom + 480)]})
        for name, landing in (("square", square), ("ours", sizes)):
            if all(access.count(moved, cell, placement, tracks, landing) >= 1 for placement in rows):
                served[name] += 1
    assert served["square"] == 0
    assert served["ours"] > 0


def test_pin_on_both_layers_adds_the_points(library, tracks, sizes):
    _, cells = library
    cell, bar = pin_of(cells, "bw_case_metal1", "BAR")
    _, two = pin_of(cells, "bw_case_metal2", "TWO")
    both = views.Pin("BOTH", "SIGNAL", {"Metal1": bar.shapes["Metal1"], "Metal2": two.shapes["Metal2"]})
    placement = access.Placement(0, 7560, "N", 0, 0)
    assert access.count(both, cell, placement, tracks, sizes) == \
        access.count(bar, cell, placement, tracks, sizes) + access.count(two, cell, placement, tracks, sizes)


# Command line, with the OpenROAD comparison left out

@pytest.fixture
def without_openroad(monkeypatch):
    monkeypatch.setattr(access, "openroad_version", lambda: "not run")
    monkeypatch.setattr(access, "compare", lambda *args, **kwargs: [])


def test_main_exits_1_and_lists_every_pin_under_two(without_openroad, tmp_path, capsys):
    out = tmp_path / "access.md"
    assert access.main(["--lef", str(LIBRARY), "--report", str(out)]) == 1
    section = out.read_text().split("## Pins with fewer than 2 points")[1].split("## ")[0]
    listed = [line.split(" | ")[1] for line in section.splitlines() if line.startswith("| bw_case")]
    assert listed == ["THIN", "NEAR", "LESS", "SHORT", "STRIPES"]
    assert "bw_case_metal2/SHORT: 1 access points" in capsys.readouterr().err


def test_main_exits_0_on_the_committed_cells(without_openroad, tmp_path):
    assert access.main(["--lef", str(ROOT / "lef"), "--report", str(tmp_path / "access.md")]) == 0


def test_main_exits_1_on_a_missing_folder(without_openroad, tmp_path, capsys):
    assert access.main(["--lef", str(tmp_path / "nothing"), "--report", str(tmp_path / "access.md")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "access.md").exists()


@pytest.mark.parametrize("sites, step", [(6, 8), (7, 8), (13, 15), (5, 6)])
def test_comparison_step_is_coprime_with_the_track_period(library, tracks, sites, step):
    site = library[0]
    columns = access.period(site.width, [tracks[layer].x_pitch for layer in access.LAYERS])
    assert columns == 7
    assert access.column_step(sites, columns) == step
    assert math.gcd(step, columns) == 1


@pytest.mark.parametrize("sites, columns", [(0, 7), (6, 0)])
def test_comparison_step_without_a_cell_or_period_fails(sites, columns):
    with pytest.raises(BuildError, match="no column step"):
        access.column_step(sites, columns)


def test_six_site_inverter_is_placed_eight_sites_apart(library, tracks):
    site = library[0]
    cell = views.Cell("bw_inv_8", Path("bw_inv_8.lef"), 6 * site.width, site.height, site.name)
    layout = access.comparison_layout(site, cell, tracks)
    row = sorted(placement.column for name, placement in layout.items() if name.startswith("r0_"))
    assert [two - one for one, two in zip(row, row[1:])] == [8] * 13
    assert {column % 7 for column in row} == set(range(7))


def test_missing_openroad_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="openroad is not installed"):
        access.openroad_version()


def test_failed_openroad_run_fails_with_what_it_printed(monkeypatch, tmp_path, table, tracks):
    fake = tmp_path / "openroad"
    fake.write_text("#!/bin/sh\necho 'Error: no pin access today'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    site, cells = access.read_cells(ROOT / "lef", table.tpl("site"))
    cell = next(cell for cell in cells if cell.name == "bw_inv_8")
    layout = access.comparison_layout(site, cell, tracks)
    with pytest.raises(BuildError, match=r"did not finish \(exit 3\); it printed:\nError: no pin access today"):
        access.run_openroad(ROOT / "lef", site, cell, access.platform_tracks(), layout)


# The real cells

def test_every_signal_pin_of_the_logic_cells_has_two_or_more(table, tracks, sizes):
    site, cells = access.read_cells(ROOT / "lef", table.tpl("site"))
    results = access.check([cell for cell in cells if cell.name in REAL], site, tracks, sizes)
    assert {(result.cell, result.pin) for result in results} == {
        ("bw_buf_8", "A"), ("bw_buf_8", "X"), ("bw_inv_8", "A"), ("bw_inv_8", "Y"),
        ("bw_tiehilo", "HI"), ("bw_tiehilo", "LO")}
    assert all(result.least >= 2 for result in results), [(r.cell, r.pin, r.least) for r in results]


def test_inverter_input_matches_the_hand_count(table, tracks, sizes):
    # A is 0.12 to 1.25 by 2.1 to 4.35 um: Metal2 y tracks 2.52 to 4.2 (5), and two or three x tracks
    # between 0.22 and 1.15 um
    site, cells = access.read_cells(ROOT / "lef", table.tpl("site"))
    result = result_of(access.check(cells, site, tracks, sizes), "bw_inv_8", "A")
    assert (result.least, result.greatest) == (10, 15)


# OpenROAD, run once on the cells just built

@pytest.fixture(scope="module")
def done():
    if not (access.LEF_DIR / "bw_inv_8.lef").is_file():
        pytest.fail(f"{access.LEF_DIR} holds no bw_inv_8.lef: build before testing")
    return access.run(access.LEF_DIR)


def test_openroad_sees_every_instance(done):
    compared = done["compared"]
    assert len(compared) == 28 * 2
    placements = {(row.placement.row, row.placement.orient, row.placement.column % 7) for row in compared}
    assert len(placements) == 28


def test_openroad_points_are_ours_on_its_grid(done):
    for row in done["compared"]:
        assert row.extra == [], (row.instance, row.pin)
        assert row.dropped_with_landing == [], (row.instance, row.pin)


def test_openroad_and_ours_give_two_or_more_at_every_instance(done):
    for row in done["compared"]:
        assert row.ours >= 2 and len(row.openroad) >= 2, (row.instance, row.pin, row.ours, len(row.openroad))


def test_report_matches_the_committed_one(done):
    committed = ROOT / "doc" / "reports" / "access.md"
    assert access.report(done) == committed.read_text()


def test_report_holds_no_run_folder(done):
    page = access.report(done)
    assert "bulwarc-access-" not in page and "/tmp" not in page and str(ROOT) not in page
