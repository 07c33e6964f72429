import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from bulwarc import ROOT, BuildError, characterise, libfile, rules, spec
from bulwarc.kinds import esd as esd_kind

CASES = Path(__file__).parent / "cases" / "characterise"
TYPICAL = characterise.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = characterise.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
WORST = characterise.Corner("slow_1p08V_125C", "ss", 1.08, 125.0, "wcs", "bcs")
SUPPLIES = [spec.Pin("VDD", "inout", "power"), spec.Pin("VSS", "inout", "ground")]


def logic(name, pins):
    return spec.Spec(Path(f"{name}.yaml"), name, "logic", 7, pins + SUPPLIES, [], [])


def case_inverter():
    return logic("bw_case", [spec.Pin("A", "input"), spec.Pin("Y", "output", function="!A")])


def gate(function):
    return logic("bw_gate", [spec.Pin("A", "input"), spec.Pin("B", "input"),
                             spec.Pin("Y", "output", function=function)])


def shipped(name):
    return spec.load(ROOT / "cells" / f"{name}.yaml", rules.load())


def esd():
    return shipped("bw_esd_sec")


def timing(tmp_path, corner=TYPICAL, slew_index=0, load_index=0):
    netlist = CASES / "bw_case.spice"
    arc, = characterise.arcs(case_inverter())
    return characterise.timing_deck(case_inverter(), corner, netlist, characterise.ports(netlist, "bw_case"),
                                    arc, slew_index, load_index, tmp_path / "deck")


def esd_timing(tmp_path, load_index=0):
    netlist = CASES / "bw_esd_sec.spice"
    arc, = characterise.arcs(esd())
    return characterise.timing_deck(esd(), TYPICAL, netlist, characterise.ports(netlist, "bw_esd_sec"),
                                    arc, 0, load_index, tmp_path / "deck")


def leakage_deck(tmp_path, state):
    netlist = CASES / "bw_case.spice"
    return characterise.leakage_deck(case_inverter(), TYPICAL, netlist, characterise.ports(netlist, "bw_case"),
                                     state, tmp_path / "leakage")


def stops(words, call, *arguments):
    with pytest.raises(BuildError) as stop:
        call(*arguments)
    for word in words:
        assert word in str(stop.value), str(stop.value)
    return str(stop.value)


# Corners

def test_locked_corners():
    found = characterise.corners()
    assert [corner.name for corner in found] == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert [corner.process for corner in found] == ["tt", "ss", "ff"]
    assert [corner.vdd for corner in found] == [1.2, 1.08, 1.32]
    assert [corner.temp for corner in found] == [25, 125, -40]
    assert [corner.res for corner in found] == ["typ", "wcs", "bcs"]
    assert [corner.cap for corner in found] == ["typ", "wcs", "bcs"]


def test_locked_corners_carry_the_3v3_supply():
    assert [corner.param("vddh") for corner in characterise.corners()] == [3.3, 3.0, 3.6]
    with pytest.raises(BuildError, match="corner typ_1p20V_25C has no parameter vddio"):
        characterise.corners()[0].param("vddio")


@pytest.mark.parametrize("value", ['"3.3"', "-3.3", "0", "true", "nan"])
def test_garbled_corner_parameter_stops(tmp_path, value):
    path = tmp_path / "corners.toml"
    path.write_text((CASES / "corners.toml").read_text().replace("temp = 25\n", f"temp = 25\nparams = {{vddh = {value}}}\n"))
    stops(["corner[0]", "parameter vddh", "is not a positive number"], characterise.corners, path)


def test_corners_with_other_keys():
    # the slow corner names res only, so its cap is typical
    assert characterise.corners(CASES / "corners.toml") == [TYPICAL, dataclasses.replace(SLOW, res="wcs")]


@pytest.mark.parametrize("name, words", [
    ("absent.toml", ["does not exist"]),
    ("garbled.toml", ["not valid TOML"]),
    ("no_corners.toml", ["no [[corner]] entries"]),
    ("corner_without_vdd.toml", ["corner[0]", "missing vdd"]),
    ("skewed_corner.toml", ["process 'sf' is not one of tt, ss, ff"]),
    ("unknown_res_corner.toml", ["corner[0]", "res 'worst' is not one of typ, wcs, bcs"]),
    ("unknown_cap_corner.toml", ["corner[0]", "cap 'nominal' is not one of typ, wcs, bcs"]),
])
def test_bad_corner_list_stops(name, words):
    stops([name, *words], characterise.corners, CASES / name)


# Arcs and states from the function

