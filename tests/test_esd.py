import functools
import os
import re
import subprocess
import tomllib

import pytest
import yaml

from bulwarc import ROOT, BuildError, esd, hand

CASES = ROOT / "tests" / "cases" / "esd"
CONFIG = CASES / "benches.toml"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"

NAMES = {
    "esd_sec_leak": ["i_na", "i_pad_na", "i_vdd_na", "i_vss_na"],
    "esd_sec_pulse": ["vcore_max_v", "vcore_min_v", "i_high_ma", "i_low_ma"],
}

# A factor of 2 either way, or a figure of the wrong sign, falls outside.
LOW, HIGH = 0.7, 1.4


def agrees(bench, hand):
    return LOW <= bench / hand <= HIGH


# Bench runs and hand figures

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    """A folder of this session's own, so that two test runs at once never share a run folder."""
    return tmp_path_factory.mktemp("esd")


@functools.cache
def bench(work, name, corner_name, temp=None, vdd=None):
    # Supply and temperature are always given, so that the rows' own sweeps run exactly one point.
    where = esd.corner(corner_name, temp, vdd)
    out = work / f"{name}_{corner_name}_{where.vdd:g}V_{where.temp:g}C"
    log, _ = hand.sim_log(CONFIG, name, corner_name, out, at=[("vdd", where.vdd), ("temp", where.temp)])
    return esd.read_log(log, NAMES[name])


@functools.cache
def hand_leakage(work, corner_name, temp=None, vdd=None):
    return esd.hand_leakage(esd.corner(corner_name, temp, vdd), run_root=work / "hand")


@functools.cache
def hand_pulse(work, corner_name):
    return esd.hand_pulse(esd.corner(corner_name), run_root=work / "hand")


def figures(work, kind, corner_name, temp=None, vdd=None):
    """(bench, hand) of one figure; the pulse figures are the clamp's drop past its rail."""
    if kind == "leakage":
        return (bench(work, "esd_sec_leak", corner_name, temp, vdd)["i_na"],
                hand_leakage(work, corner_name, temp, vdd).i_na)
    values, hand = bench(work, "esd_sec_pulse", corner_name), hand_pulse(work, corner_name)
    rail = esd.corner(corner_name).vdd
    return {
        "high drop": (values["vcore_max_v"] - rail, hand["high"].drop),
        "low drop": (0 - values["vcore_min_v"], hand["low"].drop),
        "high current": (values["i_high_ma"], hand["high"].current * 1e3),
        "low current": (-values["i_low_ma"], hand["low"].current * 1e3),
    }[kind]


# The leakage points are the rows' worst (slow corner at 1.32 V, and the fast process at 125 C and
# 1.32 V) and one below a corner's own supply. The pulse rows run at each corner's own supply.
CHOSEN = [
    ("leakage", SLOW, None, 1.32),
    ("leakage", FAST, esd.HOT, 1.32),
    ("leakage", FAST, esd.HOT, 1.2),
    ("high drop", FAST, None, None),
    ("low drop", TYPICAL, None, None),
    ("high current", TYPICAL, None, None),
    ("low current", TYPICAL, None, None),
]


@pytest.mark.parametrize("kind, corner_name, temp, vdd", CHOSEN)
def test_bench_agrees_with_hand(work, kind, corner_name, temp, vdd):
    measured, hand = figures(work, kind, corner_name, temp, vdd)
    assert agrees(measured, hand), f"bench {measured:.4g}, hand {hand:.4g}"


def planted(work, kind, corner_name, temp, vdd, fault):
    measured, _ = figures(work, kind, corner_name, temp, vdd)
    if fault == "doubled":
        return measured * 2
    if fault == "halved":
        return measured / 2
    if kind == "leakage":
        # the least current in place of the largest
        values = bench(work, "esd_sec_leak", corner_name, temp, vdd)
        return min(values[name] for name in ("i_pad_na", "i_vdd_na", "i_vss_na"))
    return -measured


@pytest.mark.parametrize("kind, corner_name, temp, vdd", CHOSEN)
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_band_catches_planted_bench_fault(work, kind, corner_name, temp, vdd, fault):
    _, hand = figures(work, kind, corner_name, temp, vdd)
    assert not agrees(planted(work, kind, corner_name, temp, vdd, fault), hand)


