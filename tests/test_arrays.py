import klayout.db as db
import pytest

from bulwarc import BuildError, rules
from bulwarc.checks import arrays, geometry
from bulwarc.layers import LAYERS

TABLE = rules.load()
SIZE = TABLE.nm("Cnt.a")
WIDE = TABLE.nm("Cnt.b1")
NARROW = TABLE.nm("Cnt.b")
GRID = TABLE.grid_nm
UNDER = WIDE - GRID
FAULT = "contact array under Cnt.b1"


def grid(columns, rows, gap_x, gap_y=None, origin=(500, 500)):
    """Contacts in columns and rows, each gap given once or as a list with one value per gap."""
    gaps_x = gap_x if isinstance(gap_x, (list, tuple)) else [gap_x] * (columns - 1)
    gap_y = gap_x if gap_y is None else gap_y
    gaps_y = gap_y if isinstance(gap_y, (list, tuple)) else [gap_y] * (rows - 1)
    assert len(gaps_x) == columns - 1 and len(gaps_y) == rows - 1
    lefts = [origin[0]]
    for gap in gaps_x:
        lefts.append(lefts[-1] + SIZE + gap)
    bottoms = [origin[1]]
    for gap in gaps_y:
        bottoms.append(bottoms[-1] + SIZE + gap)
    return [db.Box(left, bottom, left + SIZE, bottom + SIZE) for bottom in bottoms for left in lefts]


def case(name="case", contacts=()):
    shapes = {layer: db.Region() for layer in LAYERS}
    for box in contacts:
        shapes["Cont"].insert(box)
    boundary = db.Box(0, 0, 20000, 7560)
    shapes["prBoundary"].insert(boundary)
    return geometry.Geometry(name, boundary, {layer: region.merged() for layer, region in shapes.items()})


def find(contacts):
    return arrays.find(case(contacts=contacts), arrays.cnt_b1())


def test_limit_comes_from_the_rule_table():
    assert arrays.cnt_b1() == WIDE == 200
    assert (SIZE, NARROW, GRID) == (160, 180, 5)


# the limit

def test_five_by_five_at_cnt_b1_passes():
    result = find(grid(5, 5, WIDE))
    assert result.passed
    assert [(array.columns, array.rows) for array in result.arrays] == [(5, 5)]
    assert arrays.line(result) == ("case: 1 contact array of 5 by 5 or more, "
                                   "each at Cnt.b1 (0.2 um) or wider in one direction, pass")


def test_five_by_five_one_grid_step_under_fails_with_its_place():
    result = find(grid(5, 5, UNDER))
    assert not result.passed
    assert arrays.line(result) == ("case: 1 contact array of 5 by 5 or more, FAIL: contact array under Cnt.b1 "
                                   "(0.2 um) at (1.29, 1.29), 5 by 5, 0.195 um in x and 0.195 um in y")


def test_larger_array_under_cnt_b1_fails():
    result = find(grid(8, 6, NARROW))
    assert [(array.columns, array.rows, array.spacing_x, array.spacing_y) for array in result.failures] == [
        (8, 6, NARROW, NARROW)]


def test_four_by_four_at_cnt_b_passes():
    result = find(grid(4, 4, NARROW))
    assert result.passed
    assert result.arrays == []
    assert arrays.line(result) == "case: 0 contact arrays of 5 by 5 or more, pass"


@pytest.mark.parametrize("columns, rows", [(5, 4), (4, 5)])
def test_five_by_four_under_cnt_b1_passes(columns, rows):
    # the rule asks for more than 4 rows and more than 4 columns
    result = find(grid(columns, rows, NARROW))
    assert result.passed
    assert result.arrays == []


# Cnt.b1 in one direction is enough

@pytest.mark.parametrize("gap_x, gap_y", [(UNDER, WIDE), (WIDE, UNDER), (NARROW, WIDE), (WIDE, NARROW)])
def test_cnt_b1_in_one_direction_passes(gap_x, gap_y):
    result = find(grid(5, 5, gap_x, gap_y))
    assert result.passed
    assert len(result.arrays) == 1


