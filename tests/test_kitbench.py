"""Tests of the kit's cells on our bench: their netlists, their specs, and the built Liberty against a second simulation."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError, characterise, kitbench, kitcompare, libfile
from bulwarc.kitcheck import pdk_root

CASES = Path(__file__).parent / "cases" / "kitbench"
SCHEMATIC = CASES / "schematic.cdl"
LIBERTY = Path(__file__).parent / "cases" / "liberty"


def stops(words, call, *arguments):
    with pytest.raises(BuildError) as stop:
        call(*arguments)
    for word in words:
        assert word in str(stop.value), str(stop.value)


def netlist_with(tmp_path, old, new, cell="case_inv"):
    text = (CASES / f"{cell}.spice").read_text()
    assert old in text
    (tmp_path / f"{cell}.spice").write_text(text.replace(old, new))
    return tmp_path


# Extracted netlists against the schematic

def test_extracted_inverter_matches_its_schematic():
    found = kitbench.check_netlist("case_inv", CASES, SCHEMATIC)
    assert found.ports == ["Y", "A", "VDD", "VSS"]
    assert found.widths == {("sg13_lv_nmos", 0.13): pytest.approx(2.0), ("sg13_lv_pmos", 0.13): pytest.approx(3.0)}
    assert found.capacitors == 2


def test_extracted_antenna_matches_its_schematic():
    # the schematic's P diode is two of 0.6 um, the extraction's one of 1.2 um
    found = kitbench.check_netlist("case_antenna", CASES, SCHEMATIC)
    assert found.widths == {("dantenna", 1.0): pytest.approx(1.0), ("dpantenna", 1.5): pytest.approx(1.2)}


@pytest.mark.parametrize("width, ok", [("0.985u", True), ("0.97u", False), ("1.015u", True), ("1.03u", False)])
def test_width_within_a_hundredth_of_the_schematic(tmp_path, width, ok):
    folder = netlist_with(tmp_path, "X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w=1u",
                          f"X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w={width}")
    if ok:
        kitbench.check_netlist("case_inv", folder, SCHEMATIC)
    else:
        stops(["sg13_lv_nmos at l=0.13u is", "um wide in all, and 2 um in the kit's schematic"],
              kitbench.check_netlist, "case_inv", folder, SCHEMATIC)


@pytest.mark.parametrize("old, new, words", [
    ("X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0\n", "",
     ["sg13_lv_nmos at l=0.13u is 1 um wide in all"]),
    ("w=1u l=0.13u pre_layout=0\nX1", "w=1u l=0.15u pre_layout=0\nX1", ["sg13_lv_nmos at l=0.13u is 1 um wide in all, and 2 um"]),
    (".ends case_inv", "", ["the .subckt case_inv has no .ends"]),
    (".subckt case_inv Y A", ".subckt case_inv Z A", ["ports Z A VDD VSS are not the kit schematic's Y A VDD VSS"]),
    (".subckt case_inv", ".subckt case_other", ["holds no .subckt case_inv"]),
    ("Cw1 A Y 6.7e-16", "Cw1 A Y six", ["no readable capacitance"]),
    ("Cw1 A Y 6.7e-16", "R1 A Y 100", ["'R1 A Y 100'", "neither a kit device nor a capacitor"]),
    ("X0 VSS A Y VSS sg13_lv_nmos", "X0 VSS A Y sg13_lv_nmos", ["neither a kit device nor a capacitor"]),
    ("X0 VSS A Y VSS sg13_lv_nmos", "X0 VSS A Y VSS sg13_lv_nmos_x", ["neither a kit device nor a capacitor"]),
    ("ps=2.68u w=1u l=0.13u pre_layout=0\nX2", "ps=2.68u l=0.13u pre_layout=0\nX2", ["no readable w and l"]),
    ("ps=2.68u w=1u l=0.13u pre_layout=0\nX2", "ps=2.68u w=one l=0.13u pre_layout=0\nX2", ["no readable w and l"]),
])
def test_garbled_netlist_stops(tmp_path, old, new, words):
    stops(words, kitbench.check_netlist, "case_inv", netlist_with(tmp_path, old, new), SCHEMATIC)


def test_netlist_of_capacitors_only_stops(tmp_path):
    (tmp_path / "case_inv.spice").write_text(".subckt case_inv Y A VDD VSS\nCw0 A VDD 5.3e-16\n.ends case_inv\n")
    stops(["case_inv holds no kit device"], kitbench.check_netlist, "case_inv", tmp_path, SCHEMATIC)


def test_missing_netlist_names_the_extraction(tmp_path):
    stops(["no extracted netlist of the kit's cell", "signoff extract signoff/kitcells.toml"],
          kitbench.check_netlist, "case_inv", tmp_path, SCHEMATIC)


def test_missing_schematic_stops(tmp_path):
    stops(["the netlist does not exist"], kitbench.check_netlist, "case_inv", CASES, tmp_path / "absent.cdl")


# Specs from the kit's Liberty

def test_kit_specs_take_pins_from_the_liberty():
    kit = libfile.read(LIBERTY / "kit_good.lib")
    inverter = kitbench.kit_spec("sg13g2_inv_8", "logic", kit)
    assert [(pin.name, pin.direction, pin.function) for pin in inverter.pins] == [
        ("Y", "output", "!(A)"), ("A", "input", ""), ("VDD", "inout", ""), ("VSS", "inout", "")]
    assert characterise.arcs(inverter) == [characterise.Arc("A", "Y", False)]
    tie = kitbench.kit_spec("sg13g2_tiehi", "logic", kit)
    assert [(pin.name, pin.function) for pin in characterise.outputs(tie)] == [("L_HI", "1")]
    antenna = kitbench.kit_spec("sg13g2_antennanp", "antenna", kit)
    assert characterise.view(antenna) == "load"
    assert characterise.inputs(antenna) == ["A"]


def test_kit_pin_of_another_direction_stops(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text((LIBERTY / "kit_good.lib").read_text().replace(
        'capacitance : 1;', 'capacitance : 1;\n    }\n    pin (B) {\n      direction : "inout";'))
    stops(["sg13g2_antennanp/B is inout"], kitbench.kit_spec, "sg13g2_antennanp", "antenna", libfile.read(path))


def test_kit_cell_missing_from_the_liberty_stops():
    stops(["no cell sg13g2_tielo"], kitbench.kit_spec, "sg13g2_tielo", "logic",
          libfile.read(LIBERTY / "kit_no_tielo.lib"))


def test_area_from_the_kit_lef():
    kit = libfile.read(pdk_root() / str(kitcompare.KIT_LIBERTY).format(corner="typ_1p20V_25C"), ["sg13g2_inv_8"])
    assert characterise.area("sg13g2_inv_8", pdk_root() / kitbench.KIT_LEF) == pytest.approx(
        kit.number(kit.cell("sg13g2_inv_8"), "area", "kit"))


# Where the pieces meet

def test_kitcells_config_lists_the_compared_cells():
    config = tomllib.loads(kitbench.CONFIG.read_text())
    assert config["library"]["cells"] == [kit for kit, _ in kitbench.cells()]


def test_bench_liberty_is_where_the_report_reads_it():
    for corner in characterise.corners():
        assert str(kitcompare.BENCH).replace("{corner}", corner.name) == \
            str(kitbench.OUT / f"{kitbench.LIBRARY}_{corner.name}.lib")


def test_built_kit_netlists_match_the_kit_schematic():
    for kit, _ in kitbench.cells():
        path = kitbench.EXTRACTED / f"{kit}.spice"
        assert path.is_file(), f"{libfile.shown(path)} is missing: run make first"
        kitbench.check_netlist(kit)


# The built Liberty of sg13g2_inv_8 against a second simulation of the kit's schematic netlist

TYPICAL = "typ_1p20V_25C"
BUILT = ROOT / "build" / "kitbench" / f"kitbench_{TYPICAL}.lib"
SECOND = CASES / "inv_8_schematic.sp"
VDD = 1.2
WINDOW = 2.1e-9
NAMES = ("delay_fall", "delay_rise", "slew_fall", "slew_rise", "charge_rising", "charge_falling", "supply_charge",
         "current_low", "current_high", "current_input")


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Figures of the second simulation, in SI units."""
    kit = pdk_root() / "ihp-sg13g2"
    ports, _ = kitbench.subcircuit(kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice",
                                   "sg13g2_inv_8")
    assert ports == ["Y", "A", "VDD", "VSS"], "the deck's instances follow this port order"
    deck = characterise.Deck(tmp_path_factory.mktemp("second"), SECOND.read_text().replace("KIT", str(kit)), NAMES)
    found = characterise.measures(deck, *characterise.run(deck, pdk_root()))
    return {
        "cell_rise": found["delay_rise"], "cell_fall": found["delay_fall"],
        "rise_transition": found["slew_rise"], "fall_transition": found["slew_fall"],
        "capacitance": (-found["charge_rising"] + found["charge_falling"]) / 2 / VDD,
        "!A": -VDD * found["current_low"],
        "A": -VDD * (found["current_high"] + found["current_input"]),
        # less the rest current of the state that ends each window, and the load's C V2
        "energy": VDD * (-found["supply_charge"] + (found["current_high"] + found["current_low"]) * WINDOW)
        - kitcompare.LOAD * VDD ** 2,
    }


