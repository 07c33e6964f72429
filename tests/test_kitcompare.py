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


CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TEMPLATES = {"ours": CASES / "ours_{corner}.lib", "kit": CASES / "kit_{corner}.lib", "bench": CASES / "bench_{corner}.lib"}


def library(name):
    return libfile.read(CASES / name)


def libraries(ours="ours_good.lib", kit="kit_good.lib", bench="bench_good.lib", corner="typ_1p20V_25C"):
    return kitcompare.Libraries(corner, library(ours), library(kit), library(bench))


def every(ours="ours_good.lib", kit="kit_good.lib", bench="bench_good.lib", **others):
    """The same case files at every corner, but where others gives a corner {"ours": name, ...} of its own."""
    return [libraries(**({"ours": ours, "kit": kit, "bench": bench} | others.get(corner, {})), corner=corner)
            for corner in CORNERS]


def page(**files):
    return kitcompare.report(every(**files), TEMPLATES, Path("out.md"), "case")


def figures(ours="ours_good.lib", kit="kit_good.lib", bench="bench_good.lib"):
    """{our cell: {figure name: Figure}}"""
    return {cell: {figure.name: figure for figure in found}
            for cell, _, found in kitcompare.compare(libraries(ours, kit, bench))}


def close(value, expected):
    return math.isclose(value, expected, rel_tol=1e-9)


def table_rows(text, heading, width=7):
    """{first column: the other columns} from the table of one section of the report."""
    section = next(part for part in text.split("\n## ") if part.startswith(heading))
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == width and cells[0] not in ("Figure", "Cell", "---"):
            rows[cells[0] if width == 7 else " ".join(cells[:3])] = cells[1:] if width == 7 else cells[3:]
    return rows


# Figures at the comparison point

def test_inverter_figures_are_the_hand_values():
    inverter = figures()["bw_inv_8"]
    expected = {
        "area": (25.4016, 18.144, 18.144),
        "input capacitance (A)": (25e-15, 22.5e-15, 24e-15),
        "delay, output rising (A to Y)": (90e-12, 80e-12, 85e-12),
        "delay, output falling (A to Y)": (80e-12, 72e-12, 75e-12),
        "output slew, rising (A to Y)": (110e-12, 100e-12, 100e-12),
        "output slew, falling (A to Y)": (85e-12, 75e-12, 80e-12),
        "leakage (cell_leakage_power)": (600e-12, 500e-12, 480e-12),
        "internal energy, rise plus fall": (30e-15, 28e-15, 26e-15),
        "switching energy, with the load's C V²": (30e-15 + LOAD * VOLTS ** 2, 28e-15 + LOAD * VOLTS ** 2,
                                                   26e-15 + LOAD * VOLTS ** 2),
    }
    assert set(inverter) == set(expected)
    for name, (ours, kit, bench) in expected.items():
        assert close(inverter[name].ours, ours), name
        assert close(inverter[name].kit, kit), name
        assert close(inverter[name].bench, bench), name
        assert close(inverter[name].ratio, ours / kit), name
        assert close(inverter[name].bench_ratio, ours / bench), name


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
    assert close(buffer["delay, output falling (A to X)"].bench_ratio, 125 / 118)
    assert close(buffer["leakage (cell_leakage_power)"].ratio, 700 / 692.69)
    assert close(buffer["leakage (cell_leakage_power)"].bench_ratio, 700 / 650)
    assert close(buffer["internal energy, rise plus fall"].ours, 82e-15)
    assert close(buffer["internal energy, rise plus fall"].kit, 81.1e-15)
    assert close(buffer["internal energy, rise plus fall"].bench, 77e-15)


def test_tie_sums_both_kit_cells():
    tie = figures()["bw_tiehilo"]
    assert set(tie) == {"area", "leakage (cell_leakage_power)"}
    assert close(tie["area"].kit, 2 * 7.2576) and close(tie["area"].bench, 2 * 7.2576)
    assert close(tie["area"].ratio, 25.4016 / 14.5152)
    assert close(tie["leakage (cell_leakage_power)"].kit, 115e-12)
    assert close(tie["leakage (cell_leakage_power)"].ratio, 120 / 115)
    assert close(tie["leakage (cell_leakage_power)"].bench, 100e-12)
    assert close(tie["leakage (cell_leakage_power)"].bench_ratio, 1.2)