def test_inverter_is_negative_unate():
    assert characterise.arcs(shipped("bw_inv_8")) == [characterise.Arc("A", "Y", False)]
    assert characterise.arcs(shipped("bw_inv_8"))[0].sense == "negative_unate"


def test_buffer_is_positive_unate():
    assert characterise.arcs(shipped("bw_buf_8")) == [characterise.Arc("A", "X", True)]
    assert characterise.arcs(shipped("bw_buf_8"))[0].sense == "positive_unate"


def test_secondary_esd_passes_its_input():
    assert characterise.arcs(esd()) == [characterise.Arc("PAD", "CORE", True)]
    assert characterise.index(esd()).grid.loads == esd_kind.LOADS
    assert characterise.index(shipped("bw_inv_8")).grid.loads == characterise.LOADS


def test_kind_without_characterisation_stops():
    clamp = dataclasses.replace(case_inverter(), kind="clamp")
    stops(["bw_case: cells of kind clamp have no characterisation yet"], characterise.index, clamp)


def test_esd_cell_without_a_function_stops():
    pins = [spec.Pin("PAD", "input"), spec.Pin("CORE", "output"), *SUPPLIES]
    bare = spec.Spec(Path("bw_bare.yaml"), "bw_bare", "esd", 40, pins, [], [])
    stops(["bw_bare: a cell of kind esd", "has none"], characterise.index, bare)


def test_tie_cell_has_no_arc_and_one_state():
    tie = shipped("bw_tiehilo")
    assert characterise.arcs(tie) == []
    assert characterise.states(tie) == [{}]
    assert characterise.when({}) == ""


def test_side_input_held_at_its_enabling_level():
    assert characterise.arcs(gate("A&B")) == [characterise.Arc("A", "Y", True, (("B", 1),)),
                                             characterise.Arc("B", "Y", True, (("A", 1),))]
    assert characterise.arcs(gate("!(A|B)")) == [characterise.Arc("A", "Y", False, (("B", 0),)),
                                                characterise.Arc("B", "Y", False, (("A", 0),))]


def test_arc_with_two_side_states_stops():
    stops(["Y = A^B follows A in 2 side states"], characterise.arcs, gate("A^B"))


def test_states_of_two_inputs():
    found = [characterise.when(state) for state in characterise.states(gate("A&B"))]
    assert found == ["!A&!B", "!A&B", "A&!B", "A&B"]


@pytest.mark.parametrize("when, levels, value", [
    ("A&!Y", {"A": 1, "Y": 0}, 1),
    ("A * Y'", {"A": 1, "Y": 1}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("A + B", {"A": 0, "B": 1}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 0}, 0),
    ("1", {}, 1),
])
def test_when(when, levels, value):
    assert characterise.evaluate(when, levels) == value


@pytest.mark.parametrize("when", ["", "(A", "A)", "A &", "A % B"])
def test_garbled_when_stops(when):
    with pytest.raises(BuildError):
        characterise.evaluate(when, {"A": 1})


# Netlist and area

def test_ports_in_netlist_order():
    assert characterise.ports(CASES / "bw_case.spice", "bw_case") == ["A", "Y", "VDD", "VSS"]


def test_missing_netlist_names_the_extraction(tmp_path):
    stops(["no extracted netlist", "signoff extract signoff/bulwarc.toml bw_case"],
          characterise.ports, tmp_path / "bw_case.spice", "bw_case")


def test_netlist_without_the_cell_stops():
    stops(["holds no .subckt bw_other"], characterise.ports, CASES / "bw_case.spice", "bw_other")


def test_ports_that_are_not_the_pins_stop(tmp_path):
    stops(["ports A Z VDD VSS are not the pins"], characterise.circuit, case_inverter(), TYPICAL,
          CASES / "bw_case.spice", ["A", "Z", "VDD", "VSS"])


def test_area_from_lef():
    assert characterise.area("bw_case", CASES) == pytest.approx(1.44 * 7.56)


def test_area_from_one_lef_of_every_macro():
    assert characterise.area("bw_case", CASES / "library.lef") == pytest.approx(1.44 * 7.56)
    assert characterise.area("bw_wide", CASES / "library.lef") == pytest.approx(2.88 * 7.56)
    stops(["no SIZE in MACRO bw_bare"], characterise.area, "bw_bare", CASES / "library.lef")
    stops(["no SIZE in MACRO bw_other"], characterise.area, "bw_other", CASES / "library.lef")


def test_lef_without_size_stops(tmp_path):
    shutil.copy(CASES / "no_size.lef", tmp_path / "bw_case.lef")
    stops(["no SIZE in MACRO bw_case"], characterise.area, "bw_case", tmp_path)


