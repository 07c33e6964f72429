import dataclasses
import functools
import math
import re
import tomllib

import numpy as np
import pytest
import yaml

from bulwarc import ROOT, BuildError, clamp_rc, hand, libfile, rules, second
from bulwarc.kinds import clamp_rc as clamp_rc_kind

CASES = ROOT / "tests" / "cases" / "clamp_rc"
CONFIG = CASES / "benches.toml"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"

NAMES = {"clamp_rc_leak": ["i_na"], "clamp_rc_pulse": ["vdd_max_v"], "clamp_rc_powerup": ["i_peak_ma"]}

# A factor of 2 either way, or a figure of the wrong sign, falls outside.
LOW, HIGH = 0.7, 1.4


def agrees(bench, hand_figure):
    return LOW <= bench / hand_figure <= HIGH


# Bench runs on the extracted cell, and hand figures

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    """A folder of this session's own, so that two test runs at once never share a run folder."""
    return tmp_path_factory.mktemp("clamp_rc")


@functools.cache
def bench(work, name, corner_name, temp=None, vdd=None, copy=None):
    """One figure of a bench at one point, on the extracted cell, or on a copy's own layout and CDL in the
    folder copy."""
    where = hand.corner(corner_name, temp, vdd)
    out = work / f"{name}_{corner_name}_{where.vdd:g}V_{where.temp:g}C_{copy.name if copy else 'cell'}"
    # The leakage rows sweep supply and temperature, so both are given and each run is one point.
    at = [("vdd", where.vdd), ("temp", where.temp)] if name == "clamp_rc_leak" else []
    defines = [("layouts", copy), ("schematics", copy)] if copy else []
    log, _ = hand.sim_log(CONFIG, name, corner_name, out, at=at, defines=defines)
    return hand.read_log(log, NAMES[name])[NAMES[name][0]]


@functools.cache
def hand_leakage(work, corner_name, temp=None, vdd=None):
    return clamp_rc.hand_leakage(hand.corner(corner_name, temp, vdd), run_root=work / "hand")


@functools.cache
def hand_pulse(work, corner_name):
    return clamp_rc.hand_pulse(hand.corner(corner_name), run_root=work / "hand")


@functools.cache
def hand_powerup(work, corner_name):
    return clamp_rc.hand_powerup(hand.corner(corner_name), run_root=work / "hand")


def figures(work, kind, corner_name, temp=None, vdd=None):
    """(bench, hand) of one figure; the clamp voltage is compared as its drop above the clamp's threshold."""
    if kind == "leakage":
        return bench(work, "clamp_rc_leak", corner_name, temp, vdd), hand_leakage(work, corner_name, temp, vdd).i_na
    if kind == "pulse":
        pulse = hand_pulse(work, corner_name)
        return bench(work, "clamp_rc_pulse", corner_name) - pulse.threshold, pulse.drop
    return bench(work, "clamp_rc_powerup", corner_name), hand_powerup(work, corner_name).peak.amps * 1e3


# The leakage points are the worst of the typical row (1.32 V) and of the hot row (the fast process at
# 125 C and 1.32 V). The pulse and power-up rows run at each corner's own supply, and each is compared
# where its row comes closest: the slow corner for the clamp voltage, the fast one for power-up.
CHOSEN = [
    ("leakage", TYPICAL, None, 1.32),
    ("leakage", FAST, clamp_rc.HOT, 1.32),
    ("pulse", SLOW, None, None),
    ("powerup", FAST, None, None),
]


@pytest.mark.parametrize("kind, corner_name, temp, vdd", CHOSEN)
def test_bench_agrees_with_hand(work, kind, corner_name, temp, vdd):
    measured, hand_figure = figures(work, kind, corner_name, temp, vdd)
    assert agrees(measured, hand_figure), f"bench {measured:.4g}, hand {hand_figure:.4g}"


