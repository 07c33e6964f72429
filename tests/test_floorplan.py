"""Tests of the strip floorplan check, on the cases under tests/cases/floorplan and on the routed strip."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError
from bulwarc.checks import floorplan
from bulwarc.checks.access import PLATFORM, flow_home

CASES = Path(__file__).parent / "cases" / "floorplan"
NAMES = sorted(path.stem for path in CASES.glob("*.json"))
NW_B1 = 1.8


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("floorplan")
    lefs = [str(flow_home() / PLATFORM / "lef" / "sg13g2_tech.lef"), str(ROOT / "lef" / "bulwarc_tech.lef")]
    job = folder / "job.json"
    job.write_text(json.dumps({"folder": str(CASES), "cases": NAMES, "lefs": lefs, "site": "bw_site"}))
    command = ["openroad", "-python", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CASES / "build.py")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "BULWARC_FLOORPLAN_CASES": str(job)})
    missing = [name for name in NAMES if not (folder / f"{name}.odb").is_file()]
    assert done.returncode == 0 and not missing, done.stdout + done.stderr
    return folder


def run(odb):
    done = subprocess.run([sys.executable, "-m", "bulwarc.checks.floorplan", str(odb)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


def test_one_row_pair_four_sites_apart_passes(built):
    assert run(built / "pair.odb") == (0, [
        "floorplan_case: domain HV of 2 rows (1 whole pairs), least gap 1.92 um (4 sites), NW.b1 1.8 um, "
        "0 faults, pass"], "")


def test_gap_of_exactly_nw_b1_passes(built):
    status, lines, _ = run(built / "gap_1800.odb")
    assert status == 0 and lines[-1].endswith("least gap 1.8 um (3.75 sites), NW.b1 1.8 um, 0 faults, pass")


def test_gap_one_grid_step_under_nw_b1_fails(built):
    assert run(built / "gap_1795.odb") == (1, [
        "row ROW_3_1 stands 1.795 um from row ROW_3_HV of domain HV, under NW.b1 (1.8 um)",
        "floorplan_case: domain HV of 2 rows (1 whole pairs), least gap 1.795 um (3.73958 sites), NW.b1 1.8 um, "
        "1 fault, FAIL"], "")


@pytest.mark.parametrize("name", ["gaps_wide_first", "gaps_narrow_first"])
def test_least_gap_is_found_in_either_order(built, name):
    status, lines, _ = run(built / f"{name}.odb")
    assert status == 0 and "least gap 1.92 um (4 sites)" in lines[-1]


@pytest.mark.parametrize("name, faults", [
    ("one_row", ["row ROW_2_HV of domain HV (N) shares its VDD rail with ROW_3 outside the domain"]),
    ("odd_pair", ["row ROW_3_HV of domain HV (FS) shares its VDD rail with ROW_2 outside the domain",
                  "row ROW_4_HV of domain HV (N) shares its VDD rail with ROW_5 outside the domain"]),
    ("uneven_pair", ["row ROW_2_HV of domain HV (N) shares its VDD rail with no row of the same span, so the "
                     "domain is not whole row pairs",
                     "row ROW_3_HV of domain HV (FS) shares its VDD rail with no row of the same span, so the "
                     "domain is not whole row pairs"]),
])
def test_domain_that_is_not_whole_row_pairs_fails(built, name, faults):
    status, lines, stderr = run(built / f"{name}.odb")
    assert (status, lines[:-1], stderr) == (1, faults, "")
    assert lines[-1].endswith(f"{len(faults)} fault{'s' if len(faults) > 1 else ''}, FAIL")


@pytest.mark.parametrize("name, fault", [
    ("reaching", "row ROW_2_1 reaches into domain HV"),
    ("no_rows", "domain HV holds no row"),
    ("no_region", "domain HV has no region"),
])
def test_domain_without_its_own_rows_fails(built, name, fault):
    status, lines, _ = run(built / f"{name}.odb")
    assert status == 1 and fault in lines[:-1]


def test_row_of_another_orientation_stops(built):
    status, lines, stderr = run(built / "mirrored.odb")
    assert (status, lines) == (1, []) and "row ROW_0 stands MY, and only N and FS rows are read" in stderr


def test_missing_odb_fails(tmp_path):
    status, lines, stderr = run(tmp_path / "2_1_floorplan.odb")
    assert (status, lines) == (1, []) and "2_1_floorplan.odb: no such file" in stderr


def test_odb_that_is_not_a_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("not a database\n")
    status, lines, stderr = run(tmp_path / "garbled.odb")
    assert (status, lines) == (1, []) and "OpenROAD could not read it" in stderr


def test_truncated_odb_fails(built, tmp_path):
    (tmp_path / "truncated.odb").write_bytes((built / "pair.odb").read_bytes()[:3000])
    status, lines, stderr = run(tmp_path / "truncated.odb")
    assert (status, lines) == (1, []) and "OpenROAD could not read it" in stderr


def test_missing_openroad_fails(built, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="openroad is not installed, so the floorplan cannot be read"):
        floorplan.read_floorplan(built / "pair.odb")


def test_nw_b1_comes_from_the_rule_table():
    from bulwarc import rules
    assert rules.load()["NW.b1"] == NW_B1


# the strip as the flow built it

def test_strip_floorplan_is_whole_row_pairs_nw_b1_apart():
    found = sorted((ROOT / "build" / "strip").glob("results/*/bw_strip/*/6_final.odb"))
    if not found:
        pytest.fail("no 6_final.odb of bw_strip under build/strip: build the strip before testing")
    plan = floorplan.read_floorplan(found[0])
    result = floorplan.check(plan, NW_B1)
    assert result.faults == []
    [domain] = result.domains
    assert (domain.name, len(domain.rows), domain.pairs) == ("HV", 2, 1)
    assert min(gap.width for gap in domain.gaps) >= NW_B1 * plan["dbu"]

    # the 1.2 V rows start at y = 7.56 um with an N row, as the access comparison takes them
    lowest = min(plan["rows"], key=lambda row: row["box"][1])
    assert (lowest["box"][1], lowest["orient"]) == (round(7.56 * plan["dbu"]), "R0")