def test_missing_lef_stops(tmp_path):
    stops(["no LEF", "bw_case"], characterise.area, "bw_case", tmp_path)


# Decks

def test_ramp_lasts_slew_over_six_tenths(tmp_path):
    deck = timing(tmp_path, slew_index=6)
    source = re.search(r"(?m)^vin a 0 pwl\((.*)\)$", deck.text)[1].split()
    times = [int(word.rstrip("f")) for word in source[::2]]
    assert source[1::2] == ["0", "0", "1.2", "1.2", "0"]
    assert times[2] - times[1] == times[4] - times[3] == round(2.5074e-9 / 0.6 / 1e-15)


def test_deck_models_temperature_and_load(tmp_path):
    text = timing(tmp_path, SLOW, load_index=6).text
    assert re.search(r"(?m)^\.lib \S+/ihp-sg13g2/libs\.tech/ngspice/models/cornerMOSlv\.lib mos_ss$", text)
    assert re.search(r"(?m)^\.lib \S+/cornerMOShv\.lib mos_ss$", text)
    assert "\n.temp 125\n" in text
    assert "\nvvdd vdd 0 1.08\n" in text
    assert "\ncy y 0 2.4e-12\n" in text
    assert "\nxcell a y vdd vss bw_case\n" in text
    assert text.splitlines()[0].startswith("* bw_case A to Y at slow_1p08V_125C")


def model_lines(text):
    return re.findall(r"(?m)^\.lib \S+/ihp-sg13g2/libs\.tech/ngspice/models/(\S+) (\S+)$", text)


def test_deck_loads_the_resistor_corner(tmp_path):
    assert model_lines(timing(tmp_path).text) == [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                                                  ("cornerRES.lib", "res_typ")]
    assert ("cornerRES.lib", "res_wcs") in model_lines(timing(tmp_path, WORST).text)


def test_capacitor_corner_only_where_the_netlist_holds_one(tmp_path):
    netlist = tmp_path / "bw_case.spice"
    netlist.write_text((CASES / "bw_case.spice").read_text().replace(
        "Cw0 A VSS 1e-15", "X2 A VSS cap_cmim w=5u l=5u m=1"))
    found = model_lines("\n".join(characterise.models(WORST, netlist)))
    assert found[-1] == ("cornerCAP.lib", "cap_bcs")
    assert "cornerCAP.lib" not in [name for name, _ in model_lines("\n".join(characterise.models(WORST, CASES / "bw_case.spice")))]


@pytest.mark.parametrize("line, holds", [
    ("X2 A VSS cap_cmim w=5u l=5u m=1", True),
    ("X2 A VSS VSS cap_rfcmim w=5u l=5u wfeed=2u", True),
    ("* no cap_cmim here", False),
    ("X2 A VSS cap_cmim_other w=5u", False),
    ("Cw9 A VSS 1e-15", False),
])
def test_capacitor_devices_in_a_netlist(tmp_path, line, holds):
    netlist = tmp_path / "bw_case.spice"
    netlist.write_text(f".subckt bw_case A VSS\n{line}\n.ends bw_case\n")
    assert characterise.holds_capacitors(netlist) is holds


def test_header_names_the_model_sections():
    lines = characterise.header(WORST, ["bw_inv_8"]).splitlines()
    assert lines[2] == "ngspice on build/extracted/CELL.spice at 1.08 V and 125 C, with the kit's model sections"
    assert lines[3] == "mos_ss (cornerMOSlv.lib, cornerMOShv.lib) and res_wcs (cornerRES.lib)."
    lines = characterise.header(WORST, ["bw_inv_8", "bw_cap"], ["bw_cap"]).splitlines()
    assert lines[3] == ("mos_ss (cornerMOSlv.lib, cornerMOShv.lib), res_wcs (cornerRES.lib) "
                        "and cap_bcs (cornerCAP.lib) for bw_cap.")


def test_header_and_conditions_of_another_library():
    first = characterise.header(TYPICAL, ["sg13g2_inv_8"], library="kitbench",
                                command="python3 -m bulwarc.kitbench").splitlines()[0]
    assert first == "kitbench_typ_1p20V_25C: generated by bulwarc (python3 -m bulwarc.kitbench); do not edit."
    assert characterise.conditions(TYPICAL, library="kitbench").name == "kitbench_typ_1p20V_25C"
    assert characterise.conditions(TYPICAL).name == "bulwarc_typ_1p20V_25C"


