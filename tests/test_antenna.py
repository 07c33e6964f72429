import functools
import os
import re
import subprocess
import tomllib

import pytest

from bulwarc import ROOT, BuildError, antenna, esd
from bulwarc.hand import sim_log

CASES = ROOT / "tests" / "cases" / "antenna"
CONFIG = CASES / "benches.toml"
SWAPPED = CASES / "swapped.toml"
LIBERTY = ROOT / "build" / "lib" / "bulwarc_{corner}.lib"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"

# A factor of 2 either way falls outside.
LOW, HIGH = 0.7, 1.4


def agrees(bench, hand):
    return LOW <= bench / hand <= HIGH


# Bench runs and hand figures

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("antenna")


@functools.cache
def bench(work, config, corner_name, temp=None, vdd=None):
    where = esd.corner(corner_name, temp, vdd)
    out = work / f"{config.stem}_{corner_name}_{where.vdd:g}V_{where.temp:g}C"
    log, _ = sim_log(config, "antenna_leak", corner_name, out, at=[("vdd", where.vdd), ("temp", where.temp)])
    return esd.read_log(log, ["i_na"])["i_na"]


def hand(corner_name, temp=None, vdd=None):
    return antenna.hand_leakage(esd.corner(corner_name, temp, vdd)).i_na


# The rows' points: each corner at 1.2 V, the slow corner at 1.32 V, and the hot row at both ends
CHOSEN = [
    (TYPICAL, None, 1.2),
    (SLOW, None, 1.32),
    (FAST, None, 1.2),
    (FAST, antenna.HOT, 1.32),
    (TYPICAL, antenna.HOT, 1.2),
]


@pytest.mark.parametrize("corner_name, temp, vdd", CHOSEN)
def test_bench_agrees_with_hand(work, corner_name, temp, vdd):
    measured, worked = bench(work, CONFIG, corner_name, temp, vdd), hand(corner_name, temp, vdd)
    assert agrees(measured, worked), f"bench {measured:.4g}, hand {worked:.4g}"


@pytest.mark.parametrize("corner_name, temp, vdd", CHOSEN)
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_band_catches_planted_bench_fault(work, corner_name, temp, vdd, fault):
    if fault == "swapped":
        # the diode the other way round, A's source on its anode, as tests/cases/antenna/swapped.toml runs it
        measured = bench(work, SWAPPED, corner_name, temp, vdd)
    else:
        measured = bench(work, CONFIG, corner_name, temp, vdd) * (2 if fault == "doubled" else 0.5)
    assert not agrees(measured, hand(corner_name, temp, vdd))


def test_swapped_case_differs_from_the_bench_only_in_the_diode_ports():
    bench_text = (ROOT / "benches" / "antenna_leak.sp").read_text().splitlines()
    swapped_text = (CASES / "antenna_leak_swapped.sp").read_text().splitlines()
    changed = [(one, two) for one, two in zip(bench_text, swapped_text) if one != two]
    assert len(bench_text) == len(swapped_text)
    assert changed[1:] == [("xdut a vdd vss bw_antenna", "xdut vss vdd a bw_antenna")]


def test_bench_configurations_agree():
    ours = tomllib.loads((ROOT / "signoff" / "bulwarc.toml").read_text())
    case = tomllib.loads(CONFIG.read_text())
    entry = next(one for one in ours["bench"] if one["name"] == "antenna_leak")
    assert case["bench"] == [entry]


def test_supplies_are_the_locked_rows():
    rows = {row["name"]: row for row in tomllib.loads(antenna.LIMITS.read_text())["spec"]}
    assert rows["antenna_leak"]["at"] == {"vdd": list(antenna.SUPPLIES)}
    assert rows["antenna_leak_hot"]["at"] == {"temp": [antenna.HOT], "vdd": list(antenna.SUPPLIES)}
    assert rows["antenna_leak"]["figure"] == rows["antenna_leak_hot"]["figure"] == "antenna_leak.i_na"


# The hand figure

