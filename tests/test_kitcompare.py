"""Tests of the kit comparison, on the cases under tests/cases/liberty and the installed kit."""

import math
import re
from pathlib import Path

import pytest

from bulwarc import BuildError, kitcompare, libfile
from bulwarc.kitcheck import pdk_root

CASES = Path(__file__).parent / "cases" / "liberty"
VOLTS = 1.2
LOAD = 187.2e-15


def library(name):
    return libfile.read(CASES / name)


def figures(ours="ours_good.lib", kit="kit_good.lib"):
    """{our cell: {figure name: Figure}}"""
    return {cell: {figure.name: figure for figure in found}
            for cell, _, found in kitcompare.compare(library(ours), library(kit))}


def close(value, expected):
    return math.isclose(value, expected, rel_tol=1e-9)


def table_rows(page, heading):
    """{figure: [unit, ours, kit, ratio]} from the table of one section of the report."""
    section = next(part for part in page.split("\n## ") if part.startswith(heading))
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 5 and cells[0] not in ("Figure", "---"):
            rows[cells[0]] = cells[1:]
    return rows


# Figures at the comparison point

def test_inverter_figures_are_the_hand_values():
    inverter = figures()["bw_inv_8"]
    expected = {
        "area": (25.4016, 18.144),
        "input capacitance (A)": (25e-15, 22.5e-15),
        "delay, output rising (A to Y)": (90e-12, 80e-12),
        "delay, output falling (A to Y)": (80e-12, 72e-12),
        "output slew, rising (A to Y)": (110e-12, 100e-12),
        "output slew, falling (A to Y)": (85e-12, 75e-12),
        "leakage (cell_leakage_power)": (600e-12, 500e-12),
        "internal energy, rise plus fall": (30e-15, 28e-15),
        "switching energy, with the load's C V²": (30e-15 + LOAD * VOLTS ** 2, 28e-15 + LOAD * VOLTS ** 2),
    }
    assert set(inverter) == set(expected)
    for name, (ours, kit) in expected.items():
        assert close(inverter[name].ours, ours), name
        assert close(inverter[name].kit, kit), name
        assert close(inverter[name].ratio, ours / kit), name


def test_load_first_template_is_turned_to_slew_first():
    # the kit case writes the inverter's fall tables load first; read the other way the entry is 31 ps
    table = library("kit_good.lib")
    _, _, timing = kitcompare.only_arc(table, "sg13g2_inv_8")
    fall = table.table(timing, "cell_fall", "sg13g2_inv_8")
    assert fall.values.shape == (3, 3)
    assert close(fall.entry(18.6e-12, 187.2e-15), 72.0)
    assert close(fall.entry(96.6e-12, 1e-15), 31.0)


def test_buffer_ratios():
    buffer = figures()["bw_buf_8"]
    assert close(buffer["area"].ratio, 43.5456 / 23.5872)
    assert close(buffer["delay, output falling (A to X)"].ratio, 125 / 128.6)
    assert close(buffer["leakage (cell_leakage_power)"].ratio, 700 / 692.69)
    assert close(buffer["internal energy, rise plus fall"].ours, 82e-15)
    assert close(buffer["internal energy, rise plus fall"].kit, 81.1e-15)


def test_tie_sums_both_kit_cells():
    tie = figures()["bw_tiehilo"]
    assert set(tie) == {"area", "leakage (cell_leakage_power)"}
    assert close(tie["area"].kit, 2 * 7.2576)
    assert close(tie["area"].ratio, 25.4016 / 14.5152)
    assert close(tie["leakage (cell_leakage_power)"].kit, 115e-12)
    assert close(tie["leakage (cell_leakage_power)"].ratio, 120 / 115)


def test_antenna_compares_area_input_capacitance_and_leakage():
    diode = figures()["bw_antenna"]
    assert list(diode) == ["area", "input capacitance (A)", "leakage (cell_leakage_power)"]
    assert close(diode["area"].ratio, 14.5152 / 5.4432)
    assert close(diode["input capacitance (A)"].ours, 2e-15) and close(diode["input capacitance (A)"].ratio, 2.0)
    assert close(diode["leakage (cell_leakage_power)"].kit, 4e-12)
    assert close(diode["leakage (cell_leakage_power)"].ratio, 12.5)


def test_antenna_with_no_input_capacitance_in_the_kit_stops(tmp_path):
    kit = tmp_path / "kit.lib"
    kit.write_text((CASES / "kit_good.lib").read_text().replace("capacitance : 1;", "capacitance : 0;"))
    with pytest.raises(BuildError, match="input capacitance .A. of sg13g2_antennanp is zero"):
        kitcompare.compare(library("ours_good.lib"), libfile.read(kit))