@pytest.mark.parametrize("gap_x, gap_y", [(UNDER, NARROW), (NARROW, UNDER)])
def test_unequal_directions_both_under_fail_with_each_spacing(gap_x, gap_y):
    (array,) = find(grid(5, 5, gap_x, gap_y)).failures
    assert (array.spacing_x, array.spacing_y) == (gap_x, gap_y)


@pytest.mark.parametrize("gaps", [[UNDER - GRID, UNDER, UNDER, UNDER], [UNDER, UNDER, UNDER, UNDER - GRID]])
def test_least_spacing_in_either_order(gaps):
    (array,) = find(grid(5, 5, gaps, list(reversed(gaps)))).failures
    assert (array.spacing_x, array.spacing_y) == (UNDER - GRID, UNDER - GRID)


@pytest.mark.parametrize("gaps", [[UNDER, WIDE, WIDE, WIDE], [WIDE, WIDE, WIDE, UNDER]])
def test_one_narrow_gap_each_way_fails(gaps):
    (array,) = find(grid(5, 5, gaps)).failures
    assert (array.spacing_x, array.spacing_y) == (UNDER, UNDER)


def test_one_narrow_gap_in_one_direction_only_passes():
    assert find(grid(5, 5, [WIDE, UNDER, WIDE, WIDE], WIDE)).passed


# what makes an array

def test_array_wider_than_cnt_b1_is_no_array():
    assert find(grid(5, 5, WIDE + GRID)).arrays == []


def test_gap_wider_than_cnt_b1_ends_the_array():
    # a 10 by 5 field split into two 5 by 5 halves by one wide gap, of which only the right half is tight
    left = grid(5, 5, WIDE, origin=(500, 500))
    right = grid(5, 5, UNDER, origin=(500 + 5 * SIZE + 4 * WIDE + WIDE + GRID, 500))
    result = find(left + right)
    assert [(array.columns, array.rows, array.passed) for array in result.arrays] == [(5, 5, True), (5, 5, False)]


def test_missing_contact_breaks_the_array():
    contacts = grid(5, 5, UNDER)
    del contacts[12]
    assert find(contacts).arrays == []


def test_row_shifted_by_a_few_grid_steps_stays_in_the_array():
    contacts = grid(5, 5, UNDER)
    contacts[20:25] = [box.moved(GRID, 0) for box in contacts[20:25]]
    (array,) = find(contacts).failures
    assert (array.columns, array.rows) == (5, 5)


@pytest.mark.xfail(strict=True, reason="a row shifted by a contact width overlaps no contact of the row below, so it "
                   "leaves the array and 5 by 4 is left. The kit deck joins it and flags the same at 0.19 um")
def test_row_shifted_by_a_contact_width_fails():
    contacts = grid(5, 5, UNDER)
    contacts[20:25] = [box.moved(SIZE, 0) for box in contacts[20:25]]
    assert not find(contacts).passed


def l_shape(gap_x, gap_y, upside_down=False):
    """A 10 by 5 field at gap_x and Cnt.b1, and a 5 by 5 field at gap_y on its left half, above or below it."""
    lower = grid(10, 5, gap_x, WIDE)
    upper = grid(5, 5, gap_x[:4], gap_y, origin=(500, max(box.top for box in lower) + gap_y))
    if upside_down:
        return [box.transformed(db.Trans.M0) for box in lower + upper]
    return lower + upper


@pytest.mark.parametrize("upside_down", [False, True])
def test_tight_arms_of_an_l_that_share_no_four_contacts_pass(upside_down):
    # the corner contact has a tight neighbour each way, but no 2 by 2 group is tight, as the deck reads it
    gaps_x = [WIDE] * 4 + [UNDER] * 5
    result = find(l_shape(gaps_x, UNDER, upside_down))
    assert [(array.columns, array.rows, array.passed) for array in result.arrays] == [(10, 10, True)]