def test_chosen_corners():
    assert [corner.name for corner in characterise.chosen_corners()] == [
        "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
    assert [corner.name for corner in characterise.chosen_corners(["fast_1p32V_m40C", "typ_1p20V_25C"])] == [
        "typ_1p20V_25C", "fast_1p32V_m40C"]
    stops(["no corner typ_1p30V_25C in signoff/bulwarc.limits.toml"], characterise.chosen_corners,
          ["typ_1p20V_25C", "typ_1p30V_25C"])


def test_header_tells_which_cells_charge_the_load_from_the_input():
    assert "charges the load" not in characterise.header(TYPICAL, ["bw_inv_8"])
    assert ("In bw_esd_sec the input charges the load through the cell"
            in characterise.header(TYPICAL, ["bw_inv_8", "bw_esd_sec"], passive=["bw_esd_sec"]))


def test_esd_deck_on_its_own_loads_and_window(tmp_path):
    deck = esd_timing(tmp_path, load_index=6)
    assert "\nccore core 0 3e-13\n" in deck.text
    assert "\nxcell pad core vdd vss bw_esd_sec\n" in deck.text
    ramp = round(0.0186e-9 / 0.6 / 1e-15) * 1e-15
    assert deck.figures["windows"] == pytest.approx((ramp + 2e-9 + 25e-9 / 1e-12 * 0.3e-12,) * 2)
    assert timing(tmp_path, load_index=6).figures["windows"][0] == pytest.approx(ramp + 2e-9 + 8e-9 / 1e-12 * 2.4e-12)


def test_deck_ends_on_a_whole_step(tmp_path):
    step, stop = re.search(r"(?m)^\.tran (\d+)f (\d+)f 0 (\d+)f$", timing(tmp_path).text).group(1, 2)
    assert int(stop) % int(step) == 0


def test_side_inputs_are_held(tmp_path):
    netlist = tmp_path / "bw_gate.spice"
    netlist.write_text(".subckt bw_gate A B Y VDD VSS\n.ends bw_gate\n")
    arc = characterise.arcs(gate("A&B"))[0]
    deck = characterise.timing_deck(gate("A&B"), TYPICAL, netlist, ["A", "B", "Y", "VDD", "VSS"], arc, 0, 0,
                                    tmp_path / "deck")
    assert "\nvb b 0 1.2\n" in deck.text


def test_spiceinit_loads_the_kit_models_on_one_thread():
    lines = characterise.spiceinit().splitlines()
    assert "set num_threads=1" in lines
    assert sum(line.startswith("osdi '") and line.endswith("psp103.osdi'") for line in lines) == 1
    assert lines[0].startswith("* generated by bulwarc.characterise")


def test_leakage_deck_hints_the_output(tmp_path):
    text = leakage_deck(tmp_path, {"A": 1}).text
    assert "\nva a 0 1.2\n" in text
    assert "\n.nodeset v(y)=0\n" in text
    assert "\nop\n" in text


# Time step bounds

@pytest.mark.parametrize("ramp, load, expected", [
    (20.2e-12, 1e-12, 1.01e-12),        # a twentieth of the ramp, just over the least step
    (19.8e-12, 1e-12, 1e-12),           # just under it
    (199e-12, 1e-12, 9.95e-12),         # just under the most
    (201e-12, 1e-12, 10e-12),           # just over it
    (1e-9, 0.79e-12, 9.9e-12),          # the load's step, just under the most
    (1e-9, 0.81e-12, 10e-12),           # just over it
    (100e-12, 0, 2e-12),                # the load's step is the smaller
    (30e-12, 0, 1.5e-12),               # the ramp's step is the smaller
])
def test_step(ramp, load, expected):
    assert characterise.step(ramp, load) == pytest.approx(expected)


# Measures from ngspice's output

def log(name):
    return (CASES / name).read_text()


def test_good_output_is_read(tmp_path):
    found = characterise.measures(timing(tmp_path), log("good_tran.log"))
    assert found["delay1"] == 1.411420e-11
    assert found["slew2"] == 8.276270e-12
    assert found["supply_current1"] == -3e-10
    assert len(found) == 14


# pytest.approx would take any two figures under 1e-12 as equal, so these compare relatively only
def test_edge_figures(tmp_path):
    deck = timing(tmp_path)
    figures = characterise.edge_figures(deck, characterise.measures(deck, log("good_tran.log")))
    window = deck.figures["windows"]
    assert set(figures) == {"fall", "rise"}
    assert figures["fall"]["delay"] == 1.411420e-11
    assert figures["rise"]["slew"] == 8.276270e-12
    # energy from VDD less the standing current, and less the load's CV2 on the rising output
    assert figures["fall"]["energy"] == pytest.approx(-1.2 * (6.01e-15 + 3e-10 * window[0]), rel=1e-9, abs=0)
    assert figures["rise"]["energy"] == pytest.approx(-1.2 * (-2.3e-14 + 2.8e-10 * window[1]) - 1e-15 * 1.44,
                                                      rel=1e-9, abs=0)
    assert figures["fall"]["charge"] == pytest.approx(2.9e-14 - 1e-11 * window[0], rel=1e-9, abs=0)
    assert figures["rise"]["charge"] == pytest.approx(2.91e-14 - 1.1e-11 * window[1], rel=1e-9, abs=0)


def test_esd_energy_keeps_the_load(tmp_path):
    # the input charges the load through the resistor, so VDD's energy is taken as it is
    deck = esd_timing(tmp_path)
    # the inverter's log with its levels swapped, since CORE rises on the first edge
    text = log("good_tran.log").replace("4.700000e-08", "LOW").replace("1.200000e+00", "4.700000e-08")
    figures = characterise.edge_figures(deck, characterise.measures(deck, text.replace("LOW", "1.200000e+00")))
    window = deck.figures["windows"]
    assert figures["rise"]["energy"] == pytest.approx(-1.2 * (6.01e-15 + 3e-10 * window[0]), rel=1e-9, abs=0)
    assert figures["fall"]["energy"] == pytest.approx(-1.2 * (-2.3e-14 + 2.8e-10 * window[1]), rel=1e-9, abs=0)


@pytest.mark.parametrize("name, words", [
    ("failed_measure.log", ["the measure slew2 failed"]),
    ("truncated.log", ["cut short", "supply_charge2"]),
    ("not_a_number.log", ["the measure delay2 is nan"]),
    ("timestep.log", ["Timestep too small"]),
])
def test_bad_output_stops_and_names_the_deck(tmp_path, name, words):
    deck = timing(tmp_path)
    stops([libfile.shown(deck.folder), *words], characterise.measures, deck, log(name))


def test_error_on_stderr_stops(tmp_path):
    stops(["unknown subckt"], characterise.measures, timing(tmp_path), log("good_tran.log"),
          log("unknown_subckt.err"))


def test_missing_output_stops(tmp_path):
    stops(["ngspice wrote no output"], characterise.measures, timing(tmp_path), None)


def test_repeated_measure_stops(tmp_path):
    text = log("good_tran.log").replace("level2 ", "level1              =  1.0\nlevel2 ")
    stops(["level1 is given twice"], characterise.measures, timing(tmp_path), text)


def test_unsettled_output_stops(tmp_path):
    deck = timing(tmp_path)
    stops(["output after edge 2 ends at 1.07 V"], characterise.edge_figures, deck,
          characterise.measures(deck, log("unsettled.log")))


@pytest.mark.parametrize("volts, level, ok", [
    (0.1199, 0, True), (0.1201, 0, False),
    (1.0801, 1, True), (1.0799, 1, False),
])
def test_settled_within_a_tenth_of_the_swing(volts, level, ok):
    if ok:
        characterise.settled("deck", "Y", volts, level, 1.2)
    else:
        stops(["deck: Y ends at", "more than 10% of the swing"], characterise.settled, "deck", "Y", volts, level, 1.2)


def test_leakage_from_the_operating_point(tmp_path):
    deck = leakage_deck(tmp_path, {"A": 1})
    # VDD and the input at 1.2 V both deliver
    assert characterise.leakage(deck, characterise.measures(deck, log("good_op.log"))) == pytest.approx(
        1.2 * 3.183083e-10 + 1.2 * 2.1e-10)


def test_input_at_zero_volts_adds_no_leakage(tmp_path):
    deck = leakage_deck(tmp_path, {"A": 0})
    found = {"supply_current": -3e-10, "input_current_a": -5e-9, "level_y": 1.2}
    assert characterise.leakage(deck, found) == pytest.approx(1.2 * 3e-10)


@pytest.mark.parametrize("current, ok", [(-1e-18, True), (0.0, False), (1e-18, False)])
def test_leakage_must_be_drawn(tmp_path, current, ok):
    deck = leakage_deck(tmp_path, {"A": 1})
    found = {"supply_current": current, "input_current_a": 0.0, "level_y": 0.0}
    if ok:
        assert characterise.leakage(deck, found) > 0
    else:
        stops(["the sources deliver"], characterise.leakage, deck, found)


def test_leakage_state_with_the_wrong_level_stops(tmp_path):
    deck = leakage_deck(tmp_path, {"A": 0})
    stops(["Y ends at 4.719e-08 V"], characterise.leakage, deck, characterise.measures(deck, log("good_op.log")))


@pytest.mark.parametrize("charges, ok", [
    ((1e-20, 2e-14), True), ((2e-14, 1e-20), True),
    ((0.0, 2e-14), False), ((2e-14, -1e-20), False),
])
def test_capacitance_must_be_positive(charges, ok):
    if ok:
        assert min(characterise.capacitances("deck", charges, 1.2)) > 0
    else:
        stops(["the input takes"], characterise.capacitances, "deck", charges, 1.2)


# ngspice itself

def test_one_grid_point_in_ngspice(tmp_path):
    deck = timing(tmp_path)
    found = characterise.run_all([deck], 1)[deck.folder]
    figures = characterise.edge_figures(deck, found)
    for edge in ("rise", "fall"):
        assert 3e-12 < figures[edge]["delay"] < 50e-12
        assert 2e-12 < figures[edge]["slew"] < 50e-12
    assert (deck.folder / ".spiceinit").is_file()
    rise, fall = characterise.capacitances("deck", (figures["fall"]["charge"], figures["rise"]["charge"]), 1.2)
    assert 1e-15 < rise < 10e-15 and 1e-15 < fall < 10e-15


def test_leakage_in_ngspice(tmp_path):
    decks = [leakage_deck(tmp_path / str(level), {"A": level}) for level in (0, 1)]
    found = characterise.run_all(decks, 2)
    for deck in decks:
        assert 1e-12 < characterise.leakage(deck, found[deck.folder]) < 1e-9


def test_ngspice_error_names_the_deck(tmp_path):
    deck = timing(tmp_path)
    deck.text = deck.text.replace("vss bw_case\n", "vss bw_missing\n")
    stops([libfile.shown(deck.folder)], characterise.run_all, [deck], 1)


def small(kind, loads):
    # The first and last slews, so that the library's max_transition stays at the last one
    whole = characterise.INDEXES[kind]
    grid = libfile.Grid(whole.grid.name, (whole.grid.slews[0], whole.grid.slews[-1]), loads)
    return characterise.INDEXES | {kind: dataclasses.replace(whole, grid=grid)}


def test_a_small_grid_into_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "INDEXES", small("logic", characterise.LOADS[:2]))
    one = characterise.plan(case_inverter(), TYPICAL, tmp_path / "runs", CASES)
    decks = [*one.timing.values(), *(deck for _, deck in one.leakage)]
    assert len(decks) == 6
    view = characterise.cell_view(one, characterise.run_all(decks, 2), CASES)
    group = libfile.library(characterise.conditions(TYPICAL), [view])
    path = libfile.write(tmp_path / "bulwarc_typ_1p20V_25C.lib", group, characterise.header(TYPICAL, ["bw_case"]))

    library = libfile.read(path)
    cell = library.cell("bw_case")
    assert set(view.leakage) == {"!A", "A"}
    timing_group = cell.get_group("pin", "Y").get_group("timing")
    assert timing_group["timing_sense"] == "negative_unate"
    delays = library.table(timing_group, "cell_fall", "bw_case")
    assert delays.slews / library.time == pytest.approx([0.0186, 2.5074])
    assert delays.loads / library.capacitance == pytest.approx([0.001, 0.1872])
    assert (delays.values[:, 1] > delays.values[:, 0]).all()
    # the inverter's edges stay well inside the library's max_transition
    assert cell.get_group("pin", "A")["max_transition"] == 2.5074
    assert path.read_text().startswith("/*\n * bulwarc_typ_1p20V_25C: generated by bulwarc")