# Interpolation

def test_load_between_entries_is_interpolated_and_marked():
    # ours_load_off_grid.lib holds loads 0.001, 0.1 and 0.4 pF: cell_rise at 0.1872 pF is
    # 0.090 + (0.0872 / 0.3) * (0.180 - 0.090) = 0.11616 ns
    inverter = figures(ours="ours_load_off_grid.lib")["bw_inv_8"]
    rise = inverter["delay, output rising (A to Y)"]
    assert close(rise.ours, 116.16e-12)
    assert rise.interpolated
    energy = 0.016 + 0.0872 / 0.3 * (0.015 - 0.016) + 0.014 + 0.0872 / 0.3 * (0.013 - 0.014)
    assert close(inverter["internal energy, rise plus fall"].ours, energy * 1e-12)
    assert not inverter["area"].interpolated

    page = kitcompare.report(library("ours_load_off_grid.lib"), library("kit_good.lib"), Path("out.md"), "case")
    assert "| delay, output rising (A to Y) * | ps | 116.2 | 80 | 1.452 |" in page
    assert "interpolated" in page


# Missing and garbled inputs

@pytest.mark.parametrize("ours, kit, message", [
    ("absent.lib", "kit_good.lib", "does not exist"),
    ("ours_good.lib", "absent.lib", "does not exist"),
    ("ours_unclosed.lib", "kit_good.lib", "not readable Liberty"),
    ("ours_bad_value.lib", "kit_good.lib", "'0.09O' is not a number"),
    ("ours_short_row.lib", "kit_good.lib", "3 rows of 2/3 entries"),
    ("ours_no_time_unit.lib", "kit_good.lib", "time_unit is missing"),
    ("ours_no_cell_fall.lib", "kit_good.lib", "cell_fall: missing"),
    ("ours_no_leakage.lib", "kit_good.lib", "bw_inv_8: no cell_leakage_power"),
    ("ours_no_buf.lib", "kit_good.lib", "no cell bw_buf_8"),
    ("ours_good.lib", "kit_no_tielo.lib", "no cell sg13g2_tielo"),
    ("ours_good.lib", "kit_zero_leakage.lib", "is zero"),
])
def test_bad_input_stops(ours, kit, message):
    with pytest.raises(BuildError, match=re.escape(message)):
        kitcompare.compare(library(ours), library(kit))


# Report

def test_report_names_the_run_and_its_generator():
    page = kitcompare.report(library("ours_good.lib"), library("kit_good.lib"), Path("doc/reports/out.md"),
                             "make, commit abc1234")
    lines = page.splitlines()
    assert lines[0] == "# Kit comparison"
    assert lines[2].startswith("Generated by bulwarc.kitcompare")
    assert "| run | make, commit abc1234 |" in page
    assert "--ours tests/cases/liberty/ours_good.lib --kit tests/cases/liberty/kit_good.lib" in page
    assert "--run 'make, commit abc1234'" in page
    assert "(library bulwarc_case_typ)" in page and "(library kit_case_typ)" in page
    assert "interpolated" not in page


def test_report_rows_are_whole():
    page = kitcompare.report(library("ours_good.lib"), library("kit_good.lib"), Path("out.md"), "case")
    inverter = table_rows(page, "bw_inv_8 against sg13g2_inv_8")
    assert inverter["delay, output falling (A to Y)"] == ["ps", "80", "72", "1.111"]
    assert inverter["leakage (cell_leakage_power)"] == ["pW", "600", "500", "1.200"]
    assert len(inverter) == 9
    tie = table_rows(page, "bw_tiehilo against sg13g2_tiehi plus sg13g2_tielo")
    assert tie["area"] == ["um²", "25.4", "14.52", "1.750"]
    for rows in (inverter, tie, table_rows(page, "bw_buf_8 against sg13g2_buf_8")):
        for name, cells in rows.items():
            assert all(cells) and "nan" not in cells and "inf" not in cells, name


def test_report_states_each_library_thresholds():
    page = kitcompare.report(library("ours_good.lib"), library("kit_good.lib"), Path("out.md"), "case")
    assert "| our thresholds | delay at 50 %, slew from 20 % to 80 % |" in page
    assert "| kit thresholds | delay at 50 %, slew from 20 % to 80 % |" in page


def test_thresholds_that_differ_by_edge_are_both_given():
    ours = library("ours_good.lib")
    ours.group["output_threshold_pct_fall"] = 40
    ours.group["slew_lower_threshold_pct_rise"] = 10
    assert kitcompare.thresholds(ours) == ("delay at 50 % of the input to 50 (rise) or 40 (fall) % of the output, "
                                 "slew from 10 (rise) or 20 (fall) % to 80 %")


