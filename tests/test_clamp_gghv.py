import dataclasses
import functools
import shutil
import subprocess
import tomllib

import pytest
import yaml

from bulwarc import ROOT, BuildError, clamp_gghv, esd, kinds
from bulwarc import spec as cell_spec

CASES = ROOT / "tests" / "cases" / "clamp_gghv"
CONFIG = CASES / "benches.toml"
NARROW = ROOT / "tests" / "faults" / "clamp_gghv_narrow.patch"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"

NAMES = {
    "clamp_gghv_leak": ["i_na", "i_1v2_na"],
    "clamp_gghv_pulse": ["vdd_min_v", "vdd_max_v"],
}

# A factor of 2 either way, or a figure of the wrong sign, falls outside.
LOW, HIGH = 0.7, 1.4


def agrees(bench, hand):
    return LOW <= bench / hand <= HIGH


def row(name):
    return next(entry for entry in tomllib.loads(esd.LIMITS.read_text())["spec"] if entry["name"] == name)


def write_schematic(spec, folder):
    folder.mkdir(parents=True)
    (folder / f"{spec.name}.cdl").write_text(clamp_gghv.schematic(spec))
    return folder


# Bench runs on the schematic and hand figures

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    """A folder of this session's own, with the schematic that the benches run on."""
    folder = tmp_path_factory.mktemp("clamp_gghv")
    write_schematic(clamp_gghv.load_spec(), folder / "schematic")
    return folder


