"""Tests of the strip netlist check, on the cases under tests/cases/strip and on odb files that OpenROAD writes."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from bulwarc import ROOT, BuildError
from bulwarc.checks import strip
from bulwarc.checks.access import PLATFORM, flow_home

CASES = Path(__file__).parent / "cases" / "strip"
CASE = CASES / "strip_case.v"
CASE_SUPPLIES = CASES / "supplies.csv"
VARIANTS = CASES / "variants.py"
CELLS = ("bw_esd_sec", "bw_buf_8", "bw_inv_8", "bw_tiehilo", "bw_antenna", "bw_clamp_rc", "bw_clamp_gghv", "bw_tap",
         "bw_railbreak", "bw_fill")

# terminals as the committed LEFs give them: (use, direction)
SUPPLY_PINS = {"VDD": ["POWER", "INOUT"], "VSS": ["GROUND", "INOUT"]}
MASTERS = {
    "bw_esd_sec": {"PAD": ["SIGNAL", "INPUT"], "CORE": ["SIGNAL", "OUTPUT"], **SUPPLY_PINS},
    "bw_buf_8": {"A": ["SIGNAL", "INPUT"], "X": ["SIGNAL", "OUTPUT"], **SUPPLY_PINS},
    "bw_inv_8": {"A": ["SIGNAL", "INPUT"], "Y": ["SIGNAL", "OUTPUT"], **SUPPLY_PINS},
    "bw_tiehilo": {"HI": ["SIGNAL", "OUTPUT"], "LO": ["SIGNAL", "OUTPUT"], **SUPPLY_PINS},
    "bw_tap": dict(SUPPLY_PINS),
    "bw_railbreak": dict(SUPPLY_PINS),
    "bw_fill": dict(SUPPLY_PINS),
}

# physical cells at their lower left corners in dbu, one row of the 1.2 V rows and a domain HV beside it
ROW = 7560
HV_REGION = [10080, ROW, 20160, 2 * ROW]
WIDTHS = {"bw_tap": 960, "bw_railbreak": 960, "bw_fill": 480}
PHYSICAL = [["TAP_0", "bw_tap", 0, ROW], ["FILLER_0", "bw_fill", 960, ROW], ["FILLER_1", "bw_fill", 1440, ROW],
            ["FILLER_2", "bw_fill", 1920, ROW], ["RAILBREAK_0", "bw_railbreak", 10080, ROW],
            ["TAP_1", "bw_tap", 19200, ROW]]
HV_CELLS = ("RAILBREAK_0", "TAP_1")


@pytest.fixture(scope="module")
def case():
    netlist = strip.read_netlist(CASE)
    return netlist, strip.read_supplies(CASE_SUPPLIES, netlist)


def box_of(master, x, y):
    return [x, y, x + WIDTHS.get(master, 960), y + ROW]


def block_of(netlist, supplies, physical=PHYSICAL):
    """The block as OpenROAD would return it for a faultless strip: nets named as in the netlist."""
    instances = {}
    for name, instance in netlist.instances.items():
        pins = {pin: None for pin in MASTERS[instance.master]}
        pins.update(instance.pins)
        pins.update(supplies.nets[name])
        instances[name] = {"master": instance.master, "pins": pins, "box": None}
    for name, master, x, y in physical:
        power = "VDDH" if name in HV_CELLS else "VDD"
        instances[name] = {"master": master, "pins": {"VDD": power, "VSS": "VSS"}, "box": box_of(master, x, y)}
    ports = {port: {"net": port, "direction": direction.upper(), "type": "SIGNAL"}
             for port, direction in netlist.ports.items()}
    for port, kind in (("VDD", "POWER"), ("VDDH", "POWER"), ("VSS", "GROUND")):
        ports[port] = {"net": port, "direction": "INOUT", "type": kind}
    masters = {instance["master"]: MASTERS[instance["master"]] for instance in instances.values()}
    return {"block": netlist.module, "masters": masters, "instances": instances, "ports": ports,
            "domains": {"HV": [HV_REGION]}}


def faults_of(netlist, supplies, block):
    return strip.compare(netlist, supplies, block).faults


def rename(block, old, new):
    for instance in block["instances"].values():
        for pin, net in instance["pins"].items():
            if net == old:
                instance["pins"][pin] = new
    for port in block["ports"].values():
        if port["net"] == old:
            port["net"] = new


# Verilog

def test_strip_case_is_read_with_its_buses_and_open_pin(case):
    netlist, _ = case
    assert netlist.module == "strip_case"
    assert list(netlist.ports)[:4] == ["pad_in[2]", "pad_in[1]", "pad_in[0]", "core_in[2]"]
    assert netlist.ports["core_out[1]"] == "input" and netlist.ports["tie_lo"] == "output"
    assert len(netlist.ports) == 13 and len(netlist.instances) == 12
    assert netlist.instances["in_buf_2"].master == "bw_buf_8"
    assert netlist.instances["in_buf_2"].pins == {"A": "pad_mid[2]", "X": "core_in[2]"}
    assert netlist.instances["hv_tie_0"].pins == {"HI": "hv_hi", "LO": None}


def test_ports_declared_in_the_header_read_as_in_the_body(case):
    netlist = strip.read_netlist(CASES / "ansi.v")
    assert netlist.ports == {"pad_in[1]": "input", "pad_in[0]": "input", "core_in[1]": "output",
                             "core_in[0]": "output", "tie_hi": "output", "tie_lo": "output"}
    assert {name: instance.pins for name, instance in netlist.instances.items()} == \
        {name: instance.pins for name, instance in case[0].instances.items() if name in netlist.instances}


def test_the_strip_netlist_and_its_supply_table_read():
    netlist = strip.read_netlist(strip.NETLIST)
    supplies = strip.read_supplies(strip.SUPPLIES, netlist)
    assert netlist.module == "bw_strip"
    assert {instance.master for instance in netlist.instances.values()} <= set(CELLS)
    assert set(supplies.nets) == set(netlist.instances)


@pytest.mark.parametrize("name, message", [
    ("assign", r"assign.v:4: 'assign' is outside the structural subset"),
    ("positional", r"positional.v:4: instance in_buf_0: only named connections"),
    ("undeclared", r"undeclared.v:4: in_esd_0/CORE: net pad_mid is not declared"),
    ("whole_bus", r"whole_bus.v:4: in_buf_0/A: pad_in is a bus of 2 bits and the pin takes one"),
    ("out_of_range", r"out_of_range.v:4: in_buf_0/A: pad_in\[2\] is outside pad_in\[1:0\]"),
    ("scalar_index", r"scalar_index.v:4: in_buf_0/A: pad_in is not a bus"),
    ("constant", r"constant.v:3: expected a net for in_buf_0/A, found '1'"),
    ("concatenation", r"concatenation.v:4: expected a net for in_buf_0/A, found '\{'"),
    ("parameter", r"parameter.v:4: expected an instance name, found '#'"),
    ("escaped", r"escaped.v:4: expected an instance name, found '\\\\'"),
    ("two_modules", r"two_modules.v:7: holds more than one module"),
    ("unclosed", r"unclosed.v:4: module unclosed_case has no endmodule"),
    ("unclosed_comment", r"unclosed_comment.v:4: comment is not closed"),
    ("duplicate_instance", r"duplicate_instance.v:5: instance in_buf_0 is declared twice"),
    ("duplicate_pin", r"duplicate_pin.v:4: instance in_buf_0 connects pin A twice"),
    ("no_direction", r"no_direction.v:4: port core_in has no direction"),
    ("two_instances_in_one", r"two_instances_in_one.v:4: expected ';', found ','"),
    ("trailing_comma", r"trailing_comma.v:4: instance in_buf_0 ends its connections with a comma"),
    ("empty", r"empty.v:1: holds no module"),
])
def test_netlist_outside_the_subset_fails(name, message):
    with pytest.raises(BuildError, match=message):
        strip.read_netlist(CASES / f"{name}.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BuildError, match="no_strip.v: no such file"):
        strip.read_netlist(tmp_path / "no_strip.v")


def test_netlist_that_is_not_text_fails(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_bytes(b"module \xff\xfe;")
    with pytest.raises(BuildError, match="garbled.v: cannot be read"):
        strip.read_netlist(garbled)


# Supply table

def test_supply_table_is_read_by_instance(case):
    _, supplies = case
    assert supplies.pins == ["VDD", "VSS"]
    assert supplies.nets["hv_tie_0"] == {"VDD": "VDDH", "VSS": "VSS"}
    assert supplies.domains == {"CORE": {"VDD": "VDD", "VSS": "VSS"}, "HV": {"VDD": "VDDH", "VSS": "VSS"}}


def test_supply_table_without_a_comment_line_reads(case):
    assert strip.read_supplies(CASES / "plain.csv", case[0]).nets == case[1].nets


@pytest.mark.parametrize("name, message", [
    ("extra_instance", r"extra_instance.csv:8: instance in_buf_3 is not in strip_case.v"),
    ("unlisted", r"unlisted.csv: no entry for hv_tie_0 of strip_case.v"),
    ("short_row", r"short_row.csv:7: 2 fields where the header has 3"),
    ("long_row", r"long_row.csv:7: 4 fields where the header has 3"),
    ("empty_field", r"empty_field.csv:7: cannot read '' in 'in_buf_1,,VSS'"),
    ("quoted", r"quoted.csv:7: cannot read '\"VDD\"'"),
    ("twice", r"twice.csv:8: instance in_buf_1 is listed twice"),
    ("domain_twice", r"domain_twice.csv:17: domain HV is listed twice"),
    ("domain_unnamed", r"domain_unnamed.csv:16: cannot read 'domain:'"),
    ("bad_header", r"bad_header.csv:2: the header must be instance followed by the supply pins"),
    ("repeated_pin", r"repeated_pin.csv:2: the header must be"),
    ("no_pins", r"no_pins.csv:2: the header must be"),
    ("comments_only", r"comments_only.csv: holds no header"),
])
def test_garbled_supply_table_fails(case, name, message):
    with pytest.raises(BuildError, match=message):
        strip.read_supplies(CASES / f"{name}.csv", case[0])


def test_missing_supply_table_fails(case, tmp_path):
    with pytest.raises(BuildError, match="supplies.csv: no such file"):
        strip.read_supplies(tmp_path / "supplies.csv", case[0])


# Comparison, on blocks made here

def test_faultless_block_passes(case):
    result = strip.compare(*case, block_of(*case))
    assert result.faults == []
    assert result.summary() == ("strip_case: 12 instances of strip_case.v, 2 bw_tap, 1 bw_railbreak and 3 bw_fill "
                                "added, supply ports VDD, VDDH, VSS, 0 faults, pass")


def test_renamed_internal_nets_pass(case):
    block = block_of(*case)
    rename(block, "pad_mid[0]", "net7")
    rename(block, "out_mid[1]", "out_mid[0]_1")
    assert faults_of(*case, block) == []


def test_renamed_port_is_missing_and_added(case):
    block = block_of(*case)
    block["ports"]["core_in_0"] = block["ports"].pop("core_in[0]")
    assert faults_of(*case, block) == ["port core_in[0] is missing", "added port core_in_0"]


def test_port_direction_is_compared(case):
    block = block_of(*case)
    block["ports"]["tie_hi"]["direction"] = "INPUT"
    assert faults_of(*case, block) == ["port tie_hi is input, strip_case.v says output"]


def test_supply_port_on_another_net_is_added(case):
    block = block_of(*case)
    block["ports"]["VDD"]["net"] = "VDDH"
    block["ports"]["VDD2"] = {"net": "VDD2", "direction": "INOUT", "type": "POWER"}
    assert faults_of(*case, block) == ["added port VDD", "added port VDD2", "supply net VDD of tests/cases/strip/supplies.csv has no port"]


@pytest.mark.parametrize("port", ["VDDH", "VSS"])
def test_supply_net_without_a_port_fails(case, port):
    block = block_of(*case)
    del block["ports"][port]
    assert faults_of(*case, block) == [f"supply net {port} of tests/cases/strip/supplies.csv has no port"]


def test_other_block_name_fails(case):
    block = block_of(*case)
    block["block"] = "bw_strip"
    assert faults_of(*case, block) == ["the block is bw_strip, strip_case.v makes strip_case"]


def test_swapped_loads_name_both_loads(case):
    block = block_of(*case)
    pins = block["instances"]
    pins["out_inv_b_0"]["pins"]["A"], pins["out_inv_b_1"]["pins"]["A"] = "out_mid[1]", "out_mid[0]"
    rename(block, "out_mid[0]", "n1")
    rename(block, "out_mid[1]", "n2")
    assert faults_of(*case, block) == [
        "out_inv_b_1/A is on n1, strip_case.v joins it to out_inv_a_1/Y (net out_mid[1])",
        "out_inv_b_0/A is on n2, strip_case.v joins it to out_inv_a_0/Y (net out_mid[0])"]


def test_unconnected_pin_is_named(case):
    block = block_of(*case)
    block["instances"]["in_buf_0"]["pins"]["A"] = None
    assert faults_of(*case, block) == [
        "in_buf_0/A is unconnected, strip_case.v joins it to in_esd_0/CORE (net pad_mid[0])"]


def test_open_pin_on_a_net_is_named(case):
    block = block_of(*case)
    block["instances"]["hv_tie_0"]["pins"]["LO"] = "tie_lo"
    assert faults_of(*case, block) == ["hv_tie_0/LO is on tie_lo, strip_case.v leaves it unconnected"]


def test_open_pin_on_a_net_of_its_own_passes(case):
    block = block_of(*case)
    block["instances"]["hv_tie_0"]["pins"]["LO"] = "net30"
    assert faults_of(*case, block) == []


@pytest.mark.parametrize("netlist_name", ["fanout_wide_first.v", "fanout_narrow_first.v"])
def test_short_names_the_smaller_net_in_either_order(netlist_name):
    netlist = strip.read_netlist(CASES / netlist_name)
    supplies = strip.read_supplies(CASES / "fanout_supplies.csv", netlist)
    block = block_of(netlist, supplies)
    rename(block, "wide", "n1")
    rename(block, "narrow", "n1")
    assert faults_of(netlist, supplies, block) == [
        "out_inv_a_0/Y is on n1, fanout_case.v joins it to out_inv_b_0/A (net narrow)".replace(
            "fanout_case.v", netlist_name),
        "out_inv_b_0/A is on n1, fanout_case.v joins it to out_inv_a_0/Y (net narrow)".replace(
            "fanout_case.v", netlist_name)]


@pytest.mark.parametrize("netlist_name", ["fanout_wide_first.v", "fanout_narrow_first.v"])
def test_split_net_keeps_the_larger_part_in_either_order(netlist_name):
    netlist = strip.read_netlist(CASES / netlist_name)
    supplies = strip.read_supplies(CASES / "fanout_supplies.csv", netlist)
    block = block_of(netlist, supplies)
    rename(block, "wide", "n1")
    block["instances"]["tie_0"]["pins"]["HI"] = "n2"
    assert faults_of(netlist, supplies, block) == [
        f"tie_0/HI is on n2, {netlist_name} joins it to out_inv_a_0/A, out_inv_a_1/A (net wide)"]


def test_net_keeps_its_name_when_the_count_ties():
    netlist = strip.read_netlist(CASES / "fanout_wide_first.v")
    supplies = strip.read_supplies(CASES / "fanout_supplies.csv", netlist)
    block = block_of(netlist, supplies)
    block["instances"]["out_inv_a_0"]["pins"]["Y"] = "n9"
    assert faults_of(netlist, supplies, block) == [
        "out_inv_a_0/Y is on n9, fanout_wide_first.v joins it to out_inv_b_0/A (net narrow)"]


def test_listing_names_four_and_counts_the_rest():
    assert strip.listing(["a", "b", "c", "d"]) == "a, b, c, d"
    assert strip.listing(["a", "b", "c", "d", "e"]) == "a, b, c, d and 1 more"


def test_pin_that_the_master_lacks_is_named(case):
    netlist, supplies = case
    block = block_of(netlist, supplies)
    netlist = strip.read_netlist(CASE)
    netlist.instances["in_buf_0"].pins["Q"] = "tie_lo"
    assert faults_of(netlist, supplies, block) == ["in_buf_0 has no pin Q, strip_case.v connects it to tie_lo"]


def test_supply_pin_in_the_netlist_must_agree_with_the_table(case):
    netlist, supplies = case
    block = block_of(netlist, supplies)
    netlist = strip.read_netlist(CASE)
    netlist.nets["VDDH"] = None
    netlist.nets["VDD"] = None
    netlist.instances["hv_tie_0"].pins["VDD"] = "VDDH"
    assert faults_of(netlist, supplies, block) == []
    netlist.instances["in_esd_0"].pins["VDD"] = "VDDH"
    assert faults_of(netlist, supplies, block) == ["strip_case.v puts in_esd_0/VDD on VDDH, "
                                                   "tests/cases/strip/supplies.csv says VDD"]


def test_supply_pins_of_taps_and_fill_are_held_to_the_nets_of_their_domain(case):
    block = block_of(*case)
    block["instances"]["FILLER_2"]["pins"]["VSS"] = "VDD"
    block["instances"]["FILLER_0"]["pins"]["VDD"] = None
    block["instances"]["TAP_1"]["pins"]["VDD"] = "VDD"
    assert faults_of(*case, block) == [
        "FILLER_0/VDD is unconnected, tests/cases/strip/supplies.csv puts the cells of domain CORE on VDD",
        "FILLER_2/VSS is on VDD, tests/cases/strip/supplies.csv puts the cells of domain CORE on VSS",
        "TAP_1/VDD is on VDD, tests/cases/strip/supplies.csv puts the cells of domain HV on VDDH"]


def test_railbreak_on_the_other_rail_fails_in_either_domain(case):
    block = block_of(*case, physical=PHYSICAL + [["RAILBREAK_1", "bw_railbreak", 8160, ROW]])
    block["instances"]["RAILBREAK_1"]["pins"]["VDD"] = "VDDH"
    block["instances"]["RAILBREAK_0"]["pins"]["VDD"] = "VDD"
    assert faults_of(*case, block) == [
        "RAILBREAK_0/VDD is on VDD, tests/cases/strip/supplies.csv puts the cells of domain HV on VDDH",
        "RAILBREAK_1/VDD is on VDDH, tests/cases/strip/supplies.csv puts the cells of domain CORE on VDD"]


@pytest.mark.parametrize("x, inside", [(10080, True), (19200, True), (10079, False), (19201, False)])
def test_cell_one_unit_past_the_domain_edge_stands_across_it(case, x, inside):
    block = block_of(*case)
    block["instances"]["TAP_1"]["box"] = box_of("bw_tap", x, ROW)
    expected = [] if inside else ["TAP_1 (bw_tap) stands across the edge of domain HV"]
    assert faults_of(*case, block) == expected


def test_cell_outside_every_domain_takes_the_core_row(case):
    block = block_of(*case)
    block["instances"]["TAP_1"]["box"] = box_of("bw_tap", 20160, ROW)
    assert faults_of(*case, block) == [
        "TAP_1/VDD is on VDDH, tests/cases/strip/supplies.csv puts the cells of domain CORE on VDD"]


def test_cell_that_is_not_placed_fails(case):
    block = block_of(*case)
    block["instances"]["FILLER_1"]["box"] = None
    assert faults_of(*case, block) == ["FILLER_1 (bw_fill) is not placed, so its domain is unknown"]


def test_domain_without_a_row_in_the_table_fails(case):
    netlist, supplies = case
    supplies = strip.Supplies(supplies.path, supplies.pins, supplies.nets, {"CORE": supplies.domains["CORE"]})
    assert faults_of(netlist, supplies, block_of(*case)) == [
        "domain HV has no row domain:HV in tests/cases/strip/supplies.csv"]


def test_table_domain_that_the_block_lacks_fails(case):
    block = block_of(*case, physical=[cell for cell in PHYSICAL if cell[0] not in HV_CELLS])
    del block["domains"]["HV"]
    assert faults_of(*case, block) == ["tests/cases/strip/supplies.csv gives domain HV, which the block does not have"]


def test_supply_pin_without_a_column_fails(case):
    netlist, supplies = case
    block = block_of(netlist, supplies)
    supplies = strip.Supplies(supplies.path, ["VDD"], {name: {"VDD": nets["VDD"]}
                                                      for name, nets in supplies.nets.items()},
                              {name: {"VDD": nets["VDD"]} for name, nets in supplies.domains.items()})
    assert faults_of(netlist, supplies, block) == ["supply pin VSS has no column in tests/cases/strip/supplies.csv",
                                                   "added port VSS"]


def test_added_physical_cell_of_another_master_is_named(case):
    block = block_of(*case, physical=PHYSICAL + [["ANTENNA_0", "bw_inv_8", 2400, ROW]])
    block["instances"]["ANTENNA_0"]["pins"].update({"A": None, "Y": None})
    assert faults_of(*case, block) == ["added instance ANTENNA_0 (bw_inv_8)"]


# OpenROAD: a small block made from our LEFs, and the routed strip

def lefs():
    tech = flow_home() / PLATFORM / "lef" / "sg13g2_tech.lef"
    return [str(tech), str(ROOT / "lef" / "bulwarc_tech.lef")] + [str(ROOT / "lef" / f"{cell}.lef") for cell in CELLS]


def make_variants(folder, job):
    job_path = folder / "job.json"
    job_path.write_text(json.dumps(job, indent=1))
    command = ["openroad", "-python", "-no_init", "-no_splash", "-threads", "1", "-exit", str(VARIANTS)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "BULWARC_STRIP_VARIANTS": str(job_path)})
    missing = [name for name in ["clean", *job["variants"]] if not (folder / f"{name}.odb").is_file()]
    assert done.returncode == 0 and not missing, done.stdout + done.stderr
    return folder


SMALL_VARIANTS = {
    "missing": [["remove", "in_buf_1"]],
    "master": [["master", "out_inv_a_1", "bw_buf_8"]],
    "swapped": [["swap", "out_inv_b_0", "A", "out_inv_b_1", "A"]],
    "buffered": [["buffer", "rebuffer12", "bw_buf_8", "A", "X", "in_buf_0", "A", "net12"]],
    "supply": [["supply", "in_esd_2", "VDD", "VSS"]],
    "hv_supply": [["supply", "hv_tie_0", "VDD", "VDD"]],
    "tap_supply": [["supply", "TAP_1", "VSS", "VDD"]],
    "fill_in_domain": [["move", "FILLER_2", 12000, ROW]],
}

SMALL_FAULTS = {
    "missing": ["instance in_buf_1 is missing"],
    "master": ["instance out_inv_a_1 is bw_buf_8, strip_case.v says bw_inv_8"],
    "swapped": ["out_inv_b_1/A is on out_mid[0], strip_case.v joins it to out_inv_a_1/Y (net out_mid[1])",
                "out_inv_b_0/A is on out_mid[1], strip_case.v joins it to out_inv_a_0/Y (net out_mid[0])"],
    "buffered": ["added instance rebuffer12 (bw_buf_8)",
                 "in_buf_0/A is on net12, strip_case.v joins it to in_esd_0/CORE (net pad_mid[0])"],
    "supply": ["in_esd_2/VDD is on VSS, tests/cases/strip/supplies.csv says VDD"],
    "hv_supply": ["hv_tie_0/VDD is on VDD, tests/cases/strip/supplies.csv says VDDH"],
    "tap_supply": ["TAP_1/VSS is on VDD, tests/cases/strip/supplies.csv puts the cells of domain HV on VSS"],
    "fill_in_domain": ["FILLER_2/VDD is on VDD, tests/cases/strip/supplies.csv puts the cells of domain HV on VDDH"],
}


@pytest.fixture(scope="module")
def small(case, tmp_path_factory):
    netlist, supplies = case
    table = dict(supplies.nets)
    table.update({name: supplies.domains["HV" if name in HV_CELLS else "CORE"] for name, *_ in PHYSICAL})
    job = {"source": None, "lefs": lefs(), "netlist": str(CASE), "top": netlist.module, "supplies": table,
           "added": PHYSICAL, "domains": {"HV": HV_REGION}, "variants": SMALL_VARIANTS}
    return make_variants(tmp_path_factory.mktemp("strip_small"), job)


def check(odb, netlist=CASE, supplies=CASE_SUPPLIES):
    done = subprocess.run([sys.executable, "-m", "bulwarc.checks.strip", str(odb), "--netlist", str(netlist),
                           "--supplies", str(supplies)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines(), done.stderr


def failed(count):
    return f", {count} fault{'' if count == 1 else 's'}, FAIL"


def test_small_block_passes(small):
    status, lines, stderr = check(small / "clean.odb")
    assert (status, stderr) == (0, "")
    assert lines == ["strip_case: 12 instances of strip_case.v, 2 bw_tap, 1 bw_railbreak and 3 bw_fill added, "
                     "supply ports VDD, VDDH, VSS, 0 faults, pass"]


def test_masters_read_by_openroad_are_those_of_the_tests(small):
    assert strip.read_block(small / "clean.odb")["masters"] == MASTERS


@pytest.mark.parametrize("variant", SMALL_VARIANTS)
def test_small_block_variant_fails_and_names_the_instance(small, variant):
    status, lines, stderr = check(small / f"{variant}.odb")
    assert status == 1 and stderr == ""
    assert lines[:-1] == SMALL_FAULTS[variant]
    assert lines[-1].endswith(failed(len(SMALL_FAULTS[variant])))


def test_missing_odb_fails(tmp_path):
    status, lines, stderr = check(tmp_path / "6_final.odb")
    assert status == 1 and lines == []
    assert stderr.startswith("strip: ") and "6_final.odb: no such file" in stderr


def test_odb_that_is_not_a_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("not a database\n")
    status, lines, stderr = check(tmp_path / "garbled.odb")
    assert status == 1 and lines == []
    assert "OpenROAD could not read it" in stderr and "is not an OpenDB Database" in stderr


def test_truncated_odb_fails(small, tmp_path):
    (tmp_path / "truncated.odb").write_bytes((small / "clean.odb").read_bytes()[:5000])
    status, lines, stderr = check(tmp_path / "truncated.odb")
    assert status == 1 and lines == []
    assert "OpenROAD could not read it" in stderr


def test_folder_given_as_odb_fails(tmp_path):
    status, _, stderr = check(tmp_path)
    assert status == 1 and "not a file" in stderr


def test_missing_openroad_fails(small, monkeypatch):
    monkeypatch.setenv("PATH", str(small / "no_tools"))
    with pytest.raises(BuildError, match="openroad is not installed"):
        strip.read_block(small / "clean.odb")


def test_missing_table_fails_on_the_command_line(small, tmp_path):
    status, lines, stderr = check(small / "clean.odb", supplies=tmp_path / "supplies.csv")
    assert status == 1 and lines == [] and "supplies.csv: no such file" in stderr


# The routed strip: a copy of the flow's final odb, with the same kinds of fault

def routed_odb():
    found = sorted((ROOT / "build" / "strip").glob("results/*/bw_strip/*/6_final.odb"))
    if not found:
        pytest.fail("no 6_final.odb of bw_strip under build/strip: build the strip before testing")
    return found[0]


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    netlist = strip.read_netlist(strip.NETLIST)
    supplies = strip.read_supplies(strip.SUPPLIES, netlist)
    by_master = {}
    for name, instance in netlist.instances.items():
        by_master.setdefault(instance.master, []).append(name)
    buffer, inverter, protection = by_master["bw_buf_8"][0], by_master["bw_inv_8"][0], by_master["bw_esd_sec"][-1]
    other_net = "VSS" if supplies.nets[protection]["VDD"] != "VSS" else "VDD"

    # two loads on different internal nets
    loads = [(name, pin) for name, instance in netlist.instances.items() for pin, net in instance.pins.items()
             if net is not None and net not in netlist.ports and MASTERS[instance.master][pin][1] == "INPUT"]
    first = loads[0]
    second = next(load for load in loads
                  if netlist.instances[load[0]].pins[load[1]] != netlist.instances[first[0]].pins[first[1]])

    variants = {
        "missing": [["remove", buffer]],
        "master": [["master", inverter, "bw_buf_8"]],
        "swapped": [["swap", *first, *second]],
        "buffered": [["buffer", "rebuffer12", "bw_buf_8", "A", "X", *first, "net_rebuffer12"]],
        "supply": [["supply", protection, "VDD", other_net]],
    }
    expected = {
        "missing": [f"instance {buffer} is missing"],
        "master": [f"instance {inverter} is bw_buf_8, bw_strip.v says bw_inv_8"],
        "swapped": [f"{first[0]}/{first[1]} is on ", f"{second[0]}/{second[1]} is on "],
        "buffered": ["added instance rebuffer12 (bw_buf_8)", f"{first[0]}/{first[1]} is on net_rebuffer12, "],
        "supply": [f"{protection}/VDD is on {other_net}, block/supplies.csv says {supplies.nets[protection]['VDD']}"],
    }

    # a 3.3 V clamp and a tap of the 3.3 V domain each put on VDD
    high = next(name for name, nets in supplies.nets.items() if nets["VDD"] == "VDDH")
    routed_block = strip.read_block(routed_odb())
    tap = next(name for name, found in sorted(routed_block["instances"].items())
               if found["master"] == "bw_tap" and found["pins"]["VDD"] == "VDDH")
    variants["high_clamp"] = [["supply", high, "VDD", "VDD"]]
    variants["high_tap"] = [["supply", tap, "VDD", "VDD"]]
    expected["high_clamp"] = [f"{high}/VDD is on VDD, block/supplies.csv says VDDH"]
    expected["high_tap"] = [f"{tap}/VDD is on VDD, block/supplies.csv puts the cells of domain HV on VDDH"]

    job = {"source": str(routed_odb()), "variants": variants}
    return make_variants(tmp_path_factory.mktemp("strip_routed"), job), expected


def test_routed_strip_passes(routed):
    folder, _ = routed
    status, lines, stderr = check(folder / "clean.odb", strip.NETLIST, strip.SUPPLIES)
    assert (status, stderr) == (0, ""), lines
    assert lines[-1].endswith(", 0 faults, pass")


@pytest.mark.parametrize("variant", ["missing", "master", "swapped", "buffered", "supply", "high_clamp", "high_tap"])
def test_routed_strip_variant_fails_and_names_the_instance(routed, variant):
    folder, expected = routed
    status, lines, stderr = check(folder / f"{variant}.odb", strip.NETLIST, strip.SUPPLIES)
    assert status == 1 and stderr == ""
    assert lines[-1].endswith(failed(len(expected[variant])))
    for start in expected[variant]:
        assert sum(line.startswith(start) for line in lines[:-1]) == 1, (start, lines)


def test_script_runner_without_openroad_names_its_purpose(monkeypatch, tmp_path):
    from bulwarc.checks import openroad
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BuildError, match="openroad is not installed, so the routed block cannot be read"):
        openroad.run_script(tmp_path / "none.py", {"odb": "x"}, tmp_path, "BULWARC_STRIP_JOB", "the routed block cannot be read")
    assert (tmp_path / "job.json").read_text().startswith("{")