def planted(measured, fault):
    # swapped is the figure with its sense turned: current into the supply, out of the clamp's drain, or
    # the threshold above the peak
    return {"doubled": measured * 2, "halved": measured / 2, "swapped": -measured}[fault]


@pytest.mark.parametrize("kind, corner_name, temp, vdd", CHOSEN)
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_band_catches_planted_bench_fault(work, kind, corner_name, temp, vdd, fault):
    measured, hand_figure = figures(work, kind, corner_name, temp, vdd)
    assert not agrees(planted(measured, fault), hand_figure)


# The pulse row stands here, because signoff's library run does not measure it: the deck leaves VDD
# unpowered, so it never uses {vdd}, and the locked row gives no reason for that.

def test_vclamp_row_holds_at_every_corner(work):
    row = clamp_rc.locked_row("clamp_rc_vclamp")
    names = [where.name for where in hand.corners()]
    figures = {name: bench(work, "clamp_rc_pulse", name) for name in names}
    # The datasheet's figure table takes the row's figures from here, since the library run has none.
    hand.write_values(clamp_rc.ROWS, [(row["name"], name, figures[name], row["unit"]) for name in names])
    assert clamp_rc.over_limit(row, figures, names) == [], figures


ROW = {"name": "clamp_rc_vclamp", "max": 1.8}


@pytest.mark.parametrize("figures, over", [
    ({"a": 1.8, "b": 1.5}, []),
    ({"a": 1.8001, "b": 1.5}, ["a"]),
    ({"a": 1.5, "b": 1.8001}, ["b"]),
])
def test_over_limit_takes_the_row_maximum_as_met(figures, over):
    assert clamp_rc.over_limit(ROW, figures, ["a", "b"]) == over


@pytest.mark.parametrize("figures", [{"a": 1.5}, {"a": 1.5, "b": float("nan")}, {"a": 1.5, "b": "1.5"}])
def test_over_limit_stops_on_a_missing_or_garbled_figure(figures):
    with pytest.raises(BuildError, match="not a figure"):
        clamp_rc.over_limit(ROW, figures, ["a", "b"])


@pytest.mark.parametrize("text, says", [
    ('[[spec]]\nname = "clamp_rc_vclamp"\nmax = 1.8\n', None),
    ('[[spec]]\nname = "other"\nmax = 1.8\n', "0 rows named clamp_rc_vclamp"),
    ('[[spec]]\nname = "clamp_rc_vclamp"\nmin = 1.8\n', "has no maximum"),
    ('[[spec]]\nname = "clamp_rc_vclamp"\nmax = "1.8"\n', "has no maximum"),
    ('[[spec]\nname = "clamp_rc_vclamp"\n', "limits.toml: "),
])
def test_locked_row_reads_one_maximum(tmp_path, text, says):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    if says is None:
        assert clamp_rc.locked_row("clamp_rc_vclamp", limits)["max"] == 1.8
    else:
        with pytest.raises(BuildError, match=says):
            clamp_rc.locked_row("clamp_rc_vclamp", limits)


def test_locked_row_stops_on_a_missing_file(tmp_path):
    with pytest.raises(BuildError):
        clamp_rc.locked_row("clamp_rc_vclamp", tmp_path / "none.toml")


# The figures move the right way with R, on copies of the cell drawn with other resistors

def test_longer_time_constant_raises_powerup_current(work, tmp_path):
    # at ten times R the RC node lags far behind VDD at the end of the ramp, and the inverter turns on
    folder = tmp_path / "r_times_10"
    clamp_rc.variant(10, folder)
    nominal = bench(work, "clamp_rc_powerup", FAST)
    longer = bench(work, "clamp_rc_powerup", FAST, copy=folder)
    assert longer > 10 * nominal
    assert longer > 1.0, "the clamp_rc_powerup row (1 mA) would not see a tenfold R"