@pytest.fixture(scope="module")
def built():
    assert BUILT.is_file(), f"{libfile.shown(BUILT)} is missing: run make first"
    return libfile.read(BUILT, ["sg13g2_inv_8"])


def stated(library, figure):
    """One figure of sg13g2_inv_8 in the Liberty, at the comparison point, in SI units."""
    cell = library.cell("sg13g2_inv_8")
    if figure == "capacitance":
        return kitcompare.capacitance_of(library, "sg13g2_inv_8", "A")
    if figure in ("!A", "A"):
        states = {libfile.text(group["when"]): library.number(group, "value", figure) * library.leakage
                  for group in cell.get_groups("leakage_power")}
        return states[figure]
    if figure == "energy":
        power = kitcompare.energy_group(library, "sg13g2_inv_8", "A", "Y")
        return sum(library.table(power, kind, "sg13g2_inv_8").entry(kitcompare.SLEW, kitcompare.LOAD)
                   for kind in ("rise_power", "fall_power")) * library.energy
    _, _, timing = kitcompare.only_arc(library, "sg13g2_inv_8")
    return library.table(timing, figure, "sg13g2_inv_8").entry(kitcompare.SLEW, kitcompare.LOAD) * library.time


def agrees(liberty, second, low, high):
    return low <= liberty / second <= high


