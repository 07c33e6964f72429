import klayout.db as db
import planted
import pytest

from bulwarc import ROOT, BuildError, rules
from bulwarc.checks import geometry, widespace

TABLE = rules.load()
M1E = widespace.table_rules()[0]
M2E = widespace.table_rules()[1]
STRIP_GDS = ROOT / "build" / "strip" / "results" / "ihp-sg13g2" / "bw_strip" / "base" / "6_final.gds"


def case(shapes, layer="Metal1", name="case"):
    """A cell of the given boxes on one metal, with Metal1 rails so that it reads as a row cell."""
    regions = {"Metal1": db.Region(), "prBoundary": db.Region(db.Box(0, 0, 20000, 7560))}
    regions["Metal1"].insert(db.Box(0, -220, 20000, 220))
    regions.setdefault(layer, db.Region())
    for box in shapes:
        regions[layer].insert(box)
    return geometry.Geometry(name, db.Box(0, 0, 20000, 7560), {key: value.merged() for key, value in regions.items()})


def beside(width, space, run, line=200, bottom=2000, wide_first=True):
    """A wide line and a narrow one to its right, facing each other over run."""
    wide = db.Box(1000, bottom, 1000 + width, bottom + 3000)
    narrow = db.Box(wide.right + space, bottom, wide.right + space + line, bottom + run)
    return [wide, narrow] if wide_first else [narrow, wide]


def notch(width, space, run, arm=200, bottom=2000):
    """One shape: a wide line with an arm joined at its foot, so the gap between them is a notch."""
    wide = db.Box(1000, bottom, 1000 + width, bottom + run + 500)
    foot = db.Box(1000, bottom, wide.right + space + arm, bottom + 500)
    upright = db.Box(wide.right + space, bottom, wide.right + space + arm, bottom + run + 500)
    return [wide, foot, upright]


def found(shapes, layer="Metal1"):
    result = widespace.check_layout(case(shapes, layer), widespace.table_rules())
    return result.violations


def test_rules_come_from_the_rule_table():
    assert (M1E.name, M1E.space, M1E.width, M1E.run) == ("M1.e", 220, 300, 1000)
    assert (M2E.name, M2E.space, M2E.width, M2E.run) == ("M2.e", 240, 390, 1000)
    # the kit's Mn.e holds on every metal above Metal1
    assert [(rule.name, rule.layer, rule.space) for rule in widespace.table_rules()[2:]] == [
        ("M3.e", "Metal3", 240), ("M4.e", "Metal4", 240), ("M5.e", "Metal5", 240)]
    assert TABLE["M2.e.width"] == 0.39


# each limit, just inside and just past, between two shapes

@pytest.mark.parametrize("width, space, run, fails", [
    (310, 215, 1500, True),
    (310, 220, 1500, False),   # space at the rule
    (310, 215, 1000, False),   # run at the rule, not more
    (310, 215, 1005, True),
    (300, 215, 1500, False),   # width at the rule, not wider
    (305, 215, 1500, True),
])
def test_limits_between_two_shapes(width, space, run, fails):
    violations = found(beside(width, space, run))
    assert bool(violations) == fails
    if fails:
        assert violations[0].rule.name == "M1.e"
        assert violations[0].space == space
        assert round(violations[0].run) == run


# the same limits across a notch in one shape, which the kit deck's two-layer form does not see

@pytest.mark.parametrize("space, run, fails", [(215, 1500, True), (220, 1500, False), (215, 1000, False)])
def test_limits_across_a_notch(space, run, fails):
    shapes = notch(400, space, run)
    assert case(shapes).layer("Metal1").count() == 2  # the notched shape and the rail
    assert bool(found(shapes)) == fails


@pytest.mark.parametrize("bar", [300, 500])
def test_notch_closed_by_a_narrow_or_a_wide_bar(bar):
    # the kit deck flags the first and passes the second, where the wide part reaches across the notch's end
    shapes = [db.Box(1000, 2000, 1310, 5000), db.Box(1000, 2000 - bar, 1680, 2000), db.Box(1520, 2000, 1680, 5000)]
    (violation,) = found(shapes)
    assert (violation.space, round(violation.run)) == (210, 3000)


@pytest.mark.xfail(strict=True, reason="two recesses of 0.05 by 0.18 um in the narrow line break its facing edge into "
                   "runs of at most 0.92 um, so no edge pair runs more than 1 um, although the lines stand 0.21 um "
                   "apart over 3 um; the kit deck passes it as well")
def test_run_broken_by_recesses():
    shapes = [db.Box(1000, 2000, 1310, 5000), db.Box(1520, 2000, 1730, 5000)]
    recesses = db.Region(db.Box(1520, 2900, 1570, 3080)) + db.Region(db.Box(1520, 3900, 1570, 4080))
    cell = case(shapes)
    cell.regions["Metal1"] = (cell.regions["Metal1"] - recesses).merged()
    assert widespace.check_layout(cell, widespace.table_rules()).violations