def test_shorter_time_constant_raises_clamp_voltage(work, tmp_path):
    # at a tenth of R the RC node passes the inverter's switching point within the pulse
    folder = tmp_path / "r_times_0.1"
    clamp_rc.variant(0.1, folder)
    nominal = bench(work, "clamp_rc_pulse", SLOW)
    shorter = bench(work, "clamp_rc_pulse", SLOW, copy=folder)
    assert shorter > nominal + 0.5
    assert shorter > 1.8, "the clamp_rc_vclamp row (1.8 V) would not see a tenth of R"


def test_variant_is_widened_by_its_rows_growth(tmp_path):
    spec = clamp_rc.variant(10, tmp_path)
    base = clamp_rc.load_spec()
    assert [device.sizes["l"] for device in spec.devices if device.device == "rppd"] == [400.0] * 4
    # two rows of two sections, each 360 um longer
    assert spec.sites == base.sites + math.ceil(2 * 360 / rules.load().template["site_width"])
    assert (tmp_path / "bw_clamp_rc.gds").is_file() and (tmp_path / "bw_clamp_rc.cdl").is_file()


# The spec, its CDL and the benches

def test_kind_places_every_device_and_is_extracted():
    spec = clamp_rc.load_spec()
    assert spec.kind == clamp_rc_kind.KIND.name == "clamp_rc"
    assert {device.device for device in spec.devices} <= set(clamp_rc_kind.KIND.places)
    assert clamp_rc_kind.KIND.extracted and clamp_rc_kind.KIND.timing is None


def test_powerup_copy_is_the_spec_clamp():
    """The power-up bench's copy of the clamp has the spec's finger, count and diffusions, and its gate on
    the clamp's gate net."""
    clamp = clamp_rc.parts(clamp_rc.load_spec()).clamp
    deck = (ROOT / "benches" / "clamp_rc_powerup.sp").read_text()
    copy = re.search(r"(?m)^xcopy (\S+) (\S+) 0 0 (\S+) (.*)$", deck)
    assert copy and copy[3] == clamp.device
    sizes = dict(word.split("=") for word in copy[4].split())
    one = hand.finger(clamp)
    assert second.spice_number(sizes["w"]) == pytest.approx(one.width * 1e-6)
    assert second.spice_number(sizes["l"]) == pytest.approx(one.length * 1e-6)
    assert (sizes["ng"], sizes["m"]) == ("1", str(one.fingers))
    geometry = second.finger_geometry(one, hand.kit_root())
    for key, value in geometry.items():
        unit = 1e-12 if key in ("as", "ad") else 1e-6
        assert second.spice_number(sizes[key]) == pytest.approx(value * unit, rel=1e-5)
    assert re.search(rf"(?m)^egate {copy[2]} 0 xdut\.{clamp.terminals['g']} 0 1$", deck)


def test_test_configuration_runs_the_library_benches():
    entries = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["bench"]}
    assert sorted(entries) == sorted(NAMES)
    library = tomllib.loads((ROOT / "signoff" / "bulwarc.toml").read_text())
    assert {entry["name"]: entry for entry in library.get("bench", []) if entry["name"] in NAMES} == entries


def test_rows_are_the_locked_ones():
    rows = {row["name"]: row for row in tomllib.loads(clamp_rc.LIMITS.read_text())["spec"]}
    assert rows["clamp_rc_leak"]["at"] == {"vdd": list(clamp_rc.SUPPLIES)}
    assert rows["clamp_rc_leak_hot"]["at"] == {"temp": [clamp_rc.HOT], "vdd": list(clamp_rc.SUPPLIES)}
    assert rows["clamp_rc_vclamp"]["figure"] == "clamp_rc_pulse.vdd_max_v"
    assert rows["clamp_rc_powerup"]["figure"] == "clamp_rc_powerup.i_peak_ma"


# The cell's parts

def spec_with(tmp_path, change):
    data = yaml.safe_load(clamp_rc.SPEC.read_text())
    change(data)
    path = tmp_path / clamp_rc.SPEC.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return clamp_rc.load_spec(path)