# Supplies of the leakage rows

def test_supplies_are_the_locked_rows():
    rows = {row["name"]: row for row in tomllib.loads(esd.LIMITS.read_text())["spec"]}
    assert rows["esd_sec_leak"]["at"] == {"vdd": list(esd.SUPPLIES)}
    assert rows["esd_sec_leak_hot"]["at"] == {"temp": [esd.HOT], "vdd": list(esd.SUPPLIES)}


def test_corner_takes_another_supply():
    where = esd.corner(SLOW, vdd=1.32)
    assert (where.vdd, where.temp, where.process) == (1.32, 125.0, "ss")
    assert where.label == "slow_1p08V_125C at 1.32 V"
    hot = esd.corner(FAST, esd.HOT, 1.2)
    assert hot.folder == "fast_1p32V_m40C_125C_1.2V"
    assert esd.corner(FAST, vdd=1.32).folder == FAST


@pytest.mark.parametrize("nmos", [True, False])
def test_finger_deck_follows_the_supply(nmos):
    device = esd.parts(esd.load_spec()).nmos if nmos else esd.parts(esd.load_spec()).pmos
    deck = esd.finger_deck(esd.finger(device), esd.corner(SLOW, vdd=1.32), esd.kit_root())
    rail, other = ("0", "1.32") if nmos else ("1.32", "0")
    assert f"vrail rail 0 {rail}\n" in deck
    assert f"voff_d off_d 0 {other}\n" in deck
    assert "1.08" not in deck


@pytest.mark.parametrize("vdd, says", [(0, "not positive"), (-1.2, "not positive"), (float("nan"), "not a number"),
                                       ("1.3x2", "not a number")])
def test_corner_stops_on_a_bad_supply(vdd, says):
    with pytest.raises(BuildError, match=says):
        esd.corner(SLOW, vdd=vdd)


def test_corner_stops_on_an_unknown_name():
    with pytest.raises(BuildError, match="no corner named no_such_corner"):
        esd.corner("no_such_corner", vdd=1.2)


# The resistor