def test_a_small_esd_grid_into_liberty(tmp_path, monkeypatch):
    loads = (esd_kind.LOADS[0], esd_kind.LOADS[5])
    monkeypatch.setattr(characterise, "INDEXES", small("esd", loads))
    one = characterise.plan(esd(), TYPICAL, tmp_path / "runs", CASES)
    decks = [*one.timing.values(), *(deck for _, deck in one.leakage)]
    view = characterise.cell_view(one, characterise.run_all(decks, 2), CASES)
    group = libfile.library(characterise.conditions(TYPICAL), [view])
    header = characterise.header(TYPICAL, ["bw_esd_sec"], passive=["bw_esd_sec"])
    path = libfile.write(tmp_path / "bulwarc_typ_1p20V_25C.lib", group, header)

    library = libfile.read(path)
    cell = library.cell("bw_esd_sec")
    assert set(view.leakage) == {"!PAD", "PAD"}
    core = cell.get_group("pin", "CORE")
    assert core["max_capacitance"] == pytest.approx(0.1872)
    timing_group = core.get_group("timing")
    assert timing_group["timing_sense"] == "positive_unate"
    delays = library.table(timing_group, "cell_rise", "bw_esd_sec")
    assert delays.loads / library.capacitance == pytest.approx([0.001, 0.1872])
    # about 0.69 times 1.6 kOhm times the load and the clamps' 50 fF
    assert 0.2e-9 < delays.values[0, 1] * library.time < 0.35e-9
    assert (delays.values[:, 1] > delays.values[:, 0]).all()

    # VDD takes the clamp's junction charge back as CORE rises and gives it again as CORE falls
    power = core.get_group("internal_power")
    rise, fall = (library.table(power, kind, "bw_esd_sec").values for kind in ("rise_power", "fall_power"))
    assert (rise < 0).all() and (fall > 0).all()
    assert np.abs(rise + fall).max() < 0.01 * fall.min()
    assert "In bw_esd_sec the input charges the load" in path.read_text()

    # CORE passes 2.5074 ns just short of the last slew, so PAD's limit lies a little under it
    limit, worst = libfile.output_slews(library, "bw_esd_sec")["PAD"]
    assert 2.3e-9 < limit < 2.5074e-9
    assert 2.5e-9 < worst <= 2.5074e-9