def device(data, name):
    return next(entry for entry in data["devices"] if entry["name"] == name)


def test_parts_follow_the_wiring():
    found = clamp_rc.parts(clamp_rc.load_spec())
    assert [section.name for section in found.sections] == ["R1", "R2", "R3", "R4"]
    assert (found.capacitor.name, found.pmos.name, found.nmos.name, found.clamp.name) == ("MCAP", "MP", "MN", "MCLAMP")
    assert found.node == "rc"


def test_parts_take_the_chain_in_either_order(tmp_path):
    def reverse(data):
        data["devices"] = [entry for entry in data["devices"] if entry["device"] != "rppd"][::-1] + \
                          [entry for entry in data["devices"] if entry["device"] == "rppd"][::-1]
        for entry in data["devices"]:
            if entry["device"] == "rppd":
                entry["plus"], entry["minus"] = entry["minus"], entry["plus"]
    found = clamp_rc.parts(spec_with(tmp_path, reverse))
    assert [section.name for section in found.sections] == ["R1", "R2", "R3", "R4"]


def capacitor_in_the_nwell(data):
    device(data, "MCAP").update(device="sg13_lv_pmos", d="VDD", s="VDD", b="VDD")


def two_clamps(data):
    data["devices"].append(dict(device(data, "MCLAMP"), name="MCLAMP2"))


def branching_chain(data):
    data["devices"].append(dict(device(data, "R2"), name="R5"))


def chain_off_vss(data):
    device(data, "R3")["bn"] = "VDD"


def tap_inside_chain(data):
    data["devices"].append({"name": "MX", "device": "sg13_lv_nmos", "d": "r2", "g": "VSS", "s": "VSS", "b": "VSS",
                            "w": 1.0, "l": 0.13, "nf": 1})


def chain_through_vss(data):
    device(data, "R2")["minus"] = "VSS"
    device(data, "R3")["plus"] = "VSS"
    data["nets"].remove("r2")


@pytest.mark.parametrize("change, says", [
    (capacitor_in_the_nwell, "0 devices are an NMOS capacitor from rc to VSS"),
    (two_clamps, "2 devices are an NMOS from VDD to VSS"),
    (branching_chain, "2 rppd sections go on from r1"),
    (chain_off_vss, "the body of R3 is on VDD"),
    (tap_inside_chain, "MX touches r2 inside the rppd chain"),
    (chain_through_vss, "reaches VSS before rc"),
])
def test_parts_stop_on_other_wiring(tmp_path, change, says):
    with pytest.raises(BuildError, match=says):
        clamp_rc.parts(spec_with(tmp_path, change))


def test_rest_puts_the_chain_at_the_supply():
    spec = clamp_rc.load_spec()
    volts = clamp_rc.rest_volts(spec, clamp_rc.parts(spec), 1.32)
    assert volts == {"VDD": 1.32, "VSS": 0.0, "r1": 1.32, "r2": 1.32, "r3": 1.32, "rc": 1.32, "gate": 0.0}


# Hand calculation pieces

def test_hand_resistance_matches_a_lone_chain(tmp_path):
    """The chain's hand ohms against the spec's sections in series alone in ngspice, at the slow corner's
    resistor section and 125 C."""
    found = clamp_rc.parts(clamp_rc.load_spec())
    where, root = hand.corner(SLOW), hand.kit_root()
    nets = ["a"] + [f"n{index}" for index in range(1, len(found.sections))] + ["0"]
    lines = ["* lone rppd chain", f".lib {root / hand.MODELS / 'cornerRES.lib'} res_{where.res}", f".temp {where.temp:g}"]
    lines += [f"xr{index} {nets[index]} {nets[index + 1]} 0 rppd w={section.sizes['w']:g}u l={section.sizes['l']:g}u b=0 m=1"
              for index, section in enumerate(found.sections)]
    lines += ["va a 0 0.1", ".control", "op", "let ohms = -0.1 / i(va)", "print ohms", ".endc", ".end"]
    log = hand.run_deck("\n".join(lines) + "\n", tmp_path / "chain")
    ohms = hand.read_output(log, ["ohms"])["ohms"]
    assert clamp_rc.resistance(found.sections, where, root) == pytest.approx(ohms, rel=1e-4)


