import klayout.db as db
import pytest

from bulwarc import BuildError, rules
from bulwarc.checks import geometry, latchup
from bulwarc.layers import LAYERS

LIMIT, GRID = latchup.limits()
PLUS = db.Box(1000, 1000, 2000, 2000)


def case(name="case", wells=(db.Box(0, 0, 30000, 3000),), plus=(PLUS,), ties=()):
    """P+Activ and N+ ties in NWell, nothing else."""
    shapes = {layer: db.Region() for layer in LAYERS}
    for box in wells:
        shapes["NWell"].insert(box)
    for box in plus:
        shapes["Activ"].insert(box)
        shapes["pSD"].insert(box)
    for box in ties:
        shapes["Activ"].insert(box)
        shapes["Cont"].insert(db.Box(160, 160).moved(box.center() - db.Point()))
    boundary = db.Box(0, 0, 30000, 7560)
    shapes["prBoundary"].insert(boundary)
    return geometry.Geometry(name, boundary, {layer: region.merged() for layer, region in shapes.items()})


def beside(distance):
    """A tie whose near edge lies distance past the far edge of PLUS along x."""
    return db.Box(PLUS.left + distance, PLUS.bottom, PLUS.left + distance + 500, PLUS.top)


def measure(cell):
    return latchup.measure(cell, LIMIT, GRID)


def test_limit_comes_from_the_rule_table():
    assert LIMIT == rules.load().nm("LU.a") == 20000
    assert GRID == 5


# along one axis, at the limit and one grid step past it

def test_tie_at_the_limit_passes():
    result = measure(case(ties=[beside(LIMIT)]))
    assert result.passed
    assert result.worst.distance == LIMIT


def test_tie_one_grid_step_past_the_limit_fails_with_its_place():
    result = measure(case(ties=[beside(LIMIT + GRID)]))
    assert not result.passed
    assert [reach.distance for reach in result.failures] == [LIMIT + GRID]
    assert latchup.failure(result.failures[0]) == "P+Activ 20.005 um from a tie at (1.0025, 1.5)"


@pytest.mark.parametrize("distance", [7235, 1000 + GRID, 19995])
def test_distance_is_exact_to_the_grid(distance):
    assert measure(case(ties=[beside(distance)])).worst.distance == distance


# square growth: the diagonal counts as its longer side

@pytest.mark.parametrize("offset, passed", [(19000, True), (LIMIT, True), (LIMIT + GRID, False)])
def test_diagonal_tie_is_measured_by_the_square_metric(offset, passed):
    tie = db.Box(PLUS.left + offset, PLUS.bottom + offset, PLUS.left + offset + 500, PLUS.bottom + offset + 500)
    straight = (2 * offset ** 2) ** 0.5
    assert straight > LIMIT
    result = measure(case(wells=[db.Box(0, 0, 25000, 25000)], ties=[tie]))
    assert result.worst.distance == offset
    assert result.passed is passed


# growth stays inside the well

U_WELL = (db.Box(0, 0, 4000, 16000), db.Box(8000, 0, 12000, 16000), db.Box(0, 12000, 12000, 16000))
U_TIE = db.Box(10000, 1000, 11000, 2000)


def test_growth_goes_round_a_gap_in_the_well():
    straight = measure(case(wells=[db.Box(0, 0, 12000, 16000)], ties=[U_TIE]))
    assert straight.worst.distance == 9000 and straight.passed

    # up the right arm to the bridge (10 um), across the gap (4 um) and down the left arm (11 um)
    around = measure(case(wells=U_WELL, ties=[U_TIE]))
    assert around.worst.distance == 25000
    assert not around.passed


@pytest.mark.parametrize("tie, distance, passed", [(5000, 1100, True), (23950, LIMIT, True), (24050, LIMIT + 100, False)])
def test_slit_in_the_well_narrower_than_the_step_is_jumped(tie, distance, passed):
    # the deck's 0.1 um step jumps a 50 nm slit that grid steps could not, so the covering step is kept whole
    wells = [db.Box(0, 0, 4000, 3000), db.Box(4050, 0, 30000, 3000)]
    result = measure(case(wells=wells, plus=[db.Box(3950, 1000, 4000, 2000)], ties=[db.Box(tie, 1000, tie + 500, 2000)]))
    assert result.worst.distance == distance
    assert result.passed is passed


def test_tie_in_another_well_never_reaches():
    result = measure(case(wells=[db.Box(0, 0, 4000, 3000), db.Box(4620, 0, 9000, 3000)], ties=[db.Box(5000, 1000, 5500, 2000)]))
    assert [reach.distance for reach in result.reaches] == [None]
    assert latchup.failure(result.failures[0]) == "P+Activ that no tie reaches at (1.5, 1.5)"