def simulate(name, corner_name, schematics, out, temp=None):
    """(values, what signoff printed) of one bench at one corner, on the schematic in schematics."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    # The temperature is always given, so that the hot row's sweep runs exactly one point.
    where = esd.corner(corner_name, temp)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), name, "--schematic", "-D", f"schematics={schematics}",
               "--corner", corner_name, "--at", f"temp={where.temp:g}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 when a row misses, as the stretch row clamp_gghv_forward does at every corner.
    if done.returncode not in (0, 1):
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    logs = sorted(out.rglob("run.log"))
    if len(logs) != 1:
        pytest.fail(f"{out} holds {len(logs)} run logs, not one:\n{done.stdout}{done.stderr}")
    return esd.read_log(logs[0], NAMES[name]), done.stdout


@functools.cache
def bench_run(work, name, corner_name, temp=None):
    where = esd.corner(corner_name, temp)
    return simulate(name, corner_name, work / "schematic", work / f"{name}_{corner_name}_{where.temp:g}C", temp)


def bench(work, name, corner_name, temp=None):
    return bench_run(work, name, corner_name, temp)[0]


@functools.cache
def hand(work, corner_name, temp=None, supply=None):
    return clamp_gghv.hand(clamp_gghv.corner(corner_name, temp, supply), run_root=work / "hand")


def figures(work, kind, corner_name, temp=None):
    """(bench, hand) of one figure; the reverse figure is the drop below VSS, which is all of it."""
    if kind == "leakage":
        return bench(work, "clamp_gghv_leak", corner_name, temp)["i_na"], hand(work, corner_name, temp).i_na
    if kind == "leakage at 1.2 V":
        return (bench(work, "clamp_gghv_leak", corner_name, temp)["i_1v2_na"],
                hand(work, corner_name, temp, clamp_gghv.LOW_SUPPLY).i_na)
    values = bench(work, "clamp_gghv_pulse", corner_name)
    if kind == "reverse drop":
        return 0 - values["vdd_min_v"], hand(work, corner_name).reverse_drop
    return values["vdd_max_v"], hand(work, corner_name).forward


# Leakage at its worst points (the fast process at 125 C, and the slow corner at 1.2 V), where it is
# nanoamps: at 25 C and below it is picoamps. The reverse figure binds at the slow corner and is
# held at all three; the forward figure is breakdown and is held at the typical corner.
CHOSEN = [
    ("leakage", FAST, clamp_gghv.HOT),
    ("leakage at 1.2 V", SLOW, None),
    ("reverse drop", SLOW, None),
    ("reverse drop", TYPICAL, None),
    ("reverse drop", FAST, None),
    ("forward", TYPICAL, None),
]


@pytest.mark.parametrize("kind, corner_name, temp", CHOSEN)
def test_bench_agrees_with_hand(work, kind, corner_name, temp):
    measured, by_hand = figures(work, kind, corner_name, temp)
    assert agrees(measured, by_hand), f"bench {measured:.4g}, hand {by_hand:.4g}"


@pytest.mark.parametrize("kind, corner_name, temp", CHOSEN)
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_band_catches_planted_bench_fault(work, kind, corner_name, temp, fault):
    measured, by_hand = figures(work, kind, corner_name, temp)
    planted = {"doubled": measured * 2, "halved": measured / 2, "swapped": -measured}[fault]
    assert not agrees(planted, by_hand)


@pytest.mark.parametrize("corner_name", [
    TYPICAL,
    pytest.param(SLOW, marks=pytest.mark.xfail(strict=True, reason=(
        "at 125 C and the slow process the drain junction carries 63% of the pulse, so the junction "
        "alone reaches 50 mA at -2.36 V, 1.33 times the bench's drop of 1.77 V and inside the band"))),
    FAST,
])
def test_drain_junction_alone_misses(work, corner_name):
    """A diode hand figure, which leaves out the channel that conducts with the drain as its source."""
    measured, _ = figures(work, "reverse drop", corner_name)
    assert not agrees(measured, hand(work, corner_name).diode_drop)


def test_reverse_row_holds_on_the_schematic(work):
    values, printed = bench_run(work, "clamp_gghv_pulse", SLOW)
    assert values["vdd_min_v"] >= row("clamp_gghv_reverse")["min"]
    assert "row clamp_gghv_reverse, met on the schematic" in printed


# The narrowed clamp of the planted fault

def test_narrowed_clamp_fails_the_reverse_row(tmp_path):
    text = NARROW.read_text()
    assert text.startswith("Deliberate test bug.")
    copy = tmp_path / clamp_gghv.SPEC.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    shutil.copy(clamp_gghv.SPEC, copy)
    subprocess.run(["patch", "-p1", "--quiet"], input=text, text=True, cwd=tmp_path, check=True)
    narrow = cell_spec.load(copy)
    assert clamp_gghv.clamp(narrow).total_width == 20.0
    assert clamp_gghv.clamp(clamp_gghv.load_spec()).total_width == 138.0

    values, printed = simulate("clamp_gghv_pulse", SLOW, write_schematic(narrow, tmp_path / "schematic"),
                               tmp_path / "run")
    assert values["vdd_min_v"] < row("clamp_gghv_reverse")["min"]
    assert "row clamp_gghv_reverse, missed on the schematic" in printed


# The spec, its kind and its schematic

def test_spec_is_one_grounded_gate_clamp():
    spec = clamp_gghv.load_spec()
    assert [(pin.name, pin.use) for pin in spec.pins] == [("VDD", "power"), ("VSS", "ground")]
    device = clamp_gghv.clamp(spec)
    assert (device.sizes["w"], device.sizes["l"], device.sizes["nf"]) == (1.5, 0.45, 92)


def test_kind_places_the_clamp_and_wants_extraction():
    kind = kinds.of(clamp_gghv.load_spec())
    assert (kind.name, kind.places, kind.extracted, kind.timing) == ("clamp_gghv", ("sg13_hv_nmos",), True, None)


def spec_with(tmp_path, change):
    data = yaml.safe_load(clamp_gghv.SPEC.read_text())
    change(data["devices"])
    path = tmp_path / clamp_gghv.SPEC.name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return cell_spec.load(path)


def second_clamp(devices):
    devices.append(dict(devices[0]) | {"name": "MH2"})


def gate_on_vdd(devices):
    devices[0]["g"] = "VDD"


def thin_oxide(devices):
    devices[0].update(device="sg13_lv_nmos", l=0.13)


@pytest.mark.parametrize("change, says", [(second_clamp, "2 devices, 2 of that kind"),
                                          (gate_on_vdd, "1 devices, 0 of that kind"),
                                          (thin_oxide, "1 devices, 0 of that kind")])
def test_clamp_stops_on_other_devices(tmp_path, change, says):
    with pytest.raises(BuildError, match=says):
        clamp_gghv.clamp(spec_with(tmp_path, change))


def test_schematic_lists_every_finger():
    spec = clamp_gghv.load_spec()
    lines = clamp_gghv.schematic(spec).splitlines()
    fingers = [line for line in lines if line.startswith("MH_")]
    assert len(fingers) == 92 == len({line.split()[0] for line in fingers})
    assert all(line.endswith("VDD VSS VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1") for line in fingers)
    assert sum(device.total_width for device in clamp_gghv.fingered(spec).devices) == pytest.approx(138.0)
    together = clamp_gghv.schematic(spec, apart=False).splitlines()
    assert [line for line in together if line.startswith("MH")] == ["MH VDD VSS VSS VSS sg13_hv_nmos w=138u l=0.45u ng=92 m=1"]


# Corners and the finger deck

@pytest.mark.parametrize("corner_name, volts", [(TYPICAL, 3.3), (SLOW, 3.0), (FAST, 3.6)])
def test_vddh_is_the_corner_parameter(corner_name, volts):
    assert clamp_gghv.vddh(corner_name) == volts
    assert clamp_gghv.corner(corner_name).vdd == volts


def limits_with(tmp_path, change):
    text = esd.LIMITS.read_text()
    assert change(text) != text
    path = tmp_path / "limits.toml"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("params = {vddh = 3.0}\n", ""), "no vddh parameter"),
    (lambda text: text.replace("params = {vddh = 3.0}", 'params = {vddh = "3.0"}'), "no vddh parameter"),
    (lambda text: text.replace("params = {vddh = 3.0}", "params = {vddh = -3.0}"), "no vddh parameter"),
])
def test_vddh_stops_on_a_missing_or_garbled_parameter(tmp_path, change, says):
    with pytest.raises(BuildError, match=says):
        clamp_gghv.vddh(SLOW, limits_with(tmp_path, change))


def test_vddh_stops_on_an_unknown_corner():
    with pytest.raises(BuildError, match="no corner named no_such_corner"):
        clamp_gghv.vddh("no_such_corner")


@pytest.mark.parametrize("corner_name, temp, supply, lines", [
    (SLOW, None, None, ["voff_d off_d 0 3\n", ".temp 125\n", "mos_ss\n"]),
    (SLOW, None, 1.2, ["voff_d off_d 0 1.2\n", ".temp 125\n", "mos_ss\n"]),
    (FAST, None, None, ["voff_d off_d 0 3.6\n", ".temp -40\n", "mos_ff\n"]),
    (FAST, clamp_gghv.HOT, None, ["voff_d off_d 0 3.6\n", ".temp 125\n", "mos_ff\n"]),
])
def test_finger_deck_follows_supply_and_temperature(corner_name, temp, supply, lines):
    device = clamp_gghv.clamp(clamp_gghv.load_spec())
    deck = clamp_gghv.finger_deck(device, clamp_gghv.corner(corner_name, temp, supply), esd.kit_root())
    for line in lines + ["w=1.5u l=0.45u ng=1\n"]:
        assert line in deck


# Crossing of the pulse current

def linear(ohms_per_finger, end, step=0.01):
    return [(index * step, index * step / ohms_per_finger) for index in range(round(end / step) + 1)]


def test_crossing_solves_a_linear_clamp():
    # fifty fingers of 1 kohm are 20 ohm, which carry 50 mA at 1 V
    assert clamp_gghv.crossing(linear(1000.0, 2.0), 50) == pytest.approx(1.0, rel=1e-6)


def test_crossing_holds_a_sweep_that_just_reaches_the_current():
    assert clamp_gghv.crossing(linear(1000.0, 1.0), 50) == pytest.approx(1.0, rel=1e-6)


def test_crossing_stops_on_a_sweep_just_short_of_the_current():
    with pytest.raises(BuildError, match="short of 50 mA"):
        clamp_gghv.crossing(linear(1000.0, 0.99), 50)


def test_crossing_stops_on_a_sweep_that_starts_above_the_current():
    with pytest.raises(BuildError, match="starts at"):
        clamp_gghv.crossing([(0.0, 0.01), (0.01, 0.02)], 10)


@pytest.mark.parametrize("sweep, fingers", [([(0.0, 0.0), (0.01, float("nan"))], 10), (linear(1000.0, 2.0), 0)])
def test_crossing_stops_on_garbled_input(sweep, fingers):
    with pytest.raises(BuildError):
        clamp_gghv.crossing(sweep, fingers)


def test_summed_adds_point_by_point_and_stops_on_other_points():
    assert clamp_gghv.summed([(0.0, 1.0), (0.5, 2.0)], [(0.0, 3.0), (0.5, 5.0)]) == [(0.0, 4.0), (0.5, 7.0)]
    with pytest.raises(BuildError, match="do not share"):
        clamp_gghv.summed([(0.0, 1.0), (0.5, 2.0)], [(0.0, 3.0), (0.6, 5.0)])


def test_leakage_scales_with_width_over_the_finger():
    run = clamp_gghv.FingerRun(1.5, 3e-12, [], [], [], None)
    where = clamp_gghv.corner(SLOW)
    one = clamp_gghv.Hand(where, 138.0, 92, run)
    assert one.i_na == pytest.approx(0.276)
    assert dataclasses.replace(one, width=276.0).i_na == pytest.approx(0.552)


# Bench output

def test_reader_gives_every_value():
    assert esd.read_log(CASES / "pulse_good.log", NAMES["clamp_gghv_pulse"]) == {"vdd_min_v": -1.694003,
                                                                                  "vdd_max_v": 29.11463}
    assert esd.read_log(CASES / "leak_good.log", NAMES["clamp_gghv_leak"]) == {"i_na": 1.166623,
                                                                                "i_1v2_na": 0.6067529}


@pytest.mark.parametrize("case, bench_name, says", [
    ("pulse_missing.log", "clamp_gghv_pulse", "no value for vdd_min_v"),
    ("pulse_garbled.log", "clamp_gghv_pulse", "gives vdd_min_v no number"),
    ("pulse_no_step.log", "clamp_gghv_pulse", "ran no step"),
    ("leak_failed.log", "clamp_gghv_leak", "the measure i_1v2_na failed"),
    ("no_such.log", "clamp_gghv_pulse", "does not exist"),
])
def test_reader_stops(case, bench_name, says):
    with pytest.raises(BuildError, match=says):
        esd.read_log(CASES / case, NAMES[bench_name])