def test_hand_figure_is_the_breakdown_term_and_gmin():
    worked = antenna.hand_leakage(esd.corner(TYPICAL))
    # 85.0 pA from the area junction's breakdown term and 1.2 pA of gmin across each of three junctions
    assert worked.breakdown["D1"] == pytest.approx(84.98e-12, rel=1e-3)
    assert worked.breakdown["D2"] < 1e-17 and worked.breakdown["D3"] < 1e-30
    assert worked.gmin == {"D1": 1.2e-12, "D2": 1.2e-12, "D3": 1.2e-12}
    assert worked.i_na == pytest.approx(0.0886, rel=1e-3)


@pytest.mark.parametrize("temp, i_na", [(-40, 0.0114), (25, 0.0886), (125, 0.731)])
def test_hand_figure_at_the_review_temperatures(temp, i_na):
    assert hand(TYPICAL, temp, 1.2) == pytest.approx(i_na, rel=0.005)


def test_hand_figure_does_not_grow_with_the_diode():
    small, large = (antenna.junctions(side, side) for side in (0.78, 10.0))
    assert [one.area for one in large] == pytest.approx([100.0, 40.0, 4.0])
    assert sum(one.current(1.2, 25.0) for one in small) == sum(one.current(1.2, 25.0) for one in large)


def lone_diodes(tmp_path, sides, temp):
    """Reverse current at 1.2 V of lone dantennas, one a side, from ngspice."""
    root = esd.kit_root()
    lines = ["* lone dantennas", f".lib {root / esd.MODELS / 'cornerDIO.lib'} dio_tt", f".temp {temp:g}"]
    for index, side in enumerate(sides):
        lines += [f"x{index} 0 a{index} dantenna w={side:g}u l={side:g}u", f"v{index} a{index} 0 1.2"]
    lines += [".control", "op"] + [f"print i(v{index})" for index in range(len(sides))] + [".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    found = [-float(value) for value in re.findall(r"(?m)^i\(v\d+\)\s*=\s*(\S+)", done.stdout)]
    assert len(found) == len(sides), done.stdout + done.stderr
    return found


@pytest.mark.parametrize("temp", [-40.0, 25.0, 125.0])
def test_hand_figure_matches_lone_diodes_of_any_size(tmp_path, temp):
    found = lone_diodes(tmp_path, (0.78, 1.2, 10.0), temp)
    worked = antenna.hand_leakage(esd.Corner(TYPICAL, "tt", "typ", 1.2, temp, 1.2, 25.0)).amps
    # the area's saturation current adds 1.6 pA (0.2%) to the 10 um square at 125 C
    assert found == pytest.approx([worked] * 3, rel=0.005)


# The model reader

def kit_copy(tmp_path, edit):
    models = tmp_path / esd.MODELS
    models.mkdir(parents=True)
    text = (esd.kit_root() / esd.MODELS / antenna.DIODES).read_text()
    (models / antenna.DIODES).write_text(edit(text))
    return tmp_path


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace(".MODEL darea D", ".MODEL dareax D"), "no .MODEL darea D card"),
    (lambda text: text.replace("bv=11.64 ibv=3.458E-007 tcv", "bv=11.64 tcv"), ".MODEL darea gives no ibv"),
    (lambda text: text.replace("bv=31.86", "bx=31.86"), ".MODEL dperim gives no bv"),
    (lambda text: text.replace("nbv = 48.9", "nbv = 4x8.9"), "'4x8.9' is not a number"),
    (lambda text: text.replace("vj=0.696 fc", "vj fc"), "cannot read 'vj'"),
    (lambda text: text.replace("cj0=9.371E-016 m=0.3036", "cj0=9.371E-016"), ".MODEL darea gives no m"),
    (lambda text: text.replace(".subckt dantenna 1 2", ".subckt dantenna 1 2 3"), "no .subckt dantenna 1 2"),
    (lambda text: text.replace("D3 1 2 dcorner area=DEV_C\n", ""), "holds 2 junctions"),
    (lambda text: text.replace("D2 1 2 dperim", "D2 2 1 dperim"), "is not a diode from pin 1 to pin 2"),
    (lambda text: text.replace("DEV_P=(l+w)/0.5u", "DEV_P=(l+w)/0.5u)"), "cannot read"),
    (lambda text: text.replace("DEV_C=4", "DEV_C=corners"), "cannot read 'corners'"),
])
def test_model_reader_stops_on_a_garbled_or_missing_card(tmp_path, edit, says):
    with pytest.raises(BuildError, match=re.escape(says)):
        antenna.junctions(1.2, 1.68, kit_copy(tmp_path, edit))