@pytest.mark.parametrize("currents, total", [({"A": 2e-9, "B": 5e-9}, 7e-9), ({"A": 5e-9, "B": -2e-9}, 3e-9)])
def test_total_adds_every_share(currents, total):
    assert clamp_rc.total(currents) == pytest.approx(total)


@pytest.mark.parametrize("currents", [{}, {"A": float("nan")}, {"A": 1e-9, "B": -1e-9}, {"A": -1e-9}])
def test_total_stops_on_bad_shares(currents):
    with pytest.raises(BuildError):
        clamp_rc.total(currents)


def line(volts, amps_per_volt):
    return np.array(volts), np.array(volts) * amps_per_volt


def test_rising_finds_a_crossing():
    volts, amps = line([0.0, 0.01, 0.02, 0.03], 1.0)
    assert clamp_rc.rising(volts, amps, 0.015) == pytest.approx(0.015)
    assert clamp_rc.rising(volts, amps, 0.03) == pytest.approx(0.03)


def test_rising_follows_an_exponential_geometrically():
    volts = np.arange(5) * 0.01
    amps = 1e-9 * np.exp(volts / 0.026)
    assert clamp_rc.rising(volts, amps, 1e-9 * math.exp(0.015 / 0.026), geometric=True) == pytest.approx(0.015)


def test_rising_stops_just_short_of_the_target():
    volts, amps = line([0.0, 0.01, 0.02, 0.03], 1.0)
    with pytest.raises(BuildError, match="short of"):
        clamp_rc.rising(volts, amps, 0.0301)


def test_rising_stops_on_a_sweep_that_starts_above():
    with pytest.raises(BuildError, match="starts at"):
        clamp_rc.rising(np.array([0.0, 0.01]), np.array([2.0, 3.0]), 1.0)


def point(amps):
    return clamp_rc.Point(supply=0.5, lag=0.0, gate=0.0, amps=amps)


@pytest.mark.parametrize("order", [(1e-7, 3e-7), (3e-7, 1e-7)])
def test_greatest_takes_the_peak_in_either_order(order):
    assert clamp_rc.greatest([point(amps) for amps in order]).amps == 3e-7


@pytest.mark.parametrize("points", [[], [point(float("nan")), point(1e-7)]])
def test_greatest_stops_on_bad_points(points):
    with pytest.raises(BuildError):
        clamp_rc.greatest(points)


def test_settle_finds_the_root_and_keeps_to_the_ends():
    assert clamp_rc.settle(0.0, 1.0, lambda volts: volts - 0.3) == pytest.approx(0.3)
    assert clamp_rc.settle(0.0, 1.0, lambda volts: volts + 0.1) == 0.0
    assert clamp_rc.settle(0.0, 1.0, lambda volts: volts - 1.1) == 1.0


def test_table_is_geometric_in_the_gate_and_linear_in_the_drain():
    volts = np.arange(3) * clamp_rc.STEP
    amps = np.outer(np.exp(volts / 0.026), volts + 0.01) * 1e-9
    table = clamp_rc.Table(volts, amps)
    assert table.at(0.005, 0.01) == pytest.approx(1e-9 * math.exp(0.005 / 0.026) * 0.02)
    assert table.at(0.01, 0.015) == pytest.approx(1e-9 * math.exp(0.01 / 0.026) * 0.025)
    with pytest.raises(BuildError, match="outside the table"):
        table.at(0.0201, 0.0)


# Output of the finger runs