def resistor_run(tmp_path, where):
    """Ohms of a lone rppd of the spec's size from ngspice, at a small current."""
    root = esd.kit_root()
    resistor = esd.parts(esd.load_spec()).resistor
    (tmp_path / ".spiceinit").write_text(esd.spiceinit(root))
    deck = "\n".join([
        "* lone rppd",
        f".lib {root / esd.MODELS / 'cornerRES.lib'} res_{where.res}",
        f".temp {where.temp:g}",
        f"xr a 0 0 rppd w={resistor.sizes['w']:g}u l={resistor.sizes['l']:g}u b=0 m=1",
        "va a 0 0.1",
        ".control", "op", "let ohms = -0.1 / i(va)", "print ohms", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
                               "SPICE_USERINIT_DIR": str(tmp_path)})
    found = re.search(r"(?m)^ohms\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout + done.stderr
    return float(found[1])


@pytest.mark.parametrize("corner_name, temp", [(TYPICAL, None), (SLOW, None), (FAST, None), (TYPICAL, esd.HOT)])
def test_hand_resistance_matches_a_lone_rppd(tmp_path, corner_name, temp):
    where = esd.corner(corner_name, temp)
    hand = esd.resistance(esd.parts(esd.load_spec()).resistor, where, esd.kit_root())
    assert hand == pytest.approx(resistor_run(tmp_path, where), rel=0.005)


def kit_copy(tmp_path, edit):
    """The kit's two resistor model files in a folder of the same shape, with edit applied to their text."""
    models = tmp_path / esd.MODELS
    models.mkdir(parents=True)
    for name in ("cornerRES.lib", "resistors_mod.lib"):
        text = (esd.kit_root() / esd.MODELS / name).read_text()
        (models / name).write_text(edit(name, text))
    return tmp_path


@pytest.mark.parametrize("edit, says", [
    (lambda name, text: text.replace("rsh_rppd  = 260.0", "rsh_rppd  = 2x0"), "rsh_rppd"),
    (lambda name, text: text.replace("rzspec", "rzspek"), "rzspec"),
    (lambda name, text: text.replace("tc1rc", "tc1rx"), "tc1rc"),
    (lambda name, text: text.replace(".model res_rppd", ".model res_rpx"), "model card"),
    (lambda name, text: text.replace(".LIB res_typ\n", ".LIB res_typo\n"), "res_typ"),
])
def test_rppd_reader_stops_on_garbled_models(tmp_path, edit, says):
    with pytest.raises(BuildError, match=says):
        esd.rppd("typ", kit_copy(tmp_path, edit))


def test_rppd_reader_stops_on_missing_file(tmp_path):
    root = kit_copy(tmp_path, lambda name, text: text)
    (root / esd.MODELS / "resistors_mod.lib").unlink()
    with pytest.raises(BuildError, match="missing"):
        esd.rppd("typ", root)


def doubled_spec(tmp_path):
    data = yaml.safe_load(esd.SPEC.read_text())
    for device in data["devices"]:
        if device["device"] == "rppd":
            device["l"] = 2 * device["l"]
    path = tmp_path / esd.SPEC.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return esd.load_spec(path)


def test_rppd_length_moves_hand_current(work, tmp_path):
    before = hand_pulse(work, TYPICAL)
    after = esd.hand_pulse(esd.corner(TYPICAL), doubled_spec(tmp_path), run_root=tmp_path / "hand")
    for side in ("high", "low"):
        assert 1.8 < after[side].ohms / before[side].ohms < 2.0
        assert 1.6 < before[side].current / after[side].current < 2.1


def test_extracted_rppd_length_moves_hand_current(work, tmp_path):
    before = hand_pulse(work, TYPICAL)
    after = esd.hand_pulse(esd.corner(TYPICAL), netlist=CASES / "extracted_l12.spice", run_root=tmp_path)
    assert esd.extracted_resistor(CASES / "extracted_l12.spice") == (1.0, 12.0)
    assert 1.6 < before["high"].current / after["high"].current < 2.1


@pytest.mark.parametrize("case, says", [
    ("extracted_two_rppd.spice", "2 rppd instances"),
    ("extracted_garbled.spice", "no readable w and l"),
    ("no_such.spice", "no netlist"),
    ("pulse_good.log", "no .subckt"),
])
def test_extracted_resistor_stops(case, says):
    with pytest.raises(BuildError, match=says):
        esd.extracted_resistor(CASES / case)


# The cell's parts

def spec_with(tmp_path, change):
    data = yaml.safe_load(esd.SPEC.read_text())
    change(data["devices"])
    path = tmp_path / esd.SPEC.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return esd.load_spec(path)


def second_nmos(devices):
    twin = dict(next(device for device in devices if device["device"] == "sg13_lv_nmos"))
    devices.append(twin | {"name": "MN2"})


def pmos_gate_on(devices):
    next(device for device in devices if device["device"] == "sg13_lv_pmos")["g"] = "VSS"


@pytest.mark.parametrize("change, says", [(second_nmos, "2 devices are an NMOS"), (pmos_gate_on, "0 devices are a PMOS")])
def test_parts_stop_on_other_wiring(tmp_path, change, says):
    with pytest.raises(BuildError, match=says):
        esd.parts(spec_with(tmp_path, change))


# Worst of the two off currents

@pytest.mark.parametrize("currents", [{"MN": 2e-9, "MP": 5e-9}, {"MN": 5e-9, "MP": 2e-9}])
def test_largest_takes_the_larger_in_either_order(currents):
    assert esd.largest(currents) == 5e-9


@pytest.mark.parametrize("currents", [{}, {"MN": -1e-9, "MP": 2e-9}, {"MN": float("nan"), "MP": 2e-9}])
def test_largest_stops_on_bad_currents(currents):
    with pytest.raises(BuildError):
        esd.largest(currents)


# Load line against the clamp sweep

def linear(ohms_per_finger, end, step=0.01):
    return [(index * step, index * step / ohms_per_finger) for index in range(round(end / step) + 1)]


def test_meeting_solves_a_linear_clamp():
    # ten fingers of 1 kohm are 100 ohm, against 50 + 850 ohm: the drop is a tenth of the headroom
    drop, current = esd.meeting(linear(1000.0, 2.5), 10, 10.0, 850.0)
    assert drop == pytest.approx(1.0, rel=1e-6)
    assert current == pytest.approx(0.01, rel=1e-6)


def test_meeting_holds_a_sweep_that_just_reaches_the_line():
    drop, _ = esd.meeting(linear(1000.0, 1.0), 10, 10.0, 850.0)
    assert drop == pytest.approx(1.0, rel=1e-6)


def test_meeting_stops_on_a_sweep_just_short_of_the_line():
    with pytest.raises(BuildError, match="short of the load line"):
        esd.meeting(linear(1000.0, 0.99), 10, 10.0, 850.0)


def test_meeting_stops_on_a_sweep_above_the_line():
    with pytest.raises(BuildError, match="starts above"):
        esd.meeting([(0.0, 1.0), (0.01, 2.0)], 10, 10.0, 850.0)


# Bench output

def test_reader_gives_every_value():
    values = esd.read_log(CASES / "pulse_good.log", NAMES["esd_sec_pulse"])
    assert values == {"vcore_max_v": 2.079681, "vcore_min_v": -0.7903503, "i_high_ma": 4.764073, "i_low_ma": -5.538805}


@pytest.mark.parametrize("case, says", [
    ("pulse_missing.log", "no value for vcore_min_v"),
    ("pulse_garbled.log", "gives vcore_max_v no number"),
    ("pulse_no_step.log", "ran no step"),
    ("pulse_no_analysis.log", "ran no step"),
    ("pulse_failed.log", "the measure vcore_min_v failed"),
    ("pulse_twice.log", "given twice"),
    ("no_such.log", "does not exist"),
])
def test_reader_stops(case, says):
    with pytest.raises(BuildError, match=says):
        esd.read_log(CASES / case, NAMES["esd_sec_pulse"])


def test_sweep_reader_stops_on_garbled_and_short_files(tmp_path):
    path = tmp_path / "clamp.dat"
    path.write_text(" 0.0 0.0\n 0.01 1e-12\n")
    assert esd.read_sweep(path, 2) == [(0.0, 0.0), (0.01, 1e-12)]
    with pytest.raises(BuildError, match="2 sweep points, not 3"):
        esd.read_sweep(path, 3)
    path.write_text(" 0.0 0.0\n 0.01 1e-1x2\n")
    with pytest.raises(BuildError, match="not two numbers"):
        esd.read_sweep(path, 2)


def test_rebuilt_longer_rppd_moves_extracted_resistance_and_hand_current(work, tmp_path):
    """An 8 um rppd in a copy of the spec, laid out, extracted by signoff and read back."""
    from bulwarc import layout, rules, spec, views

    table = rules.load()
    data = yaml.safe_load(esd.SPEC.read_text())
    for device in data["devices"]:
        if device["device"] == "rppd":
            device["l"] = 8.0
    # two more microns of resistor take five more sites
    data["sites"] += 5
    cell = spec.parse(tmp_path / "cells" / "bw_esd_sec.yaml", data, table)
    for folder in ("gds", "cdl", "signoff"):
        (tmp_path / folder).mkdir()
    layout.write(layout.build(cell, table, run_dir=tmp_path / "magic"), tmp_path / "gds" / "bw_esd_sec.gds")
    (tmp_path / "cdl" / "bw_esd_sec.cdl").write_text(views.cdl(cell, "cells/bw_esd_sec.yaml"))
    (tmp_path / "signoff" / "longer.toml").write_text(
        'kind = "cells"\nkit = "ihp-sg13g2"\n[library]\ncells = ["bw_esd_sec"]\n'
        'layout = "gds/{cell}.gds"\nschematic = "cdl/{cell}.cdl"\n')
    subprocess.run(["signoff", "extract", "signoff/longer.toml", "bw_esd_sec"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL)
    extracted = tmp_path / "build" / "extracted" / "bw_esd_sec.spice"

    assert esd.extracted_resistor(extracted) == (1.0, 8.0)
    where = esd.corner(TYPICAL)
    before = hand_pulse(work, TYPICAL)
    after = esd.hand_pulse(where, netlist=extracted, run_root=tmp_path / "hand")
    # the body grows by a third, the heads stay
    assert 1.2 < after["high"].ohms / before["high"].ohms < 1.34
    assert 1.15 < before["high"].current / after["high"].current < 1.34