def test_model_reader_stops_on_a_missing_file(tmp_path):
    root = kit_copy(tmp_path, lambda text: text)
    (root / esd.MODELS / antenna.DIODES).unlink()
    with pytest.raises(BuildError, match="the kit's diode models are missing"):
        antenna.junctions(1.2, 1.68, root)


def test_model_reader_takes_the_kit_card_as_written():
    area, perimeter, corner = antenna.junctions(1.2, 1.68)
    assert (area.model, area.area, area.nbv, area.tcv) == ("darea", pytest.approx(2.016), 48.9, 0.001)
    assert (perimeter.model, perimeter.area, perimeter.cj) == ("dperim", pytest.approx(5.76), 1.821e-17)
    # no nbv on the card: ngspice takes the emission coefficient
    assert (corner.model, corner.area, corner.nbv, corner.cj) == ("dcorner", 4.0, 1.0, 0.0)


def test_cell_must_hold_one_diode_from_an_input_to_vss():
    spec = antenna.load_spec()
    spec.devices[0].terminals = {"anode": "A", "cathode": "VSS"}
    with pytest.raises(BuildError, match="must run from an input"):
        antenna.diode(spec)
    spec.devices = []
    with pytest.raises(BuildError, match="exactly one dantenna"):
        antenna.diode(spec)


# Liberty against the hand

def liberty_rows(corner_name, change=None):
    where = esd.corner(corner_name)
    farads, leakage = antenna.stated(str(LIBERTY).format(corner=corner_name))
    if change:
        farads, leakage = change(farads, dict(leakage))
    return antenna.compare(antenna.hand_liberty(where), farads, leakage)


@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW, FAST])
def test_liberty_agrees_with_hand(corner_name):
    rows = liberty_rows(corner_name)
    assert [row.figure for row in rows] == ["capacitance A", "leakage A", "leakage !A"]
    assert all(row.ok for row in rows), rows


def doubled_capacitance(farads, leakage):
    return 2 * farads, leakage


def halved_capacitance(farads, leakage):
    return farads / 2, leakage


def doubled_leakage(farads, leakage):
    return farads, leakage | {"A": 2 * leakage["A"]}


def halved_leakage(farads, leakage):
    return farads, leakage | {"A": leakage["A"] / 2}


def swapped_states(farads, leakage):
    return farads, {"A": leakage["!A"], "!A": leakage["A"]}


@pytest.mark.parametrize("corner_name", [TYPICAL, SLOW, FAST])
@pytest.mark.parametrize("change", [doubled_capacitance, halved_capacitance, doubled_leakage, halved_leakage,
                                    swapped_states])
def test_liberty_bound_catches_planted_faults(corner_name, change):
    assert not all(row.ok for row in liberty_rows(corner_name, change))


def test_hand_capacitance_adds_the_wiring():
    where = esd.corner(TYPICAL)
    spec = antenna.load_spec()
    netlist = ROOT / "tests" / "cases" / "characterise" / "bw_antenna.spice"
    worked = antenna.hand_liberty(where, spec, netlist)
    junctions = antenna.cell_junctions(spec)
    assert worked.capacitance == pytest.approx(sum(one.stored(1.2, 25.0) for one in junctions) / 1.2 + 5.6e-16)
    # the diode holds about 2.09 fC at 1.2 V: 1.91 fC of area, 0.12 fC of perimeter and 0.06 fC of diffusion
    assert sum(one.stored(1.2, 25.0) for one in junctions) == pytest.approx(2.09e-15, rel=0.01)