def test_antenna_compares_area_input_capacitance_and_leakage():
    diode = figures()["bw_antenna"]
    assert list(diode) == ["area", "input capacitance (A)", "leakage (cell_leakage_power)"]
    assert close(diode["area"].ratio, 14.5152 / 5.4432)
    assert close(diode["input capacitance (A)"].ours, 2e-15) and close(diode["input capacitance (A)"].ratio, 2.0)
    assert close(diode["input capacitance (A)"].bench_ratio, 0.8)
    assert close(diode["leakage (cell_leakage_power)"].kit, 4e-12)
    assert close(diode["leakage (cell_leakage_power)"].ratio, 12.5)
    assert close(diode["leakage (cell_leakage_power)"].bench_ratio, 1.25)


@pytest.mark.parametrize("family", ["kit", "bench"])
def test_antenna_with_no_input_capacitance_stops(tmp_path, family):
    name = {"kit": "kit_good.lib", "bench": "bench_good.lib"}[family]
    zero = tmp_path / name
    zero.write_text((CASES / name).read_text().replace("capacitance : 1;", "capacitance : 0;")
                    .replace("capacitance : 0.0025;", "capacitance : 0;"))
    found = libraries()
    setattr(found, family, libfile.read(zero))
    with pytest.raises(BuildError, match=f"{name}: the input capacitance .A. of sg13g2_antennanp is zero"):
        kitcompare.compare(found)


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

    text = page(ours="ours_load_off_grid.lib")
    assert "| delay, output rising (A to Y) * | ps | 116.2 | 80 | 1.452 | 85 | 1.367 |" in text
    assert "| bw_inv_8 | typ_1p20V_25C | output rising * | 116.2 | 80 | 1.452 | 85 | 1.367 |" in text
    assert "interpolated" in text


# Missing and garbled inputs

@pytest.mark.parametrize("ours, kit, bench, message", [
    ("absent.lib", "kit_good.lib", "bench_good.lib", "does not exist"),
    ("ours_good.lib", "absent.lib", "bench_good.lib", "does not exist"),
    ("ours_good.lib", "kit_good.lib", "absent.lib", "does not exist"),
    ("ours_unclosed.lib", "kit_good.lib", "bench_good.lib", "not readable Liberty"),
    ("ours_bad_value.lib", "kit_good.lib", "bench_good.lib", "'0.09O' is not a number"),
    ("ours_short_row.lib", "kit_good.lib", "bench_good.lib", "3 rows of 2/3 entries"),
    ("ours_no_time_unit.lib", "kit_good.lib", "bench_good.lib", "time_unit is missing"),
    ("ours_no_cell_fall.lib", "kit_good.lib", "bench_good.lib", "cell_fall: missing"),
    ("ours_no_leakage.lib", "kit_good.lib", "bench_good.lib", "bw_inv_8: no cell_leakage_power"),
    ("ours_no_buf.lib", "kit_good.lib", "bench_good.lib", "no cell bw_buf_8"),
    ("ours_good.lib", "kit_no_tielo.lib", "bench_good.lib", "kit_no_tielo.lib: no cell sg13g2_tielo"),
    ("ours_good.lib", "kit_zero_leakage.lib", "bench_good.lib", "is zero"),
    ("ours_good.lib", "kit_good.lib", "bench_no_tielo.lib", "bench_no_tielo.lib: no cell sg13g2_tielo"),
])
def test_bad_input_stops(ours, kit, bench, message):
    with pytest.raises(BuildError, match=re.escape(message)):
        kitcompare.compare(libraries(ours, kit, bench))


def test_missing_kit_cell_in_the_same_bench_liberty_stops_the_report():
    with pytest.raises(BuildError, match=re.escape("bench_no_tielo.lib: no cell sg13g2_tielo")):
        page(bench="bench_no_tielo.lib")


def test_missing_kit_cell_at_another_corner_stops_the_report():
    # the slow corner's tables are not in the report, and its file must still hold every cell
    with pytest.raises(BuildError, match=re.escape("bench_no_tielo.lib: no cell sg13g2_tielo")):
        page(**{"slow_1p08V_125C": {"bench": "bench_no_tielo.lib"}})


# Report