def test_tie_without_a_contact_is_no_tie():
    cell = case(ties=[beside(1000)])
    del cell.regions["Cont"]
    assert measure(cell).worst.distance is None


def test_well_without_a_tie_fails():
    result = measure(case())
    assert not result.passed and result.worst.distance is None


# the worst of several, listed in either order

NEAR = db.Box(14000, 1000, 15000, 2000)
FAR = db.Box(3000, 1000, 4000, 2000)
TIE = db.Box(20000, 1000, 20500, 2000)


@pytest.mark.parametrize("plus", [[NEAR, FAR], [FAR, NEAR]])
def test_worst_of_two_in_either_order(plus):
    result = measure(case(plus=plus, ties=[TIE]))
    assert sorted(reach.distance for reach in result.reaches) == [6000, 17000]
    assert result.worst.distance == 17000
    assert latchup.largest(result) == "17.0 um at (3.0025, 1.5)"
    assert result.passed


@pytest.mark.parametrize("plus", [[db.Box(1000, 1000, 2000, 2000), db.Box(-5000, 1000, -4000, 2000)],
                                  [db.Box(-5000, 1000, -4000, 2000), db.Box(1000, 1000, 2000, 2000)]])
def test_two_past_the_limit_in_either_order(plus):
    result = measure(case(wells=[db.Box(-6000, 0, 30000, 3000)], plus=plus, ties=[beside(LIMIT + GRID)]))
    assert sorted(reach.distance for reach in result.failures) == [LIMIT + GRID, LIMIT + 6000 + GRID]
    assert result.worst.distance == LIMIT + 6000 + GRID


def test_cell_without_p_activ_in_nwell_passes():
    cell = case(plus=[], ties=[db.Box(1000, 1000, 2000, 2000)])
    cell.regions["pSD"].insert(db.Box(0, 5000, 1000, 6000))
    result = measure(cell)
    assert result.reaches == [] and result.passed
    assert latchup.largest(result) == "no P+Activ in NWell"


# rows

def test_row_shares_the_ties_of_the_neighbour():
    well = db.Box(-390, 3360, 30390, 8000)
    lonely = case("lonely", wells=[well], plus=[db.Box(28000, 4000, 29000, 5000)])
    tap = case("tap", wells=[well], plus=[], ties=[db.Box(1000, 4000, 1500, 5000)])
    assert not measure(lonely).passed

    built, _ = geometry.row([(lonely, False), (tap, False)])
    result = measure(built)
    assert [reach.distance for reach in result.reaches] == [3000, 3000]
    assert result.passed


# command line

def test_command_line_in_either_order(tmp_path, capsys):
    geometry.write(case("good", ties=[beside(LIMIT)]), tmp_path / "good.gds")
    geometry.write(case("bad", ties=[beside(LIMIT + GRID)]), tmp_path / "bad.gds")
    for order in (["good", "bad"], ["bad", "good"]):
        assert latchup.main(["--gds", str(tmp_path), *order]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 3
        assert any(line.startswith("good: alone 20.0 um") and line.endswith(", pass") for line in lines)
        assert any(line.startswith("bad:") and "P+Activ 20.005 um from a tie" in line for line in lines)
        assert lines[-1].endswith("FAIL")
    assert latchup.main(["--gds", str(tmp_path), "good"]) == 0


# inputs that cannot be checked

def test_missing_file_stops(tmp_path):
    assert latchup.main(["--gds", str(tmp_path), "none"]) == 1
    with pytest.raises(BuildError, match="no such GDS"):
        geometry.read(tmp_path / "none.gds")


def test_garbled_gds_stops(tmp_path):
    path = geometry.write(case(ties=[beside(LIMIT)]), tmp_path / "case.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 40])
    with pytest.raises(BuildError, match="cannot be read"):
        geometry.read(path)


@pytest.mark.parametrize("layer", ["NWell", "pSD", "Activ"])
def test_missing_layer_stops(tmp_path, layer):
    cell = case(ties=[beside(LIMIT)])
    del cell.regions[layer]
    with pytest.raises(BuildError, match=layer):
        measure(geometry.read(geometry.write(cell, tmp_path / "case.gds")))


# the library

def test_built_cells_pass_alone_and_in_rows():
    names = geometry.built_cells()
    assert {"bw_tap", "bw_fill", "bw_inv_8", "bw_buf_8", "bw_tiehilo"} <= set(names)
    lines = []
    assert latchup.run(names, out=lines.append)
    assert all(line.endswith(", pass") for line in lines)
    for name in ("bw_inv_8", "bw_buf_8", "bw_tiehilo"):
        alone, paired = latchup.check_cell(geometry.read(geometry.cell_path(name), name), LIMIT, GRID)
        assert 0 < alone.worst.distance <= LIMIT
        assert paired.worst.distance <= alone.worst.distance