def test_sweep_reader_stops_on_garbled_and_short_files(tmp_path):
    path = tmp_path / "diode.dat"
    path.write_text(" 0.0 0.0\n 0.01 1e-12\n")
    volts, amps = clamp_rc.read_sweep(path, 0.01)
    assert list(amps) == [0.0, 1e-12]
    with pytest.raises(BuildError, match="2 sweep points, not the 3"):
        clamp_rc.read_sweep(path, 0.02)
    path.write_text(" 0.0 0.0\n 0.01 1e-1x2\n")
    with pytest.raises(BuildError, match="is not 2 numbers"):
        clamp_rc.read_sweep(path, 0.01)
    with pytest.raises(BuildError, match="wrote nothing"):
        clamp_rc.read_sweep(tmp_path / "none.dat", 0.01)


def test_table_reader_stops_on_a_short_table(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("".join(f" {drain * 0.01:g} {gate + drain:g}e-9\n" for gate in range(2) for drain in range(2)))
    assert clamp_rc.read_table(path, 0.01).amps.shape == (2, 2)
    with pytest.raises(BuildError, match="4 table points, not 3 by 3"):
        clamp_rc.read_table(path, 0.02)


def test_ramp_reader_stops_on_a_ramp_that_falls(tmp_path):
    rows = [[0.0, 0.0], [1e-9, 0.01], [2e-9, 0.02]]
    text = "".join(" ".join(f"{time:g} {volts:g}" if index == 0 else f"{time:g} 1e-12"
                            for index in range(5)) + "\n" for time, volts in rows)
    (tmp_path / "ramp.dat").write_text(text)
    (tmp_path / "still.dat").write_text(text)
    assert list(clamp_rc.read_ramp(tmp_path, 0.02).volts) == pytest.approx([0.0, 0.01, 0.02])
    (tmp_path / "ramp.dat").write_text(text.replace("2e-09 0.02", "2e-09 0.005"))
    with pytest.raises(BuildError, match="do not rise steadily"):
        clamp_rc.read_ramp(tmp_path, 0.02)


# Bench output

def test_reader_gives_the_value():
    assert hand.read_log(CASES / "powerup_good.log", NAMES["clamp_rc_powerup"]) == {"i_peak_ma": 2.01412e-04}


@pytest.mark.parametrize("case, says", [
    ("powerup_missing.log", "no value for i_peak_ma"),
    ("powerup_garbled.log", "gives i_peak_ma no number"),
    ("powerup_no_step.log", "ran no step"),
    ("powerup_failed.log", "the measure i_peak_ma failed"),
    ("no_such.log", "does not exist"),
])
def test_reader_stops(case, says):
    with pytest.raises(BuildError, match=says):
        hand.read_log(CASES / case, NAMES["clamp_rc_powerup"])


def test_corner_for_leakage_moves_supply_and_temperature():
    where = dataclasses.replace(hand.corner(FAST), vdd=1.32, temp=clamp_rc.HOT)
    assert where == hand.corner(FAST, clamp_rc.HOT, 1.32)
    assert where.folder == "fast_1p32V_m40C_125C"


# Liberty leakage against the hand figure, at the typical corner's own supply

LIBERTY = ROOT / "build" / "lib" / "bulwarc_typ_1p20V_25C.lib"


def liberty_watts(path):
    library = libfile.read(path, ["bw_clamp_rc"])
    return library.number(library.cell("bw_clamp_rc"), "cell_leakage_power", f"{library.shown}: bw_clamp_rc") * \
        library.leakage


@pytest.mark.parametrize("fault", [None, "doubled", "halved"])
def test_liberty_leakage_agrees_with_hand(work, fault):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run make first"
    stated = liberty_watts(LIBERTY) * {None: 1, "doubled": 2, "halved": 0.5}[fault]
    where = hand.corner(TYPICAL)
    watts = hand_leakage(work, TYPICAL).i_na * 1e-9 * where.vdd
    assert (LOW <= stated / watts <= HIGH) is (fault is None), f"Liberty {stated:.4g} W, hand {watts:.4g} W"