def test_report_names_the_run_and_its_generator():
    text = kitcompare.report(every(), TEMPLATES, Path("doc/reports/out.md"), "make, commit abc1234")
    lines = text.splitlines()
    assert lines[0] == "# Kit comparison"
    assert lines[2].startswith("Generated by bulwarc.kitcompare")
    assert "| run | make, commit abc1234 |" in text
    assert ("--ours 'tests/cases/liberty/ours_{corner}.lib' --kit 'tests/cases/liberty/kit_{corner}.lib' "
            "--bench 'tests/cases/liberty/bench_{corner}.lib'") in text
    assert "--run 'make, commit abc1234'" in text
    assert "(library bulwarc_case_typ at typ_1p20V_25C)" in text and "(library kit_case_typ at typ_1p20V_25C)" in text
    assert "(library kitbench_case_typ at typ_1p20V_25C)" in text
    assert "| corners | typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C |" in text
    assert "interpolated" not in text


def test_report_names_both_methods():
    text = page()
    assert "| Method | The kit's figures | What the ratio holds |" in text
    assert "| Liberty against Liberty | the kit's own Liberty files |" in text
    assert "| same bench | the kit's cells extracted from the kit's layout by `signoff extract signoff/kitcells.toml`" in text
    assert "python3 -m bulwarc.kitbench" in text
    header = ("| Figure | Unit | bw_inv_8 | sg13g2_inv_8, kit Liberty | Ratio, Liberty against Liberty | "
              "sg13g2_inv_8, same bench | Ratio, same bench |")
    assert header in text


def test_report_rows_are_whole():
    text = page()
    inverter = table_rows(text, "bw_inv_8 against sg13g2_inv_8")
    assert inverter["delay, output falling (A to Y)"] == ["ps", "80", "72", "1.111", "75", "1.067"]
    assert inverter["leakage (cell_leakage_power)"] == ["pW", "600", "500", "1.200", "480", "1.250"]
    assert len(inverter) == 9
    tie = table_rows(text, "bw_tiehilo against sg13g2_tiehi plus sg13g2_tielo")
    assert tie["area"] == ["um²", "25.4", "14.52", "1.750", "14.52", "1.750"]
    for rows in (inverter, tie, table_rows(text, "bw_buf_8 against sg13g2_buf_8"),
                 table_rows(text, "bw_antenna against sg13g2_antennanp"), table_rows(text, "Delays at every corner", 8)):
        assert rows
        for name, cells in rows.items():
            assert all(cells) and "nan" not in cells and "inf" not in cells, name


def test_delays_at_every_corner_read_each_corner():
    # the slow corner reads ours_load_off_grid.lib, whose rise delay at the point is 116.16 ps
    text = page(**{"slow_1p08V_125C": {"ours": "ours_load_off_grid.lib"}})
    delays = table_rows(text, "Delays at every corner", 8)
    assert len(delays) == 12
    assert delays["bw_inv_8 typ_1p20V_25C output rising"] == ["90", "80", "1.125", "85", "1.059"]
    assert delays["bw_inv_8 slow_1p08V_125C output rising *"] == ["116.2", "80", "1.452", "85", "1.367"]
    assert delays["bw_buf_8 fast_1p32V_m40C output falling"] == ["125", "128.6", "0.972", "118", "1.059"]


def test_report_states_each_library_thresholds():
    text = page()
    for family in ("our", "kit", "same-bench"):
        assert f"| {family} thresholds | delay at 50 %, slew from 20 % to 80 % |" in text


def test_thresholds_that_differ_by_edge_are_both_given():
    ours = library("ours_good.lib")
    ours.group["output_threshold_pct_fall"] = 40
    ours.group["slew_lower_threshold_pct_rise"] = 10
    assert kitcompare.thresholds(ours) == ("delay at 50 % of the input to 50 (rise) or 40 (fall) % of the output, "
                                 "slew from 10 (rise) or 20 (fall) % to 80 %")


def test_thresholds_that_differ_between_corners_stop():
    found = every()
    found[2].bench.group["output_threshold_pct_fall"] = 40
    with pytest.raises(BuildError, match="bench_good.lib and the file of fast_1p32V_m40C state different thresholds"):
        kitcompare.report(found, TEMPLATES, Path("out.md"), "case")


def test_missing_threshold_stops():
    with pytest.raises(BuildError, match="no slew_upper_threshold_pct_fall"):
        page(ours="ours_no_threshold.lib")


def test_report_without_the_typical_corner_stops():
    with pytest.raises(BuildError, match="no Liberty files of the corner typ_1p20V_25C"):
        kitcompare.report(every()[1:], TEMPLATES, Path("out.md"), "case")


