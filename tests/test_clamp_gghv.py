import dataclasses
import functools
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from bulwarc import ROOT, BuildError, clamp_gghv, esd, kinds, layout, rules, views
from bulwarc import spec as cell_spec

CASES = ROOT / "tests" / "cases" / "clamp_gghv"
NARROW = ROOT / "tests" / "faults" / "clamp_gghv_narrow.patch"

TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
FAST = "fast_1p32V_m40C"
CORNERS = [TYPICAL, SLOW, FAST]

NAMES = {
    "clamp_gghv_leak": ["i_na", "i_1v2_na"],
    "clamp_gghv_pulse": ["vdd_min_v", "vdd_max_v"],
}

ROWS = {row.name: row for row in clamp_gghv.rows()}
BINDING = [name for name, row in ROWS.items() if not row.stretch]

# A factor of 2 either way, or a figure of the wrong sign, falls outside.
LOW, HIGH = 0.7, 1.4


def agrees(bench, hand):
    return LOW <= bench / hand <= HIGH


# Bench runs on the extracted cell, and hand figures

@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("clamp_gghv")


@pytest.fixture(scope="module")
def verdicts(work):
    """Every row at every corner, from signoff sim runs on the extracted cell, one corner at a time."""
    return clamp_gghv.check(run_root=work / "rows")


def measured(verdicts, name, corner_name):
    found = [verdict for verdict in verdicts if verdict.row.name == name and verdict.corner == corner_name]
    assert len(found) == 1
    return found[0].value


@functools.cache
def hand(work, corner_name, temp=None, supply=None):
    return clamp_gghv.hand(clamp_gghv.corner(corner_name, temp, supply), run_root=work / "hand")


def figures(verdicts, work, kind, corner_name):
    """(bench, hand) of one figure; the reverse figure is the drop below VSS, which is all of it."""
    if kind == "leakage at 125 C":
        return measured(verdicts, "clamp_gghv_leak_hot", corner_name), hand(work, corner_name, clamp_gghv.HOT).i_na
    if kind == "leakage at 1.2 V":
        return (measured(verdicts, "clamp_gghv_leak_1v2", corner_name),
                hand(work, corner_name, None, clamp_gghv.LOW_SUPPLY).i_na)
    if kind == "reverse drop":
        return 0 - measured(verdicts, "clamp_gghv_reverse", corner_name), hand(work, corner_name).reverse_drop
    return measured(verdicts, "clamp_gghv_forward", corner_name), hand(work, corner_name).forward


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("name", BINDING)
def test_row_holds_on_the_extracted_cell(verdicts, name, corner_name):
    found = [verdict for verdict in verdicts if verdict.row.name == name and verdict.corner == corner_name]
    assert len(found) == 1 and found[0].met, found[0].line


# Leakage at its worst points (the fast process at 125 C, and the slow corner at 1.2 V), where it is
# nanoamps: at 25 C and below it is picoamps. The reverse figure binds at the slow corner and is
# held at all three; the forward figure is breakdown and is held at the typical corner.
CHOSEN = [
    ("leakage at 125 C", FAST),
    ("leakage at 1.2 V", SLOW),
    ("reverse drop", SLOW),
    ("reverse drop", TYPICAL),
    ("reverse drop", FAST),
    ("forward", TYPICAL),
]


@pytest.mark.parametrize("kind, corner_name", CHOSEN)
def test_bench_agrees_with_hand(verdicts, work, kind, corner_name):
    bench, by_hand = figures(verdicts, work, kind, corner_name)
    assert agrees(bench, by_hand), f"bench {bench:.4g}, hand {by_hand:.4g}"


@pytest.mark.parametrize("kind, corner_name", CHOSEN)
@pytest.mark.parametrize("fault", ["doubled", "halved", "swapped"])
def test_band_catches_planted_bench_fault(verdicts, work, kind, corner_name, fault):
    bench, by_hand = figures(verdicts, work, kind, corner_name)
    planted = {"doubled": bench * 2, "halved": bench / 2, "swapped": -bench}[fault]
    assert not agrees(planted, by_hand)


@pytest.mark.parametrize("corner_name", [
    TYPICAL,
    pytest.param(SLOW, marks=pytest.mark.xfail(strict=True, reason=(
        "at 125 C and the slow process the drain junction carries 63% of the pulse, so the junction "
        "alone reaches 50 mA at -2.36 V, 1.32 times the extracted cell's drop of 1.78 V and inside the band"))),
    FAST,
])
def test_drain_junction_alone_misses(verdicts, work, corner_name):
    """A diode hand figure, which leaves out the channel that conducts with the drain as its source."""
    bench, _ = figures(verdicts, work, "reverse drop", corner_name)
    assert not agrees(bench, hand(work, corner_name).diode_drop)


# The own check of the rows

def just_past(one):
    """A figure just past the row's limit, on the side that misses."""
    if one.least is not None:
        return one.least - 1e-6 * max(1.0, abs(one.least))
    return one.most + 1e-6 * max(1.0, abs(one.most))


def at_limit(one):
    return one.least if one.least is not None else one.most