# Cells with inputs and no output: the load view

def antenna():
    return shipped("bw_antenna")


def netlist_with(tmp_path, *lines):
    path = tmp_path / "bw_antenna.spice"
    path.write_text("* case\n.subckt bw_antenna A VDD VSS\n" + "\n".join(lines) + "\n.ends bw_antenna\n")
    return path


@pytest.mark.parametrize("name, view", [("bw_antenna", "load"), ("bw_inv_8", "timed"), ("bw_tap", "physical")])
def test_view_of_each_kind(name, view):
    assert characterise.view(shipped(name)) == view


def test_holders_of_the_antenna_netlist():
    found = characterise.holders(CASES / "bw_antenna.spice", "bw_antenna")
    assert found == [characterise.Holder("x0", ("VSS", "A")), characterise.Holder("cw0", ("A", "VSS"), 5.6e-16),
                     characterise.Holder("cw1", ("VDD", "VSS"), 5.1e-16)]


@pytest.mark.parametrize("lines, says", [
    (["X0 VSS A dantenna l=1.68u w=1.2u", "X1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u"], "neither a kit diode nor a capacitor"),
    (["X0 VSS A dantenna l=1.68u w=1.2u", "Cw0 A VSS x5.6"], "no readable capacitance"),
    (["Cw0 A VSS 5.6e-16"], "holds no kit diode"),
])
def test_holders_stop_on_what_they_cannot_read(tmp_path, lines, says):
    stops([says], characterise.holders, netlist_with(tmp_path, *lines), "bw_antenna")