# Bounds, Liberty over the second simulation, with the ratios on the Liberty of make report at commit 6101fe3
# in doc/characterisation.md. The extracted netlist holds wiring capacitors that the schematic lacks, and the
# schematic's devices keep the model's pre-layout allowance. Each pair's rise and fall figures are more than
# 15% apart, and the two leakage states a factor of 2, so a swap cannot pass.
BOUNDS = {"cell_rise": (0.95, 1.05), "cell_fall": (0.95, 1.05),
          "rise_transition": (0.95, 1.05), "fall_transition": (0.95, 1.05),
          "capacitance": (0.9, 1.1), "!A": (0.9, 1.1), "A": (0.9, 1.1), "energy": (0.8, 1.4)}


@pytest.mark.parametrize("liberty, second, ok", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
])
def test_bound_of_five_percent(liberty, second, ok):
    assert agrees(liberty, second, *BOUNDS["cell_rise"]) is ok


@pytest.mark.parametrize("figure", list(BOUNDS))
def test_inverter_against_the_kit_schematic(built, schematic, figure):
    liberty, second = stated(built, figure), schematic[figure]
    low, high = BOUNDS[figure]
    assert agrees(liberty, second, low, high), f"{figure}: Liberty {liberty:.4g}, second simulation {second:.4g}"


def test_swapped_edges_would_not_pass(schematic):
    for first, other in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("!A", "A")):
        assert not agrees(schematic[first], schematic[other], *BOUNDS[first]), (first, other)
        assert not agrees(schematic[other], schematic[first], *BOUNDS[first]), (first, other)


def test_the_deck_names_its_measures():
    text = SECOND.read_text()
    assert sorted(re.findall(r"(?m)^\.meas tran (\w+)", text)) == sorted(NAMES)
    assert text.splitlines()[0].startswith("* sg13g2_inv_8")
    assert math.isclose(float(re.search(r"pulse\(0 1\.2 200p (\d+)p", text)[1]) * 1e-12,
                        kitcompare.SLEW / 0.6, rel_tol=0.01)