def test_place_is_halfway_across_the_gap_along_the_wide_part():
    (violation,) = found(beside(400, 200, 2000, bottom=2000))
    assert (violation.place.x, violation.place.y) == (1500.0, 3000.0)
    assert str(violation) == "M1.e 0.2 um over 2.0 um at (1.5, 3.0)"


# a wide line on either side, and the longer of two wide stretches whichever comes first

@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_line_on_either_side(wide_first):
    (violation,) = found(beside(400, 200, 1500, wide_first=wide_first))
    assert round(violation.run) == 1500


@pytest.mark.parametrize("order", [(1200, 1800), (1800, 1200)])
def test_longer_wide_stretch_of_the_two_sides(order):
    # two lines face each other over 3 um; each is wide along only part of it
    left_wide, right_wide = order
    shapes = [db.Box(1000, 2000, 1200, 5000), db.Box(800, 2000, 1200, 2000 + left_wide),
              db.Box(1400, 2000, 1600, 5000), db.Box(1400, 5000 - right_wide, 1800, 5000)]
    (violation,) = found(shapes)
    assert round(violation.run) == 1800


def test_upper_metals_take_mn_e():
    assert found(beside(400, 235, 1500), "Metal2")
    assert not found(beside(400, 240, 1500), "Metal2")
    assert not found(beside(390, 235, 1500), "Metal2")
    assert found(beside(400, 235, 1500), "Metal5")[0].rule.name == "M5.e"
    # 0.235 um meets M1.e but not Mn.e
    assert not found(beside(400, 235, 1500), "Metal1")


# inputs that must stop

def test_cell_without_metal1_stops():
    cell = case([])
    del cell.regions["Metal1"]
    with pytest.raises(BuildError, match="Metal1"):
        widespace.check_layout(cell, widespace.table_rules())


def test_routed_layout_without_metal2_stops(tmp_path):
    path = geometry.write(case(beside(400, 300, 1500)), tmp_path / "routed.gds")
    with pytest.raises(BuildError, match="Metal2"):
        widespace.run_routed(path, out=lambda line: None)


def test_missing_and_garbled_files_stop(tmp_path):
    with pytest.raises(BuildError, match="no such GDS"):
        widespace.run_routed(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(BuildError, match="not a GDS"):
        widespace.run_routed(garbled)
    assert widespace.main(["--routed", str(garbled)]) == 1


def test_unknown_cell_stops(tmp_path):
    geometry.write(case([]), tmp_path / "case.gds")
    with pytest.raises(BuildError, match="nocell"):
        widespace.run(["nocell"], tmp_path)
    with pytest.raises(BuildError, match="no GDS"):
        widespace.run([], tmp_path / "empty")


def test_routed_layout_fails_and_passes(tmp_path):
    lines = []
    failing = case(beside(400, 200, 1500), "Metal2")
    assert not widespace.run_routed(geometry.write(failing, tmp_path / "failing.gds"), out=lines.append)
    assert lines[0] == "case: FAIL: M2.e 0.2 um over 1.5 um at (1.5, 2.75)"
    assert lines[-1].endswith(", FAIL")
    passing = case(beside(400, 240, 1500), "Metal2")
    assert widespace.run_routed(geometry.write(passing, tmp_path / "passing.gds"), out=lines.append)
    assert lines[-1].endswith(", pass")


# the library and the routed strip

def test_built_cells_pass_alone_and_in_every_pair():
    names = geometry.built_cells()
    lines = []
    assert widespace.run(names, out=lines.append)
    assert lines == [lines[-1]]
    assert f"{len(names)} of {len(names)} cells pass alone and in {4 * len(names) ** 2} abutted pairs" in lines[-1]


def test_pairs_cover_both_sides_and_every_flip():
    cells = [case([], name=name) for name in ("a", "b", "c")]
    built = [(left[0].name, left[1], right[0].name, right[1]) for left, right in widespace.pairs({"a"}, cells)]
    assert len(built) == 5 * 4
    assert ("b", True, "a", False) in built and ("a", True, "a", True) in built
    assert not any("a" not in (left, right) for left, _, right, _ in built)


def test_routed_strip_passes():
    lines = []
    assert widespace.run_routed(STRIP_GDS, out=lines.append), lines


# the planted fault, on copies of the project

def build_and_check(folder):
    return planted.build_and_check(folder, ["build/gds/bw_railbreak.gds", "build/gds/bw_inv_8.gds"],
                                   "bulwarc.checks.widespace", "bw_railbreak")


def test_planted_railbreak_metal_gap_is_caught(tmp_path):
    caught = build_and_check(planted.patched_copy(tmp_path / "patched", "railbreak_metal_gap.patch"))
    assert caught.returncode == 1
    assert "bw_inv_8 | bw_railbreak mirrored: FAIL: M1.e 0.19 um over 2.78 um" in caught.stdout

    clean = build_and_check(planted.project_copy(tmp_path / "clean"))
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "FAIL" not in clean.stdout
