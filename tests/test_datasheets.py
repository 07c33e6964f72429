"""Tests of the datasheets: the page writer, the figure table and the figures on the committed pages."""

import dataclasses
import os
import re

import pytest

from bulwarc import BuildError, antenna, characterise, datasheets, hand, kitcompare, libfile

PAGES = datasheets.PAGES
CORNERS = [corner.name for corner in characterise.corners()]


@pytest.fixture(scope="module")
def sources():
    return datasheets.load_sources()


def changed(sources, **fields):
    return dataclasses.replace(sources, **fields)


def page_rows(name, heading):
    """The rows of the first table under a heading of a committed page, header left out, as lists of cells."""
    section = (PAGES / f"{name}.md").read_text().split(f"\n{heading}\n", 1)[1]
    rows = []
    for line in section.splitlines():
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if not all(set(cell) <= {"-"} for cell in cells):
                rows.append(cells)
        elif rows:
            break
    return rows[1:]


def printed(value):
    return float(f"{value:.4g}")


# The page writer stops on what a page needs

def test_every_cell_gets_a_page(sources):
    for spec in sources.specs.values():
        assert datasheets.page(spec, sources).startswith(f"# {spec.name}\n")


def test_page_stops_without_a_layout(sources, tmp_path):
    with pytest.raises(BuildError, match="bw_inv_8: no layout at"):
        datasheets.page(sources.specs["bw_inv_8"], changed(sources, gds=tmp_path))


def test_page_stops_without_a_liberty_entry(sources):
    corner = sources.corners[1]
    others = [name for name in sources.specs if name != "bw_tap"]
    libraries = dict(sources.libraries, **{corner: libfile.read(datasheets.liberty_path(corner), others)})
    with pytest.raises(BuildError, match="no cell bw_tap"):
        datasheets.page(sources.specs["bw_tap"], changed(sources, libraries=libraries))


def test_page_stops_without_a_bench_figure(sources):
    key = ("esd_sec_core_high", "slow_1p08V_125C")
    figures = {found: figure for found, figure in sources.figures.items() if found != key}
    with pytest.raises(BuildError, match="no bench figure of row esd_sec_core_high at slow_1p08V_125C"):
        datasheets.page(sources.specs["bw_esd_sec"], changed(sources, figures=figures))


def test_page_stops_without_a_hand_figure(sources):
    key = ("antenna_leak_hot", "fast_1p32V_m40C temp=125 vdd=1.32")
    figures = {found: figure for found, figure in sources.hand.items() if found != key}
    with pytest.raises(BuildError, match="no hand figure of row antenna_leak_hot"):
        datasheets.page(sources.specs["bw_antenna"], changed(sources, hand=figures))


def test_page_stops_when_a_protection_cell_has_no_rows(sources):
    rows = [row for row in sources.rows if row.cell != "bw_clamp_rc"]
    with pytest.raises(BuildError, match="held to benches, but the specification has no row"):
        datasheets.page(sources.specs["bw_clamp_rc"], changed(sources, rows=rows))


def test_page_stops_without_an_access_count(sources):
    access = dict(sources.access, bw_inv_8={"A": sources.access["bw_inv_8"]["A"]})
    with pytest.raises(BuildError, match="counts no pin Y"):
        datasheets.page(sources.specs["bw_inv_8"], changed(sources, access=access))


def test_physical_cells_need_no_bench(sources):
    assert "has no output and no bench" in datasheets.page(sources.specs["bw_tap"], sources)


def test_usage_of_the_spec_follows_the_liberty_function(sources):
    spec = dataclasses.replace(sources.specs["bw_inv_8"], usage="Y is meant for gate inputs.")
    section = datasheets.page(spec, sources).split("\n## Function\n", 1)[1].split("\n## ", 1)[0]
    assert section.strip() == "The Liberty gives Y = !A.\n\nY is meant for gate inputs."


def test_tie_page_names_the_loads_and_the_state_that_fails():
    section = (PAGES / "bw_tiehilo.md").read_text().split("\n## Function\n", 1)[1].split("\n## ", 1)[0]
    assert "gate inputs" in section and "max_capacitance is a load to VSS" in section
    assert "from LO to VDD and from HI to VSS" in section and "fails" in section


