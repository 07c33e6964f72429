import copy
import functools
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError, second, spec
from bulwarc.kitcheck import pdk_root
from bulwarc.spec import Device, Pin, Spec

CASES = ROOT / "tests" / "cases" / "second"
LIBERTY = Path(str(second.LIBERTY).format(corner=second.TYPICAL))
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

LOW = (("A", 0), ("Y", 1))
HIGH = (("A", 1), ("Y", 0))


@functools.cache
def worked(cell, sources=second.LEAKAGE_SOURCES):
    extracted = Path(str(second.EXTRACTED).format(cell=cell))
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: run `signoff extract signoff/bulwarc.toml {cell}` first")
    one = spec.load(ROOT / "cells" / f"{cell}.yaml")
    return second.hand(one, second.corner(second.TYPICAL), extracted).figures(sources)


def stated(cell):
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} is missing: the characteriser writes it in the build, so build before testing")
    return second.read_liberty(LIBERTY, cell, list(worked(cell).leakage))


def failed(rows):
    return [(row.figure, row.hand, row.stated, row.low, row.high) for row in rows if not row.ok]


# Hand figures against our Liberty

@pytest.mark.parametrize("cell", second.CELLS)
@pytest.mark.parametrize("kind", ["capacitance", "leakage", "energy"])
def test_liberty_agrees_with_hand(cell, kind):
    rows = [row for row in second.compare(cell, worked(cell), stated(cell)) if row.kind == kind]
    assert rows
    assert not failed(rows)


def fault(figures, kind):
    planted = copy.deepcopy(figures)
    if kind == "double capacitance":
        for keys in planted.capacitance.values():
            for key in keys:
                keys[key] *= 2
    elif kind == "double leakage":
        for key in planted.leakage:
            planted.leakage[key] *= 2
    elif kind == "swap states":
        one, other = planted.leakage
        planted.leakage[one], planted.leakage[other] = planted.leakage[other], planted.leakage[one]
    elif kind == "double energy":
        for edges in planted.energy.values():
            edges["rise"] *= 2
            edges["fall"] *= 2
    elif kind == "swap edges":
        for edges in planted.energy.values():
            edges["rise"], edges["fall"] = edges["fall"], edges["rise"]
    return planted


@pytest.mark.parametrize("cell", second.CELLS)
@pytest.mark.parametrize("kind", ["double capacitance", "double leakage", "swap states", "double energy", "swap edges"])
def test_liberty_with_a_planted_fault_fails(cell, kind):
    assert failed(second.compare(cell, worked(cell), fault(stated(cell), kind)))


def test_hand_inverter_near_the_kits():
    # The kit's sg13g2_inv_8 is smaller than ours, so this only catches a slip of 2 in the hand code.
    # Its leakage holds the gate leakage that the input feeds.
    kit = second.read_liberty(pdk_root() / KIT_LIBERTY, "sg13g2_inv_8", [LOW, HIGH])
    ours = worked("bw_inv_8", "all")
    assert 0.75 < kit.capacitance["A"]["capacitance"] / ours.capacitance["A"] < 1.33
    for key in (LOW, HIGH):
        assert 0.75 < kit.leakage[key] / ours.leakage[key] < 1.33


# Comparison against planted figures

HAND = second.Figures({"A": 20e-15}, {LOW: 300e-12, HIGH: 600e-12}, {("A", "Y"): {"rise": 30e-15, "fall": -4e-15}})


def planted(capacitance=20e-15, low=300e-12, high=600e-12, rise=30e-15, fall=-4e-15):
    return second.Figures({"A": {"capacitance": capacitance}}, {LOW: low, HIGH: high},
                          {("A", "Y"): {"rise": rise, "fall": fall}})


def rows_of(kind, hand=HAND, **values):
    return {row.figure: row for row in second.compare("bw_case", hand, planted(**values)) if row.kind == kind}


def test_planted_figures_equal_to_hand_pass():
    assert not failed(second.compare("bw_case", HAND, planted()))