@pytest.mark.parametrize("name", list(ROWS))
def test_a_figure_just_past_the_limit_misses_and_one_at_it_is_met(name):
    one = ROWS[name]
    assert not one.meets(just_past(one))
    assert one.meets(at_limit(one))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "-1.7"])
def test_a_garbled_figure_stops(value):
    with pytest.raises(BuildError, match="is not a figure"):
        ROWS["clamp_gghv_reverse"].meets(value)


def test_locked_rows_are_read_with_their_bounds_and_temperatures():
    assert set(BINDING) == {"clamp_gghv_leak", "clamp_gghv_leak_1v2", "clamp_gghv_leak_hot", "clamp_gghv_reverse"}
    assert (ROWS["clamp_gghv_leak"].most, ROWS["clamp_gghv_leak"].temp) == (100.0, None)
    assert (ROWS["clamp_gghv_leak_1v2"].figure, ROWS["clamp_gghv_leak_1v2"].most) == ("i_1v2_na", 100.0)
    assert (ROWS["clamp_gghv_leak_hot"].most, ROWS["clamp_gghv_leak_hot"].temp) == (1000.0, 125.0)
    assert (ROWS["clamp_gghv_reverse"].least, ROWS["clamp_gghv_reverse"].most) == (-2.0, None)
    assert ROWS["clamp_gghv_forward"].stretch


def planted_run(values, calls):
    """A stand-in for signoff sim that gives the same figures at every corner and records each run."""
    def run(bench, corner_name, temp, folder, config):
        calls.append((bench, corner_name, temp))
        return {name: values[name] for name in NAMES[bench]}, ""
    return run


def test_check_runs_each_bench_once_a_corner_and_temperature():
    calls = []
    values = {name: 0.0 for names in NAMES.values() for name in names}
    clamp_gghv.check(run=planted_run(values, calls))
    # the slow corner's own temperature is the hot rows' 125 C, so one run serves both
    assert sorted(calls) == sorted([
        ("clamp_gghv_leak", TYPICAL, 25.0), ("clamp_gghv_leak", TYPICAL, 125.0),
        ("clamp_gghv_leak", SLOW, 125.0),
        ("clamp_gghv_leak", FAST, -40.0), ("clamp_gghv_leak", FAST, 125.0),
        ("clamp_gghv_pulse", TYPICAL, 25.0), ("clamp_gghv_pulse", SLOW, 125.0), ("clamp_gghv_pulse", FAST, -40.0)])


@pytest.mark.parametrize("name", BINDING)
def test_check_misses_a_row_planted_just_past_its_limit(name, monkeypatch, capsys):
    one = ROWS[name]
    values = {}
    for other in ROWS.values():
        values.setdefault(other.figure, at_limit(other))
    values[one.figure] = just_past(one)
    calls = []
    monkeypatch.setattr(clamp_gghv, "simulate", planted_run(values, calls))
    assert clamp_gghv.main(["--rows"]) == 1
    printed = capsys.readouterr().out
    for corner_name in CORNERS:
        assert f"row {name} missed at {corner_name}" in printed
    total = len(BINDING) * len(CORNERS)
    assert f" of {total} binding rows met" in printed and f"{total} of {total}" not in printed


def test_check_passes_every_row_at_its_limit(monkeypatch, capsys):
    values = {}
    for one in ROWS.values():
        values.setdefault(one.figure, at_limit(one))
    monkeypatch.setattr(clamp_gghv, "simulate", planted_run(values, []))
    assert clamp_gghv.main(["--rows", "--benches", "clamp_gghv_leak"]) == 0
    assert f"{3 * len(CORNERS)} of {3 * len(CORNERS)} binding rows met" in capsys.readouterr().out


def test_check_that_cannot_run_fails(monkeypatch, capsys):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert clamp_gghv.main(["--rows", "--corners", SLOW]) == 1
    assert "signoff is not installed" in capsys.readouterr().err


