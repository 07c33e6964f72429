"""Tests of the pad-list reader, bw_strip written from its own pad list, and a strip of 3 inputs and 5 outputs
built through OpenROAD."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError, padlist
from bulwarc.checks import strip

CASES = Path(__file__).parent / "cases" / "padlist"
DEMO = CASES / "strip_3in_5out.csv"
BLOCK = ROOT / "block"


# Reader

def test_demo_list_reads_its_channels():
    read = padlist.read(DEMO)
    assert read.name == "strip_3in_5out"
    assert [len(read.of(kind)) for kind in padlist.KINDS] == [3, 5, 0, 0, 2]
    assert read.of("output")[1].pad.name == "pad_led[0]" and read.of("output")[1].line == 7
    assert sorted(read.buses) == ["led", "pad_led"]


@pytest.mark.parametrize("name, message", [
    ("unknown_kind", r"unknown_kind.csv:3: unknown channel kind 'analog'"),
    ("repeated_port", r"repeated_port.csv:5: port PAD_A is named again, first on line 2"),
    ("empty", r"empty.csv:2: no channel follows the header"),
    ("garbled", r"garbled.csv:3: 2 fields where the header has 3, in 'output,PAD_Y;CORE_Y'"),
    ("bad_name", r"bad_name.csv:3: cannot read 'CORE Y' as a port name"),
    ("bad_header", r"bad_header.csv:1: the header must be kind,pad,core"),
    ("bus_hole", r"bus_hole.csv:2: bus PAD_A has no bit 1 between 0 and 2"),
    ("five_clamps", r"five_clamps.csv:7: clamp_hv number 5, and the 3.3 V section holds at most 4"),
    ("no_clamp", r"no_clamp.csv:2: the list has no clamp_hv channel"),
    ("two_ties", r"two_ties.csv:4: a second tie_hi channel"),
    ("mixed_roles", r"mixed_roles.csv:4: CORE_B\[1\] takes another role or form than CORE_B on line 3"),
    ("missing_port", r"missing_port.csv:2: the input channel needs its core port"),
    ("clamp_port", r"clamp_port.csv:3: the clamp_hv channel has no pad port, but 'PAD_H' is given"),
    ("supply_port", r"supply_port.csv:2: cannot read 'VDD' as a port name"),
])
def test_faulty_pad_list_fails_and_names_the_line(name, message):
    with pytest.raises(BuildError, match=message):
        padlist.read(CASES / f"{name}.csv")


def test_four_clamps_fit_in_the_section():
    read = padlist.read(CASES / "four_clamps.csv")
    assert padlist.plan(read).domain_sites == 2 + 2 * 163 + 2 + 3


def test_missing_pad_list_fails(tmp_path):
    with pytest.raises(BuildError, match="nothing.csv: no such file"):
        padlist.read(tmp_path / "nothing.csv")


def test_empty_file_fails_on_its_first_line(tmp_path):
    (tmp_path / "blank.csv").write_text("")
    with pytest.raises(BuildError, match="blank.csv:1: holds no header"):
        padlist.read(tmp_path / "blank.csv")


def test_pad_list_that_is_not_text_fails(tmp_path):
    (tmp_path / "binary.csv").write_bytes(b"kind,pad,core\n\xff\xfe\n")
    with pytest.raises(BuildError, match="binary.csv: cannot be read"):
        padlist.read(tmp_path / "binary.csv")


def test_file_name_that_is_no_verilog_name_fails(tmp_path):
    shutil.copy(DEMO, tmp_path / "3in-5out.csv")
    with pytest.raises(BuildError, match="'3in-5out' is no Verilog name"):
        padlist.read(tmp_path / "3in-5out.csv")


def test_run_folder_of_bw_strip_is_refused():
    with pytest.raises(BuildError, match="build/strip is bw_strip's own run folder"):
        padlist.write(DEMO, ROOT / "build" / "strip")


# bw_strip from its pad list

@pytest.mark.parametrize("name", ["bw_strip.v", "supplies.csv", "domain.tcl", "ports.tcl"])
def test_bw_strip_tables_are_those_its_pad_list_writes(name):
    read = padlist.read(BLOCK / "bw_strip.csv")
    written = padlist.tables(read, padlist.plan(read))
    assert written[name] == (BLOCK / name).read_text()


def test_bw_strip_plan_is_the_floorplan_of_its_configuration():
    read = padlist.read(BLOCK / "bw_strip.csv")
    plan = padlist.plan(read)
    settings = dict(line.removeprefix("export ").split(" = ", 1) for line in (BLOCK / "config.mk").read_text().splitlines()
                    if line.startswith("export ") and " = " in line)
    assert padlist.microns(plan.die()) == settings["DIE_AREA"]
    assert padlist.microns(plan.core()) == settings["CORE_AREA"]


# The 3-in, 5-out strip through OpenROAD flow scripts, from an empty run folder

@pytest.fixture(scope="module")
def demo(tmp_path_factory):
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set, so the strip cannot be built")
    if not (ROOT / "build" / "platform" / "config.mk").is_file():
        pytest.fail("no platform overlay under build/platform: run make before testing")
    run = tmp_path_factory.mktemp("strips") / "strip_3in_5out"
    padlist.write(DEMO, run)
    done = subprocess.run(["make", "-j1", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={run / 'config.mk'}"],
                          capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    final = run / "results" / "ihp-sg13g2" / "strip_3in_5out" / "base" / "6_final.odb"
    assert done.returncode == 0 and final.is_file(), (done.stdout + done.stderr)[-4000:]
    return run, final


def test_demo_strip_passes_the_strip_netlist_check(demo):
    run, final = demo
    done = subprocess.run([sys.executable, "-m", "bulwarc.checks.strip", str(final), "--netlist",
                           str(run / "strip_3in_5out.v"), "--supplies", str(run / "supplies.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, ""), done.stdout
    assert done.stdout.splitlines()[-1].startswith("strip_3in_5out: 25 instances of strip_3in_5out.v")
    assert done.stdout.splitlines()[-1].endswith("supply ports VDD, VDDH, VSS, 0 faults, pass")


def test_demo_strip_passes_the_floorplan_check(demo):
    _, final = demo
    done = subprocess.run([sys.executable, "-m", "bulwarc.checks.floorplan", str(final)], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, ""), done.stdout