def test_missing_threshold_stops():
    with pytest.raises(BuildError, match="no slew_upper_threshold_pct_fall"):
        kitcompare.report(library("ours_no_threshold.lib"), library("kit_good.lib"), Path("out.md"), "case")


def test_empty_run_text_stops():
    with pytest.raises(BuildError, match="--run is empty"):
        kitcompare.report(library("ours_good.lib"), library("kit_good.lib"), Path("out.md"), "  ")


def test_main_writes_the_report(tmp_path):
    out = tmp_path / "reports" / "kit-comparison.md"
    assert kitcompare.main(["--ours", str(CASES / "ours_good.lib"), "--kit", str(CASES / "kit_good.lib"),
                            "--out", str(out), "--run", "pytest"]) == 0
    assert out.read_text().startswith("# Kit comparison\n")


def test_main_fails_and_writes_nothing_on_a_missing_cell(tmp_path, capsys):
    out = tmp_path / "kit-comparison.md"
    assert kitcompare.main(["--ours", str(CASES / "ours_no_buf.lib"), "--kit", str(CASES / "kit_good.lib"),
                            "--out", str(out), "--run", "pytest"]) == 1
    assert "no cell bw_buf_8" in capsys.readouterr().err
    assert not out.exists()


# Installed kit

def test_kit_against_itself(tmp_path):
    """The kit's typical Liberty with its inv_8, buf_8 and tiehi renamed to ours gives ratios of 1 (tie: 1/2 for area)."""
    kit = pdk_root() / kitcompare.KIT_LIBERTY
    written = kit.read_text()
    for theirs, ours in (("sg13g2_inv_8", "bw_inv_8"), ("sg13g2_buf_8", "bw_buf_8"), ("sg13g2_tiehi", "bw_tiehilo"),
                         ("sg13g2_antennanp", "bw_antenna")):
        written = written.replace(f"cell ({theirs})", f"cell ({ours})", 1)
    stand_in = tmp_path / "stand_in.lib"
    stand_in.write_text(written)

    found = {cell: {figure.name: figure for figure in figures}
             for cell, _, figures in kitcompare.compare(libfile.read(stand_in), libfile.read(kit))}
    for cell in ("bw_inv_8", "bw_buf_8"):
        assert len(found[cell]) == 9
        for name, figure in found[cell].items():
            assert figure.ratio == 1.0 and not figure.interpolated, (cell, name)
    # sg13g2_inv_8 cell_rise, first slew and second load of its table
    assert close(found["bw_inv_8"]["delay, output rising (A to Y)"].kit, 0.0846279e-9)
    assert close(found["bw_tiehilo"]["area"].ratio, 0.5)
    assert [figure.ratio for figure in found["bw_antenna"].values()] == [1.0, 1.0, 1.0]


# the committed report against the Liberty that make just built

NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
REPORT = kitcompare.ROOT / "doc" / "reports" / "kit-comparison.md"
TYPICAL = "build/lib/bulwarc_typ_1p20V_25C.lib"


def same_report(committed, fresh, share):
    """Text equal outside numbers, each number within share of the fresh one."""
    if NUMBER.split(committed) != NUMBER.split(fresh):
        return False
    pairs = list(zip(NUMBER.findall(committed), NUMBER.findall(fresh)))
    return all(abs(float(old) - float(new)) <= share * abs(float(new)) for old, new in pairs)


@pytest.mark.parametrize("old, new, ok", [
    ("delay 100.9 ps", "delay 100 ps", True),
    ("delay 101.1 ps", "delay 100 ps", False),
    ("delay 99.1 ps", "delay 100 ps", True),
    ("delay 98.9 ps", "delay 100 ps", False),
    ("slew 100 ps", "delay 100 ps", False),
    ("delay 100 ps 5", "delay 100 ps", False),
])
def test_report_comparison(old, new, ok):
    assert same_report(old, new, 0.01) is ok


def test_committed_report_matches_the_built_liberty(tmp_path, monkeypatch):
    """After a change that moves the typical Liberty, `make report` must be run and its output committed."""
    monkeypatch.chdir(kitcompare.ROOT)
    assert Path(TYPICAL).is_file(), f"{TYPICAL} is missing: run make first"
    committed = REPORT.read_text()
    run = re.search(r"^\| run \| (.*) \|$", committed, re.M)
    assert run, f"{REPORT} has no run row"
    fresh = tmp_path / "kit-comparison.md"
    assert kitcompare.main(["--ours", TYPICAL, "--out", str(fresh), "--run", run[1]]) == 0
    # the command row names the output file, which differs here
    rows = [re.sub(r"(?m)^\| command \|.*$", "", text) for text in (committed, fresh.read_text())]
    assert same_report(*rows, 0.01)