@pytest.mark.parametrize("scale, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_capacitance_bound(scale, ok):
    assert rows_of("capacitance", capacitance=20e-15 * scale)["capacitance A"].ok is ok


@pytest.mark.parametrize("scale, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
@pytest.mark.parametrize("state", ["low", "high"])
def test_leakage_bound(state, scale, ok):
    value = {"low": 300e-12, "high": 600e-12}[state] * scale
    found = rows_of("leakage", **{state: value})
    name = "leakage " + second.state_text(LOW if state == "low" else HIGH)
    assert found[name].ok is ok
    assert all(row.ok for figure, row in found.items() if figure != name)


@pytest.mark.parametrize("hand_low, hand_high", [(300e-12, 600e-12), (600e-12, 300e-12)])
def test_swapped_leakage_states_fail(hand_low, hand_high):
    hand = second.Figures({"A": 20e-15}, {LOW: hand_low, HIGH: hand_high}, HAND.energy)
    assert not failed(second.compare("bw_case", hand, planted(low=hand_low, high=hand_high)))
    swapped = second.compare("bw_case", hand, planted(low=hand_high, high=hand_low))
    assert {row.figure for row in swapped if not row.ok} == {"leakage !A&Y", "leakage A&!Y"}


@pytest.mark.parametrize("hand_low, hand_high", [(500e-12, 530e-12), (530e-12, 500e-12)])
def test_leakage_states_too_close_for_a_swap_stop(hand_low, hand_high):
    hand = second.Figures({"A": 20e-15}, {LOW: hand_low, HIGH: hand_high}, HAND.energy)
    with pytest.raises(BuildError, match="too little for the 0.9 to 1.1 bound to see a swap"):
        second.compare("bw_case", hand, planted(low=hand_low, high=hand_high))


SUM = "energy A to Y, rise plus fall"
DIFFERENCE = "energy A to Y, rise less fall"


@pytest.mark.parametrize("scale, ok", [(1.249, True), (1.251, False), (0.601, True), (0.599, False)])
def test_energy_sum_bound(scale, ok):
    # rise and fall scaled together keep the difference's share of the sum
    found = rows_of("energy", rise=30e-15 * scale, fall=-4e-15 * scale)
    assert found[SUM].ok is ok


@pytest.mark.parametrize("shift, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_energy_difference_bound(shift, ok):
    # the window is a tenth of the hand sum (2.6 fJ); half the shift goes to each edge
    step = shift * 0.1 * 26e-15 / 2
    found = rows_of("energy", rise=30e-15 + step, fall=-4e-15 - step)
    assert found[SUM].ok
    assert found[DIFFERENCE].ok is ok


@pytest.mark.parametrize("rise, fall", [(30e-15, -4e-15), (26e-15, 40e-15)])
def test_swapped_energy_edges_fail(rise, fall):
    hand = second.Figures({"A": 20e-15}, HAND.leakage, {("A", "Y"): {"rise": rise, "fall": fall}})
    assert not failed(second.compare("bw_case", hand, planted(rise=rise, fall=fall)))
    swapped = {row.figure: row for row in second.compare("bw_case", hand, planted(rise=fall, fall=rise))}
    assert swapped[SUM].ok and not swapped[DIFFERENCE].ok


@pytest.mark.parametrize("rise, fall", [(20e-15, 18e-15), (18e-15, 20e-15)])
def test_energy_edges_too_close_for_a_swap_stop(rise, fall):
    hand = second.Figures({"A": 20e-15}, HAND.leakage, {("A", "Y"): {"rise": rise, "fall": fall}})
    with pytest.raises(BuildError, match="differ by too little"):
        second.compare("bw_case", hand, planted(rise=rise, fall=fall))


def test_energy_factor_of_two_fails():
    assert not rows_of("energy", rise=60e-15, fall=-8e-15)[SUM].ok
    assert not rows_of("energy", rise=15e-15, fall=-2e-15)[SUM].ok


def test_hand_of_zero_cannot_be_compared():
    hand = second.Figures({"A": 0.0}, HAND.leakage, HAND.energy)
    with pytest.raises(BuildError, match="no ratio can be taken"):
        second.compare("bw_case", hand, planted())


def test_missing_stated_figure_stops():
    given = planted()
    del given.leakage[HIGH]
    with pytest.raises(BuildError, match="states no leakage for A&!Y"):
        second.compare("bw_case", HAND, given)


# Accounting, on devices that hold no charge and linear capacitors

def inverter():
    pins = [Pin("A", "input"), Pin("Y", "output", function="!A"),
            Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground")]
    devices = [Device("MN", "sg13_lv_nmos", {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"}, {"w": 1.0, "l": 0.13, "nf": 1}),
               Device("MP", "sg13_lv_pmos", {"d": "Y", "g": "A", "s": "VDD", "b": "VDD"}, {"w": 2.0, "l": 0.13, "nf": 1})]
    return Spec(Path("bw_case.yaml"), "bw_case", "logic", 7, pins, [], devices)


def bare(size, currents=None):
    zero = dict.fromkeys(second.TERMINALS, 0.0)
    flows = currents or {}
    return second.DeviceFigures(size, {state: dict(zero) for state in ("rest", "off", "on")},
                                {state: flows.get(state, dict(zero)) for state in ("rest", "off", "on")})


def test_energy_and_capacitance_of_capacitors_alone():
    one = inverter()
    sizes = [second.size_of(device) for device in one.devices]
    capacitors = [("Y", "VSS", 1e-15), ("Y", "VDD", 2e-15), ("A", "VDD", 3e-15), ("A", "Y", 4e-15), ("A", "VSS", 5e-15)]
    worked_out = second.Hand(one, 1.2, {size: bare(size) for size in sizes}, capacitors)
    energy = worked_out.energy("Y")
    # rising Y: VDD charges Y's capacitors to VSS and A, and refills A's to VDD as A falls
    assert energy["rise"] == pytest.approx(1.44 * (1 + 2 * 4 + 3) * 1e-15)
    # falling Y: VDD charges Y's capacitor to VDD and takes back A's as A rises
    assert energy["fall"] == pytest.approx(1.44 * (2 - 3) * 1e-15)
    assert worked_out.capacitance("A") == pytest.approx((3 + 2 * 4 + 5) * 1e-15)


def test_leakage_by_source():
    one = inverter()
    nmos, pmos = (second.size_of(device) for device in one.devices)
    # NMOS on with 100 pA of gate current, PMOS off with 50 pA from source to drain
    devices = {nmos: bare(nmos, {"on": {"d": -50e-12, "g": 100e-12, "s": -50e-12, "b": 0.0},
                                 "off": {"d": 20e-12, "g": 0.0, "s": -20e-12, "b": 0.0}}),
               pmos: bare(pmos, {"off": {"d": -50e-12, "g": 0.0, "s": 50e-12, "b": 0.0},
                                 "on": {"d": 0.0, "g": -30e-12, "s": 30e-12, "b": 0.0}})}
    worked_out = second.Hand(one, 1.2, devices, [])
    high, = [levels for levels in worked_out.states() if levels["A"] == 1]
    low, = [levels for levels in worked_out.states() if levels["A"] == 0]
    assert worked_out.leakage(high) == pytest.approx(1.2 * 150e-12)
    assert worked_out.leakage(high, "supplies") == pytest.approx(1.2 * 50e-12)
    assert worked_out.leakage(low) == pytest.approx(1.2 * 50e-12)
    assert worked_out.leakage(low, "supplies") == pytest.approx(1.2 * 50e-12)
    with pytest.raises(BuildError, match="not 'inputs'"):
        worked_out.leakage(low, "inputs")


# Static states

def test_buffer_states():
    one = spec.load(ROOT / "cells" / "bw_buf_8.yaml")
    assert [(levels["A"], levels["n1"], levels["X"]) for levels in map(lambda inputs: second.solve(one, inputs),
                                                                        second.input_states(one))] == [(0, 1, 0), (1, 0, 1)]


def test_floating_net_stops():
    one = inverter()
    one.devices = one.devices[:1]
    with pytest.raises(BuildError, match="Y floats with A=0"):
        second.solve(one, {"A": 0})


def test_net_driven_both_ways_stops():
    one = inverter()
    one.devices[1].terminals["g"] = "VSS"
    with pytest.raises(BuildError, match="Y is driven to both rails with A=1"):
        second.solve(one, {"A": 1})


# Liberty reading

def test_liberty_case_in_si_units():
    figures = second.read_liberty(CASES / "bw_inv_8.lib", "bw_inv_8", [LOW, HIGH])
    assert figures.capacitance["A"] == pytest.approx({"capacitance": 24.35e-15, "rise_capacitance": 24.4e-15,
                                                      "fall_capacitance": 24.3e-15})
    assert figures.leakage == pytest.approx({LOW: 341.3e-12, HIGH: 606.5e-12})
    assert figures.energy["A", "Y"] == pytest.approx({"rise": 29.0e-15, "fall": -6.0e-15})
    # the template is written load first, and the point is its fastest slew and lightest load
    assert figures.point == pytest.approx((10e-12, 1e-15))


def variant(tmp_path, old, new):
    text = (CASES / "bw_inv_8.lib").read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('when : "A&!Y";', 'when : "A&Y";', "when A&Y meets no static state"),
    ('when : "A&!Y";', 'when : "!A";', "two leakage_power groups hold the state !A&Y"),
    ('when : "A&!Y";', 'when : "A&!Q";', "Q is not a pin of the cell"),
    ('when : "A&!Y";', 'when : "A&";', "cannot read it"),
    ('capacitance : 0.02435;', '', "input A states no capacitance"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1pV";', "is not a unit of W"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (pf);", "capacitive_load_unit is missing"),
    ("variable_2 : input_transition_time;", "variable_2 : input_voltage;", "are not a slew and a load"),
    (', "-0.0058, -0.0064, -0.0070"', '', "do not fill the 3 by 3 index"),
    ('"-0.0058, -0.0064, -0.0070"', '"-0.0058, -0.0064"', "3 rows of 2/3 entries, which do not fill the 3 by 3 index"),
    ("cell (bw_inv_8)", "cell (bw_inv_4)", "no cell bw_inv_8"),
])
def test_liberty_faults_stop(tmp_path, old, new, message):
    with pytest.raises(BuildError, match=message):
        second.read_liberty(variant(tmp_path, old, new), "bw_inv_8", [LOW, HIGH])


def test_liberty_without_states_stops(tmp_path):
    text = (CASES / "bw_inv_8.lib").read_text()
    start = text.index("    leakage_power ()")
    end = text.index("    pin (Y)")
    path = tmp_path / "case.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(BuildError, match="no leakage_power group by state"):
        second.read_liberty(path, "bw_inv_8", [LOW, HIGH])


def test_garbled_liberty_stops(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text((CASES / "bw_inv_8.lib").read_text().rsplit("}", 2)[0])
    with pytest.raises(BuildError, match="not readable Liberty"):
        second.read_liberty(path, "bw_inv_8", [LOW, HIGH])


def test_missing_liberty_stops(tmp_path):
    with pytest.raises(BuildError, match="the Liberty file does not exist"):
        second.read_liberty(tmp_path / "none.lib", "bw_inv_8", [LOW, HIGH])


# Extracted wiring

def test_unlabelled_inner_net_is_found():
    one = spec.load(ROOT / "cells" / "bw_buf_8.yaml")
    capacitors = second.wiring(CASES / "bw_buf_8_unlabelled.spice", one)
    assert ("A", "n1", 4.9401e-16) in capacitors
    assert ("X", "n1", 5.7283e-16) in capacitors


def extracted_variant(tmp_path, old, new):
    text = (CASES / "bw_inv_8.spice").read_text()
    assert old in text
    path = tmp_path / "bw_inv_8.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("Cw2 A Y 5.5015e-16", "R0 A Y 10", "a line that the wiring reader does not know: 'R0 A Y 10'"),
    ("Cw2 A Y 5.5015e-16", "Cw2 A Y 5..5f", "no readable capacitance"),
    ("Cw2 A Y 5.5015e-16", "Cw2 A Q 5.5015e-16", "ends on Q, which no device or port has"),
    ("w=1.48u l=0.13u", "w=1.40u l=0.13u", "is 5.84 um wide in the extraction and 5.92 um in the spec"),
    (".subckt bw_inv_8 A Y VDD VSS", ".subckt bw_inv_8 A Z VDD VSS", "are not the spec's pins"),
    (".subckt bw_inv_8", ".subckt bw_inv_4", "holds no subcircuit bw_inv_8"),
])
def test_extraction_faults_stop(tmp_path, old, new, message):
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml")
    with pytest.raises(BuildError, match=message):
        second.wiring(extracted_variant(tmp_path, old, new), one)


def test_missing_extraction_stops(tmp_path):
    one = spec.load(ROOT / "cells" / "bw_inv_8.yaml")
    with pytest.raises(BuildError, match="the extracted netlist does not exist"):
        second.wiring(tmp_path / "bw_inv_8.spice", one)


# One-device runs

NMOS = second.Size("sg13_lv_nmos", 1.48, 0.13, 4)


def test_one_device_run(tmp_path):
    found = second.device_figures(NMOS, second.corner(second.TYPICAL), tmp_path)
    folder = tmp_path / second.TYPICAL / NMOS.label
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert "pre_layout=0" in (folder / "deck.sp").read_text()
    # an off NMOS takes its current at the drain, an on NMOS at the gate; gate charge rises as it turns on
    assert found.current["off"]["d"] > 0 and found.current["on"]["g"] > 0
    assert found.charge["on"]["g"] > 0 > found.charge["off"]["g"]


def test_missing_ngspice_stops(tmp_path):
    with pytest.raises(BuildError, match="ngspice is not installed"):
        second.device_figures(NMOS, second.corner(second.TYPICAL), tmp_path, ngspice=str(tmp_path / "ngspice"))


def test_missing_measurement_stops():
    text = "\n".join(f"{kind}_{state}_{t} = 1e-15" for kind in ("i", "q") for state in ("off", "on")
                     for t in second.TERMINALS if f"{kind}_{state}_{t}" != "q_on_b")
    with pytest.raises(BuildError, match="ngspice gave no q_on_b"):
        second.read_log(text, NMOS, "deck.log")


def test_charges_that_do_not_add_up_stop():
    text = "\n".join(f"{kind}_{state}_{t} = 1e-15" for kind in ("i", "q") for state in ("off", "on")
                     for t in second.TERMINALS)
    with pytest.raises(BuildError, match="do not add up to zero"):
        second.read_log(text, NMOS, "deck.log")


def test_unknown_corner_stops():
    with pytest.raises(BuildError, match="no corner named nocorner"):
        second.corner("nocorner")


def test_wrong_kit_stops(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text(second.LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    monkeypatch.setattr(second, "LIMITS", limits)
    with pytest.raises(BuildError, match="nokit/libs.tech/ngspice/models: the kit's ngspice models do not exist"):
        second.device_figures(NMOS, second.corner(second.TYPICAL), tmp_path)