def stub_signoff(monkeypatch, code, printed, log=None):
    """signoff sim replaced by a stand-in that exits with code, prints printed and leaves log as run.log."""
    def run(command, cwd, **options):
        if log is not None:
            folder = Path(cwd) / command[command.index("--out") + 1] / "spec"
            folder.mkdir(parents=True)
            shutil.copy(log, folder / "run.log")
        return subprocess.CompletedProcess(command, code, printed, "")
    monkeypatch.setattr(shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(subprocess, "run", run)


EXTRACTED = "Not a sign-off. Extracted netlists; runs in the folder\n"


def test_simulate_reads_the_run_log_of_the_extracted_cell(tmp_path, monkeypatch):
    stub_signoff(monkeypatch, 1, EXTRACTED, CASES / "pulse_good.log")
    values, _ = clamp_gghv.simulate("clamp_gghv_pulse", SLOW, 125.0, tmp_path / "run")
    assert values == {"vdd_min_v": -1.694003, "vdd_max_v": 29.11463}


@pytest.mark.parametrize("code, printed, log, says", [
    (2, "SIGNOFF ERROR: no such bench\n", None, "exited 2"),
    (0, "Not a sign-off. Schematics; runs in the folder\n", CASES / "pulse_good.log", "did not run on the extracted cell"),
    (0, EXTRACTED, None, "holds 0 run logs"),
    (0, EXTRACTED, CASES / "pulse_missing.log", "no value for vdd_min_v"),
])
def test_simulate_stops_on_a_run_it_cannot_read(tmp_path, monkeypatch, code, printed, log, says):
    stub_signoff(monkeypatch, code, printed, log)
    with pytest.raises(BuildError, match=says):
        clamp_gghv.simulate("clamp_gghv_pulse", SLOW, 125.0, tmp_path / "run")


REVERSE = 'figure = "clamp_gghv_pulse.vdd_min_v"\nmin = -2.0\n'


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(REVERSE, 'figure = "clamp_gghv_pulse.vdd_min_v"\n'), "neither min nor max"),
    (lambda text: text.replace(REVERSE, 'figure = "clamp_gghv_pulse.vdd_min_v"\nmin = "-2.0"\n'),
     "min '-2.0' is not a number"),
    (lambda text: text.replace(REVERSE, 'figure = "clamp_gghv_pulse.vdd_low"\nmin = -2.0\n'),
     "no figure of the benches"),
    (lambda text: text.replace("at = {temp = [125]}\n\n[[spec]]\nname = \"clamp_gghv_reverse\"",
                               "at = {temp = [125], vdd = [3.3]}\n\n[[spec]]\nname = \"clamp_gghv_reverse\""),
     "takes only one temperature"),
    (lambda text: text.replace('cell = "bw_clamp_gghv"', 'cell = "bw_clamp_other"'), "no binding row"),
])
def test_rows_stop_on_a_missing_or_garbled_row(tmp_path, change, says):
    with pytest.raises(BuildError, match=says):
        clamp_gghv.rows(limits_with(tmp_path, change))


# The narrowed clamp of the planted fault

def test_narrowed_clamp_misses_the_reverse_row_on_the_extracted_cell(tmp_path):
    """The fault's patch on a copy of the spec, laid out and simulated by signoff sim in a project of its own."""
    text = NARROW.read_text()
    assert text.startswith("Deliberate test bug.")
    project = tmp_path / "project"
    copy = project / clamp_gghv.SPEC.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    shutil.copy(clamp_gghv.SPEC, copy)
    subprocess.run(["patch", "-p1", "--quiet"], input=text, text=True, cwd=project, check=True)
    narrow = cell_spec.load(copy)
    assert clamp_gghv.clamp(narrow).total_width == 20.0
    assert clamp_gghv.clamp(clamp_gghv.load_spec()).total_width == 138.0

    table = rules.load()
    layout.write(layout.build(narrow, table, run_dir=tmp_path / "magic"), project / "build" / "gds" / f"{narrow.name}.gds")
    for path in ("signoff/bulwarc.toml", "signoff/bulwarc.limits.toml", "benches/clamp_gghv_pulse.sp"):
        (project / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, project / path)
    (project / "cdl").mkdir()
    (project / "cdl" / f"{narrow.name}.cdl").write_text(views.cdl(narrow, "cells/bw_clamp_gghv.yaml"))

    found = clamp_gghv.check([SLOW], ["clamp_gghv_pulse"], run_root=tmp_path / "rows",
                             config=project / "signoff" / "bulwarc.toml")
    reverse = next(verdict for verdict in found if verdict.row.name == "clamp_gghv_reverse")
    assert not reverse.met
    assert reverse.line.startswith("row clamp_gghv_reverse missed at slow_1p08V_125C")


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


def test_library_cdl_lists_every_finger():
    spec = clamp_gghv.load_spec()
    text = views.cdl(spec, "cells/bw_clamp_gghv.yaml")
    assert clamp_gghv.schematic(spec) == views.cdl(spec, "cells/bw_clamp_gghv.yaml")
    fingers = [line for line in text.splitlines() if line.startswith("MH_")]
    assert len(fingers) == 92 == len({line.split()[0] for line in fingers})
    assert all(line.endswith("VDD VSS VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1") for line in fingers)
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


# Liberty leakage at the corner's vddh against the hand figure

@pytest.mark.parametrize("fault", [None, "doubled", "halved", "at vdd"])
def test_liberty_leakage_at_vddh_agrees_with_hand(work, fault):
    from bulwarc import libfile

    path = ROOT / "build" / "lib" / "bulwarc_slow_1p08V_125C.lib"
    assert path.is_file(), f"{path} is missing: run make first"
    library = libfile.read(path, ["bw_clamp_gghv"])
    stated = library.number(library.cell("bw_clamp_gghv"), "cell_leakage_power", "bw_clamp_gghv") * library.leakage
    volts = clamp_gghv.vddh(SLOW)
    found = hand(work, SLOW)
    if fault == "at vdd":
        # the figure of a writer that took the corner's vdd (1.08 V) for the clamp's supply
        found, volts = hand(work, SLOW, supply=1.08), 1.08
    watts = found.i_na * 1e-9 * volts * {None: 1, "doubled": 2, "halved": 0.5, "at vdd": 1}[fault]
    assert agrees(stated, watts) is (fault is None), f"Liberty {stated:.4g} W, hand {watts:.4g} W"