def test_stated_stops_on_a_liberty_without_the_states(tmp_path):
    text = (str(LIBERTY).format(corner=TYPICAL))
    edited = re.sub(r'when : "!A";', 'when : "B";', open(text).read())
    path = tmp_path / "edited.lib"
    path.write_text(edited)
    with pytest.raises(BuildError, match="not when A and !A"):
        antenna.stated(path)


def test_compare_stops_on_a_hand_of_nothing():
    with pytest.raises(BuildError, match="no ratio can be taken"):
        antenna.compare(antenna.Liberty(0.0, {"A": 1e-10, "!A": 0.0}), 2e-15, {"A": 1e-10, "!A": 0.0})


# The diode's area, against the kit's antenna cell and the technology LEF's ratios

def test_diode_is_the_least_of_its_width_that_drains_what_the_kit_cell_does():
    sizes = antenna.sizing()
    (ours, ours_ratio), (kit, kit_ratio) = sizes["ours"], sizes["kit"]
    diode = antenna.diode(antenna.load_spec())
    assert ours >= kit and ours_ratio >= kit_ratio
    # one grid step shorter falls under the kit cell's area
    assert diode.sizes["w"] * (diode.sizes["l"] - 0.005) < kit
    assert sizes["none"] == (0.0, 200.0)


@pytest.mark.parametrize("area, ratio", [(0.0, 200.0), (0.159, 200.0), (0.16, 3200.0), (2.016, 40320.0),
                                         (100.0, 2000000.0)])
def test_ratio_follows_the_pwl(area, ratio):
    # past the knee the Metal1 ratio is 20000 per um2 of diode
    assert antenna.diff_ratio(area) == pytest.approx(ratio)


def lef_copy(tmp_path, name, edit):
    folder = tmp_path / antenna.LEF
    folder.mkdir(parents=True, exist_ok=True)
    for one in ("sg13g2_stdcell.lef", "sg13g2_tech.lef"):
        text = (esd.kit_root() / antenna.LEF / one).read_text()
        (folder / one).write_text(edit(text) if one == name else text)
    return tmp_path


@pytest.mark.parametrize("name, edit, call, says", [
    ("sg13g2_stdcell.lef", lambda text: text.replace("MACRO sg13g2_antennanp", "MACRO sg13g2_antennax"),
     antenna.kit_diode_area, "no MACRO sg13g2_antennanp"),
    ("sg13g2_stdcell.lef", lambda text: text.replace("ANTENNADIFFAREA 2.0154 LAYER Metal1 ;",
                                                    "ANTENNADIFFAREA 2.0154 LAYER Metal1 ;\n    ANTENNADIFFAREA 1 LAYER Metal2 ;"),
     antenna.kit_diode_area, "gives 2 ANTENNADIFFAREA statements"),
    ("sg13g2_stdcell.lef", lambda text: text.replace("ANTENNADIFFAREA 2.0154", "ANTENNADIFFAREA two"),
     antenna.kit_diode_area, "'two' is not a number"),
    ("sg13g2_tech.lef", lambda text: text.replace("( 0.16  3200 )", "( 0.16 )"),
     lambda root: antenna.diff_ratio(1.0, root=root), "has no ANTENNACUMDIFFAREARATIO PWL"),
    ("sg13g2_tech.lef", lambda text: text.replace("( 0.16  3200 )", "( 0.1  3200 )"),
     lambda root: antenna.diff_ratio(1.0, root=root), "do not rise"),
    ("sg13g2_tech.lef", lambda text: text,
     lambda root: antenna.diff_ratio(100.5, root=root), "lies outside the PWL"),
])
def test_lef_readers_stop_on_what_they_cannot_read(tmp_path, name, edit, call, says):
    with pytest.raises(BuildError, match=re.escape(says)):
        call(lef_copy(tmp_path, name, edit))