def test_holders_stop_without_the_subcircuit(tmp_path):
    stops(["holds no .subckt bw_antenna"], characterise.holders, CASES / "bw_case.spice", "bw_antenna")


def charge_output(rest, high):
    """Two `show d : charge` tables as ngspice prints them, three diodes a table."""
    def table(values):
        return ("\n Diode: Junction Diode model\n     device         d.xcell.x0.d3         d.xcell.x0.d2         "
                "d.xcell.x0.d1\n      model               dcorner                dperim                 darea\n"
                f"     charge  {'  '.join(values)}\n")
    return f"charges at rest\n{table(rest)}charges at vdd\n{table(high)}"


def charge_deck(tmp_path, netlist=CASES / "bw_antenna.spice"):
    return characterise.charge_deck(antenna(), TYPICAL, netlist, ["A", "VDD", "VSS"], "A", tmp_path / "charge")


def test_charge_deck_reads_two_operating_points(tmp_path):
    text = charge_deck(tmp_path).text
    assert "cornerDIO.lib dio_tt" in text
    assert "\nvin a 0 0\n.control\nop\necho charges at rest\nshow d : charge\nalter vin dc = 1.2\nop\n" in text
    assert ".tran" not in text


@pytest.mark.parametrize("high, charge", [
    # the diode's charge falls as reverse bias grows, so the input gives charge to it
    (("-0", "-1e-16", "-2e-15"), 2.1e-15 + 5.6e-16 * 1.2),
    (("-0", "-2e-15", "-1e-16"), 2.1e-15 + 5.6e-16 * 1.2),
    (("-0", "-1e-16", "-1e-15"), 1.1e-15 + 5.6e-16 * 1.2),
])
def test_input_charge_from_the_diodes_and_the_wiring(tmp_path, high, charge):
    deck = charge_deck(tmp_path)
    assert characterise.input_charge(deck, charge_output(("0", "0", "0"), high)) == pytest.approx(charge)