# Figures on the committed pages equal their sources to the printed digits

def test_delay_on_the_page_is_the_liberty_entry():
    rows = {(cells[0], cells[1]): cells[2:] for cells in page_rows("bw_inv_8", "## Figures")}
    printed_delays = rows["A to Y", "delay, output rising"]
    for corner, text in zip(CORNERS, printed_delays):
        library = libfile.read(datasheets.liberty_path(corner), ["bw_inv_8"])
        _, _, timing = library.arcs("bw_inv_8")[0]
        seconds = library.table(timing, "cell_rise", "bw_inv_8").entry(kitcompare.SLEW, kitcompare.LOAD) * library.time
        assert float(text) == printed(seconds * 1e12), corner


def test_leakage_on_the_page_is_the_liberty_figure():
    text = (PAGES / "bw_clamp_gghv.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| cell_leakage_power |"))
    for corner, value in zip(CORNERS, row.strip("| ").split(" | ")[1:]):
        library = libfile.read(datasheets.liberty_path(corner), ["bw_clamp_gghv"])
        watts = library.number(library.cell("bw_clamp_gghv"), "cell_leakage_power", "test") * library.leakage
        assert float(value) == printed(watts * 1e12), corner


def test_pin_capacitance_on_the_page_is_the_liberty_figure():
    rows = {cells[0]: cells for cells in page_rows("bw_inv_8", "## Ports")}
    for corner, value in zip(CORNERS, rows["A"][4:]):
        library = libfile.read(datasheets.liberty_path(corner), ["bw_inv_8"])
        farads = datasheets.capacitance(library, "bw_inv_8", "A")
        assert float(value) == printed(farads * 1e15), corner


def test_bench_figure_on_the_page_is_the_committed_figure():
    figures = {figure.key: figure for figure in datasheets.read_figures(datasheets.FIGURES)}
    rows = {cells[0]: cells for cells in page_rows("bw_esd_sec", "### esd_sec_core_high")}
    for corner in CORNERS:
        assert float(rows[corner][2]) == printed(figures["esd_sec_core_high", corner].number), corner


def test_hand_figure_on_the_page_is_the_hand_module():
    rows = {(cells[0], cells[1]): cells for cells in page_rows("bw_antenna", "### antenna_leak")}
    for corner in CORNERS:
        expected = antenna.hand_leakage(hand.corner(corner, vdd=1.32)).i_na
        assert float(rows[corner, "vdd=1.32"][3]) == printed(expected), corner


def test_committed_pictures_are_small():
    for path in PAGES.glob("*.png"):
        assert path.stat().st_size < datasheets.LARGEST_PICTURE, path.name


# The worst figure of a row

@pytest.mark.parametrize("values, greatest, expected", [
    ({"a": 1.0, "b": 2.0}, True, ("b", 2.0)),
    ({"a": 2.0, "b": 1.0}, True, ("a", 2.0)),
    ({"a": 1.0, "b": 2.0}, False, ("a", 1.0)),
    ({"a": 2.0, "b": 1.0}, False, ("b", 1.0)),
])
def test_worst_takes_the_greatest_or_the_least(values, greatest, expected):
    assert datasheets.worst(values, greatest) == expected


def test_worst_of_a_row_follows_its_limit():
    below = datasheets.Row("high", "b", "f", "c", "V", "", most=2.5)
    above = datasheets.Row("low", "b", "f", "c", "V", "", least=-1.0)
    for values in ({"x": -0.8, "y": -0.7}, {"x": -0.7, "y": -0.8}):
        assert below.worst(values)[1] == -0.7
        assert above.worst(values)[1] == -0.8


def test_worst_of_nothing_stops():
    with pytest.raises(BuildError, match="no figures"):
        datasheets.worst({})


# The figure table against the library run