@pytest.mark.parametrize("upside_down", [False, True])
def test_tight_arms_of_an_l_that_share_four_contacts_fail(upside_down):
    gaps_x = [WIDE] * 3 + [UNDER] * 6
    (array,) = find(l_shape(gaps_x, UNDER, upside_down)).failures
    assert (array.columns, array.rows, array.spacing_x, array.spacing_y) == (10, 10, UNDER, UNDER)


def test_one_tight_crossing_in_a_larger_array_fails():
    gaps = [WIDE, WIDE, UNDER, WIDE, WIDE, WIDE]
    (array,) = find(grid(7, 7, gaps, gaps)).failures
    assert (array.columns, array.rows) == (7, 7)


def test_two_arrays_are_reported_apart():
    result = find(grid(5, 5, UNDER) + grid(6, 5, NARROW, origin=(10000, 500)))
    assert [(array.columns, array.rows) for array in result.failures] == [(5, 5), (6, 5)]
    line = arrays.line(result)
    assert line.startswith("case: 2 contact arrays of 5 by 5 or more, FAIL: ")
    assert line.count(FAULT) == 2
    assert "at (1.29, 1.29), 5 by 5" in line and "at (10.93, 1.26), 6 by 5" in line


# command line

def test_command_line_in_either_order(tmp_path, capsys):
    geometry.write(case("good", grid(5, 5, WIDE)), tmp_path / "good.gds")
    geometry.write(case("bad", grid(5, 5, UNDER)), tmp_path / "bad.gds")
    for order in (["good", "bad"], ["bad", "good"]):
        assert arrays.main(["--gds", str(tmp_path), *order]) == 1
        lines = capsys.readouterr().out.splitlines()
        assert len(lines) == 3
        assert any(line.startswith("good:") and line.endswith(", pass") for line in lines)
        assert any(line.startswith("bad:") and FAULT in line for line in lines)
        assert lines[-1] == "arrays: 1 of 2 cells pass, Cnt.b1 0.2 um, FAIL"
    assert arrays.main(["--gds", str(tmp_path), "good"]) == 0
    assert FAULT not in capsys.readouterr().out


# inputs that cannot be checked

def test_missing_file_stops(tmp_path):
    assert arrays.main(["--gds", str(tmp_path), "none"]) == 1
    with pytest.raises(BuildError, match="no such GDS"):
        arrays.run(["none"], tmp_path, out=lambda line: None)


def test_garbled_gds_stops(tmp_path):
    path = geometry.write(case(contacts=grid(5, 5, WIDE)), tmp_path / "case.gds")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 40])
    with pytest.raises(BuildError, match="cannot be read"):
        arrays.run(["case"], tmp_path, out=lambda line: None)


def test_file_that_is_not_gds_stops(tmp_path):
    (tmp_path / "case.gds").write_text("not a layout\n")
    with pytest.raises(BuildError, match="not a GDS file"):
        arrays.run(["case"], tmp_path, out=lambda line: None)


def test_missing_cont_layer_stops(tmp_path, capsys):
    geometry.write(case(), tmp_path / "case.gds")
    with pytest.raises(BuildError, match=r"Cont \(6/0\)"):
        arrays.run(["case"], tmp_path, out=lambda line: None)
    assert arrays.main(["--gds", str(tmp_path), "case"]) == 1
    assert "no shapes on Cont" in capsys.readouterr().err


# the library

def test_built_cells_pass():
    names = ["bw_tap", "bw_fill", "bw_inv_8", "bw_buf_8", "bw_tiehilo"]
    lines = []
    assert arrays.run(names, out=lines.append)
    assert all(line.endswith(", pass") for line in lines)
    assert lines[-1] == "arrays: 5 of 5 cells pass, Cnt.b1 0.2 um, pass"
    for name in names:
        assert arrays.contacts(geometry.read(geometry.cell_path(name), name))