def test_input_charge_of_a_diode_with_its_anode_on_the_input(tmp_path):
    deck = charge_deck(tmp_path, netlist_with(tmp_path, "X0 A VSS dantenna l=1.68u w=1.2u"))
    assert characterise.input_charge(deck, charge_output(("0", "0", "0"), ("0", "1e-16", "2e-15"))) == pytest.approx(2.1e-15)


@pytest.mark.parametrize("output, says", [
    (charge_output(("0", "0", "0"), ("0", "0", "0")).split("charges at vdd")[0], "lacks the two tables"),
    (charge_output(("0", "0", "0"), ("0", "x", "0")), "is not a row of charges"),
    (charge_output(("0", "0", "0"), ("0", "0")), "does not fit its devices"),
    ("", "lacks the two tables"),
])
def test_input_charge_stops_on_a_garbled_output(tmp_path, output, says):
    stops([says], characterise.input_charge, charge_deck(tmp_path), output)


def test_input_charge_stops_when_a_diode_is_not_listed(tmp_path):
    deck = charge_deck(tmp_path, netlist_with(tmp_path, "X7 VSS A dantenna l=1.68u w=1.2u"))
    stops(["ngspice lists no diode of x7"], characterise.input_charge, deck, charge_output(("0",) * 3, ("0",) * 3))


def unbiased_deck(tmp_path):
    deck = characterise.leakage_deck(antenna(), TYPICAL, CASES / "bw_antenna.spice", ["A", "VDD", "VSS"], {"A": 0},
                                     tmp_path / "leakage")
    return deck


@pytest.mark.parametrize("current, unbiased, passes", [
    (0.0, True, True), (0.0, False, False), (1e-30, True, False), (-1e-12, False, True),
])
def test_leakage_of_a_state_with_no_bias(tmp_path, current, unbiased, passes):
    deck = unbiased_deck(tmp_path)
    found = {"supply_current": current, "input_current_a": 0.0}
    if passes:
        assert characterise.leakage(deck, found, unbiased) == pytest.approx(-1.2 * current)
    else:
        stops(["the sources deliver"], characterise.leakage, deck, found, unbiased)


def test_load_plan_stops_on_a_cell_with_an_output(tmp_path):
    stops(["takes a cell with inputs and no output function"], characterise.load_plan, case_inverter(), TYPICAL,
          tmp_path / "runs", CASES)


def test_antenna_into_liberty(tmp_path):
    one = characterise.load_plan(antenna(), TYPICAL, tmp_path / "runs", CASES)
    decks = [*one.charges.values(), *(deck for _, deck in one.leakage)]
    assert len(decks) == 3
    view = characterise.load_view(one, characterise.run_all(decks, 2), CASES)
    pin, = view.pins
    assert (pin.name, pin.direction, pin.timings) == ("A", "input", [])
    rise, fall = pin.capacitance
    assert rise == fall
    # the diode holds about 2.1 fC at 1.2 V, and the wiring 0.56 fF
    assert 2.2e-15 < rise < 2.4e-15
    assert view.leakage["!A"] == 0.0
    assert view.leakage["A"] == pytest.approx(1.2 * 88.6e-12, rel=0.01)
    group = libfile.library(characterise.conditions(TYPICAL), [view])
    header = characterise.header(TYPICAL, ["bw_antenna"], unloaded=["bw_antenna"], diodes=["bw_antenna"])
    path = libfile.write(tmp_path / "bulwarc_typ_1p20V_25C.lib", group, header)
    cell = libfile.read(path).cell("bw_antenna")
    assert not cell.get_group("pin", "A").get_groups("timing")
    assert "In bw_antenna no pin is an output, so there are no arcs." in path.read_text()
    assert "and dio_tt (cornerDIO.lib) for bw_antenna." in path.read_text()


# The 3.3 V clamp's supply

def test_clamp_stands_at_vddh_and_other_cells_at_vdd():
    clamp, tap = shipped("bw_clamp_gghv"), shipped("bw_tap")
    typical, slow, fast = characterise.corners()
    assert characterise.conditions(slow, [clamp, tap]).supplies == {"VDDH": 3.0}
    assert characterise.conditions(fast, [tap]).supplies == {}
    assert characterise.physical_view(clamp, ROOT / "lef").power == "VDDH"
    assert characterise.physical_view(tap, ROOT / "lef").power == "VDD"
    assert "The VDD pin of bw_clamp_gghv stands at VDDH (3.6 V at this corner)" in \
        characterise.header(fast, ["bw_clamp_gghv"], raised=[("bw_clamp_gghv", "VDDH")])
