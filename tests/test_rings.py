import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from bulwarc import ROOT, BuildError
from bulwarc.checks import geometry, rings
from bulwarc.layers import LAYERS

WIDTH = 3360
HEIGHT = 7560
GRID = 5
PTAP = db.Box(-150, -150, WIDTH + 150, 3120)
NTAP = db.Box(-150, 3600, WIDTH + 150, HEIGHT + 150)
NWELL = db.Box(-390, 3360, WIDTH + 390, HEIGHT + 390)
RING = 300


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


def test_gap_in_a_ring_without_gates_is_not_a_break():
    # bw_tap and bw_fill have no gates, so only the width and the piece count apply
    cell = case(nmos=None, gaps=[db.Box(1000, -150, 1005, 150)])
    assert rings.check(cell).passed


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
    built, _ = geometry.row([(case(), False), (broken, False)])
    assert rings.check(broken).breaks == 1
    assert rings.check(built, alone=False).passed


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

def project_copy(folder):
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            check=True, capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def build_and_check(folder):
    # a make above pytest would hand its jobserver down through these
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    subprocess.run(["make", "build/gds/bw_inv_8.gds"], cwd=folder, check=True, capture_output=True, env=environment)
    return subprocess.run([sys.executable, "-m", "bulwarc.checks.rings", "bw_inv_8"], cwd=folder,
                          capture_output=True, text=True, env=environment)


def test_planted_ring_segment_fault_is_caught(tmp_path):
    patched = project_copy(tmp_path / "patched")
    patch = (ROOT / "tests" / "faults" / "ring_segment.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], cwd=patched, input=patch, text=True, check=True, capture_output=True)
    caught = build_and_check(patched)
    assert caught.returncode == 1
    assert "ring break" in caught.stdout

    clean = build_and_check(project_copy(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "ring break" not in clean.stdout