def run_tables(folder, figures=None):
    """values.csv and the stand-ins' tables of a run that gave the committed figures, in folder, with layouts
    older than the tables."""
    figures = figures if figures is not None else datasheets.read_figures(datasheets.FIGURES)
    header = ",".join(hand.VALUES_HEADER)
    values = folder / "values.csv"
    values.write_text("\n".join([header] + [f"{figure.row},{figure.where},{figure.value},{figure.unit},layout"
                                            for figure in figures if figure.source == datasheets.SIGNOFF_RUN]) + "\n")
    gds = folder / "gds"
    gds.mkdir()
    stand_ins = []
    for one in datasheets.STAND_INS:
        layout = gds / f"{one.cell}.gds"
        layout.write_text("")
        os.utime(layout, (0, 0))
        table = folder / f"{one.cell}.csv"
        table.write_text("\n".join([header] + [f"{figure.row},{figure.where},{figure.value},{figure.unit},layout"
                                               for figure in figures if figure.source == one.source]) + "\n")
        stand_ins.append(datasheets.StandIn(one.cell, table, one.source))
    return values, stand_ins, gds


def test_committed_table_agrees_with_its_own_run(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    built, moved = datasheets.check_figures(values, tmp_path / "figures.csv", datasheets.FIGURES, stand_ins, gds)
    assert moved == []
    assert built == datasheets.read_figures(datasheets.FIGURES)
    assert datasheets.read_figures(tmp_path / "figures.csv") == built


def last_digit_changed(text):
    digit = text[-1]
    return text[:-1] + ("8" if digit == "9" else str(int(digit) + 1))


@pytest.mark.parametrize("index", [0, 42])
def test_a_figure_moved_by_its_last_digit_fails_by_name(tmp_path, index):
    committed = datasheets.read_figures(datasheets.FIGURES)
    moved = committed[index]
    copy = list(committed)
    copy[index] = dataclasses.replace(moved, value=last_digit_changed(moved.value))
    path = datasheets.write_figures(tmp_path / "copy.csv", copy)
    values, stand_ins, gds = run_tables(tmp_path)
    _, lines = datasheets.check_figures(values, tmp_path / "figures.csv", path, stand_ins, gds)
    assert lines == [f"figure {moved.row} at {moved.where} moved from {copy[index].value} to {moved.value} {moved.unit}"]


def test_compare_names_figures_in_one_table_only():
    committed = datasheets.read_figures(datasheets.FIGURES)
    lines = datasheets.compare(committed[1:], committed[:-1])
    first, last = committed[0], committed[-1]
    assert lines == [f"figure {last.row} at {last.where} is in doc/datasheets/figures.csv but not in this run",
                     f"figure {first.row} at {first.where} is new in this run"]


def test_a_run_with_a_row_missing_fails(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    lines = values.read_text().splitlines()
    missing = lines.pop(5).split(",")
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(BuildError, match=f"no figure of row {missing[0]} at {missing[1]} in"):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


def test_a_stand_in_with_a_row_missing_fails(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    table = stand_ins[1].table
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1]) + "\n")
    row, where = lines[-1].split(",")[:2]
    with pytest.raises(BuildError, match=f"no figure of row {row} at {where} "):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,layout",
                               "esd_sec_leak,typ_1p20V_25C vdd=1.2,1.1O174,nA,layout"), "is not a number"),
    (lambda text: text.replace("esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,layout",
                               "esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA"), "cannot read"),
    (lambda text: text.replace("esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,layout",
                               "esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,uA,layout"), "is in uA"),
    (lambda text: text.replace("esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,layout",
                               "esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,schematic"), "schematic netlist"),
    (lambda text: text.replace("esd_sec_leak,typ_1p20V_25C vdd=1.2,",
                               "esd_sec_leak,typ_1p20V_25C vdd=1.25,"), "no place"),
    (lambda text: text + "esd_sec_core_high,typ_1p20V_25C,2.0,V,layout\n", "given twice"),
    (lambda text: text + "esd_sec_core_top,typ_1p20V_25C,2.0,V,layout\n", "no row of the specification"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "the first line"),
    (lambda text: "", "the first line"),
])
def test_a_garbled_run_fails(tmp_path, edit, says):
    values, stand_ins, gds = run_tables(tmp_path)
    text = values.read_text()
    assert "esd_sec_leak,typ_1p20V_25C vdd=1.2,1.10174,nA,layout" in text
    values.write_text(edit(text))
    with pytest.raises(BuildError, match=says):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


def test_a_missing_run_fails(tmp_path):
    _, stand_ins, gds = run_tables(tmp_path)
    with pytest.raises(BuildError, match="the table does not exist"):
        datasheets.collect(datasheets.spec_rows(), tmp_path / "none.csv", stand_ins, gds)