def test_empty_run_text_stops():
    with pytest.raises(BuildError, match="--run is empty"):
        kitcompare.report(every(), TEMPLATES, Path("out.md"), "  ")


def corner_files(tmp_path, **names):
    """Copies of the case files under the corner names that the templates ask for."""
    files = {"ours": "ours_good.lib", "kit": "kit_good.lib", "bench": "bench_good.lib"} | names
    for family, name in files.items():
        for corner in CORNERS:
            (tmp_path / f"{family}_{corner}.lib").write_text((CASES / name).read_text())
    return [f"--{family}" for family in files], [str(tmp_path / f"{family}_{{corner}}.lib") for family in files]


def arguments(tmp_path, out, **names):
    flags, templates = corner_files(tmp_path, **names)
    return [word for pair in zip(flags, templates) for word in pair] + ["--out", str(out), "--run", "pytest"]


def test_main_writes_the_report(tmp_path):
    out = tmp_path / "reports" / "kit-comparison.md"
    assert kitcompare.main(arguments(tmp_path, out)) == 0
    assert out.read_text().startswith("# Kit comparison\n")


@pytest.mark.parametrize("names, message", [
    ({"ours": "ours_no_buf.lib"}, "no cell bw_buf_8"),
    ({"bench": "bench_no_tielo.lib"}, "no cell sg13g2_tielo"),
])
def test_main_fails_and_writes_nothing_on_a_missing_cell(tmp_path, capsys, names, message):
    out = tmp_path / "kit-comparison.md"
    assert kitcompare.main(arguments(tmp_path, out, **names)) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_main_stops_on_a_file_name_without_the_corner(tmp_path, capsys):
    out = tmp_path / "kit-comparison.md"
    words = arguments(tmp_path, out)
    words[words.index("--bench") + 1] = str(CASES / "bench_good.lib")
    assert kitcompare.main(words) == 1
    assert "holds no {corner}" in capsys.readouterr().err
    assert not out.exists()


# Installed kit

def test_kit_against_itself(tmp_path):
    """The kit's typical Liberty with its inv_8, buf_8 and tiehi renamed to ours gives ratios of 1 (tie: 1/2 for area)."""
    kit = pdk_root() / str(kitcompare.KIT_LIBERTY).format(corner="typ_1p20V_25C")
    assert kit == kitcompare.kit_default()
    written = kit.read_text()
    for theirs, ours in (("sg13g2_inv_8", "bw_inv_8"), ("sg13g2_buf_8", "bw_buf_8"), ("sg13g2_tiehi", "bw_tiehilo"),
                         ("sg13g2_antennanp", "bw_antenna")):
        written = written.replace(f"cell ({theirs})", f"cell ({ours})", 1)
    stand_in = tmp_path / "stand_in.lib"
    stand_in.write_text(written)

    both = kitcompare.Libraries("typ_1p20V_25C", libfile.read(stand_in), libfile.read(kit), libfile.read(kit))
    found = {cell: {figure.name: figure for figure in figures} for cell, _, figures in kitcompare.compare(both)}
    for cell in ("bw_inv_8", "bw_buf_8"):
        assert len(found[cell]) == 9
        for name, figure in found[cell].items():
            assert figure.ratio == 1.0 and figure.bench_ratio == 1.0 and not figure.interpolated, (cell, name)
    # sg13g2_inv_8 cell_rise, first slew and second load of its table
    assert close(found["bw_inv_8"]["delay, output rising (A to Y)"].kit, 0.0846279e-9)
    assert close(found["bw_tiehilo"]["area"].ratio, 0.5)
    assert [figure.ratio for figure in found["bw_antenna"].values()] == [1.0, 1.0, 1.0]


# the committed report against the Liberty that make just built

NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
REPORT = kitcompare.ROOT / "doc" / "reports" / "kit-comparison.md"
TYPICAL = "build/lib/bulwarc_typ_1p20V_25C.lib"
BENCH = "build/kitbench/kitbench_typ_1p20V_25C.lib"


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
    assert Path(BENCH).is_file(), f"{BENCH} is missing: run make first"
    assert kitcompare.main(["--out", str(fresh), "--run", run[1]]) == 0
    # the command row names the output file, which differs here
    rows = [re.sub(r"(?m)^\| command \|.*$", "", text) for text in (committed, fresh.read_text())]
    assert same_report(*rows, 0.01)