def test_a_stand_in_older_than_its_layout_fails(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    os.utime(gds / f"{stand_ins[0].cell}.gds", None)
    os.utime(stand_ins[0].table, (1, 1))
    with pytest.raises(BuildError, match="is older than"):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


def test_a_missing_stand_in_table_fails(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    stand_ins[1].table.unlink()
    with pytest.raises(BuildError, match="the table of python3 -m bulwarc.clamp_gghv --rows does not exist"):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


def test_a_stand_in_row_of_another_cell_fails(tmp_path):
    values, stand_ins, gds = run_tables(tmp_path)
    table = stand_ins[0].table
    table.write_text(table.read_text() + "clamp_gghv_forward,typ_1p20V_25C,1.0,V,layout\n")
    with pytest.raises(BuildError, match="no row of bw_clamp_rc"):
        datasheets.collect(datasheets.spec_rows(), values, stand_ins, gds)


def test_places_are_written_as_signoff_writes_them():
    rows = {row.name: row for row in datasheets.spec_rows()}
    assert rows["esd_sec_leak_hot"].places[:2] == ("typ_1p20V_25C temp=125 vdd=1.2", "typ_1p20V_25C temp=125 vdd=1.32")
    assert rows["clamp_rc_leak_typ"].places == ("typ_1p20V_25C",)
    assert rows["clamp_gghv_leak_hot"].places[-1] == "fast_1p32V_m40C temp=125"


@pytest.mark.parametrize("where", ["", "typ temp=hot", "typ cload=1p", "typ temp=1 temp=2"])
def test_a_garbled_place_fails(where):
    with pytest.raises(BuildError):
        datasheets.parse_place(where)


def test_values_writer_refuses_a_figure_that_is_no_number(tmp_path):
    with pytest.raises(BuildError, match="is not a figure"):
        hand.write_values(tmp_path / "values.csv", [("row", "typ", float("nan"), "V")])


# The access report

def test_access_report_is_read(tmp_path):
    counts = datasheets.read_access()
    assert counts["bw_inv_8"]["A"] == datasheets.Access("Metal2", 10, 15)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("## Counts", "## Tallies"), "no single section Counts"),
    (lambda text: text.replace("| bw_inv_8 | A | Metal2 | 10 |", "| bw_inv_8 | A | Metal2 | ten |"), "cannot read"),
    (lambda text: text.replace("| Cell | Pin | Layer | Least | At | Greatest |", "| Cell | Pin | Least |"),
     "does not begin with"),
])
def test_a_garbled_access_report_fails(tmp_path, edit, says):
    path = tmp_path / "access.md"
    path.write_text(edit(datasheets.ACCESS.read_text()))
    with pytest.raises(BuildError, match=says):
        datasheets.read_access(path)


# The layout picture

def test_picture_is_drawn_the_same_twice(tmp_path):
    first = datasheets.picture(datasheets.GDS / "bw_inv_8.gds", tmp_path / "first.png")
    second = datasheets.picture(datasheets.GDS / "bw_inv_8.gds", tmp_path / "second.png")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == (PAGES / "bw_inv_8.png").read_bytes()


def test_picture_over_its_size_limit_fails(tmp_path):
    size = datasheets.picture(datasheets.GDS / "bw_tap.gds", tmp_path / "tap.png").stat().st_size
    datasheets.picture(datasheets.GDS / "bw_tap.gds", tmp_path / "tap.png", largest=size)
    with pytest.raises(BuildError, match=f"{size} bytes, over the {size - 1}"):
        datasheets.picture(datasheets.GDS / "bw_tap.gds", tmp_path / "tap.png", largest=size - 1)


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(BuildError, match="the layout does not exist"):
        datasheets.picture(tmp_path / "none.gds", tmp_path / "none.png")


def test_spec_without_a_head_comment_fails(tmp_path, sources):
    path = tmp_path / "bw_tap.yaml"
    path.write_text(re.sub(r"(?m)^#.*\n", "", sources.specs["bw_tap"].path.read_text()))
    with pytest.raises(BuildError, match="no comment line"):
        datasheets.spec_line(dataclasses.replace(sources.specs["bw_tap"], path=path))
