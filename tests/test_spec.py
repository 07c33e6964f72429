import copy
import dataclasses
import re

import pytest
import yaml

from bulwarc import ROOT, BuildError, rules, spec

RULES = rules.load()

# Every device kind once, each size at its minimum
BASE = {
    "cell": "bw_case",
    "kind": "logic",
    "sites": 7,
    "pins": [
        {"name": "A", "direction": "input"},
        {"name": "Y", "direction": "output", "function": "!A"},
        {"name": "VDD", "direction": "inout", "use": "power"},
        {"name": "VSS", "direction": "inout", "use": "ground"},
    ],
    "nets": ["mid"],
    "devices": [
        {"name": "MN", "device": "sg13_lv_nmos", "d": "Y", "g": "A", "s": "VSS", "b": "VSS",
         "w": 0.15, "l": 0.13, "nf": 1},
        {"name": "MP", "device": "sg13_lv_pmos", "d": "Y", "g": "A", "s": "VDD", "b": "VDD",
         "w": 0.15, "l": 0.13, "nf": 1},
        {"name": "MNH", "device": "sg13_hv_nmos", "d": "Y", "g": "VSS", "s": "VSS", "b": "VSS",
         "w": 0.15, "l": 0.45, "nf": 1},
        {"name": "MPH", "device": "sg13_hv_pmos", "d": "Y", "g": "VDD", "s": "VDD", "b": "VDD",
         "w": 0.15, "l": 0.40, "nf": 1},
        {"name": "R", "device": "rppd", "plus": "A", "minus": "mid", "bn": "VSS", "w": 0.5, "l": 0.5},
        {"name": "D", "device": "dantenna", "anode": "VSS", "cathode": "mid", "w": 0.48, "l": 0.48},
        {"name": "TN", "device": "ntap1", "tie": "VDD", "well": "VDD", "w": 0.78, "l": 0.78},
        {"name": "TP", "device": "ptap1", "tie": "VSS", "sub": "VSS", "w": 0.78, "l": 0.78},
    ],
}

INDEX = {entry["device"]: number for number, entry in enumerate(BASE["devices"])}

# Where each minimum comes from, and the generator values read from the kit
MINIMUMS = [
    ("sg13_lv_nmos", "w", "Act.a", None),
    ("sg13_lv_nmos", "l", "Gat.a", None),
    ("sg13_lv_pmos", "w", "Act.a", None),
    ("sg13_lv_pmos", "l", "Gat.a", None),
    ("sg13_hv_nmos", "w", "Act.a", None),
    ("sg13_hv_nmos", "l", "Gat.a3", None),
    ("sg13_hv_pmos", "w", "Act.a", None),
    ("sg13_hv_pmos", "l", "Gat.a4", None),
    ("rppd", "w", "Rppd.a", None),
    ("rppd", "l", "Rppd.e", None),
    ("dantenna", "w", "dantenna_minW", 0.48),
    ("dantenna", "l", "dantenna_minL", 0.48),
    ("ntap1", "w", "ntap1_minLW", 0.78),
    ("ntap1", "l", "ntap1_minLW", 0.78),
    ("ptap1", "w", "ptap1_minLW", 0.78),
    ("ptap1", "l", "ptap1_minLW", 0.78),
]


def write(folder, data, name=None):
    path = folder / f"{name or data['cell']}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def fails(folder, data, key, *words, name=None):
    path = write(folder, data, name)
    with pytest.raises(BuildError) as caught:
        spec.load(path, RULES)
    message = str(caught.value)
    assert message.startswith(f"{path}: {key}: "), message
    for word in words:
        assert word in message, message
    return message


def base():
    return copy.deepcopy(BASE)


def device(data, model):
    return data["devices"][INDEX[model]]


# Real specs

@pytest.mark.parametrize("cell, kind, sites", [("bw_tap", "tap", 2), ("bw_fill", "fill", 1)])
def test_real_spec_loads(cell, kind, sites):
    loaded = spec.load(ROOT / "cells" / f"{cell}.yaml", RULES)
    assert (loaded.name, loaded.kind, loaded.sites) == (cell, kind, sites)
    assert {pin.name: pin.use for pin in loaded.pins} == {"VDD": "power", "VSS": "ground"}
    assert loaded.devices == []


def test_base_loads(tmp_path):
    loaded = spec.load(write(tmp_path, BASE), RULES)
    assert [item.name for item in loaded.devices] == [entry["name"] for entry in BASE["devices"]]
    assert loaded.devices[0].terminals == {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"}
    assert loaded.devices[INDEX["rppd"]].sizes["b"] == 0
    assert loaded.pin("A").use == "signal"


def test_total_width(tmp_path):
    data = base()
    device(data, "sg13_lv_nmos").update(w=1.48, nf=4)
    loaded = spec.load(write(tmp_path, data), RULES)
    assert loaded.devices[0].total_width == pytest.approx(5.92)
    assert loaded.devices[INDEX["dantenna"]].total_width == pytest.approx(0.48)


def test_load_all(tmp_path):
    write(tmp_path, BASE)
    other = base()
    other["cell"] = "bw_other"
    write(tmp_path, other)
    assert sorted(spec.load_all(tmp_path, RULES)) == ["bw_case", "bw_other"]


def test_load_all_stops_on_a_bad_spec(tmp_path):
    write(tmp_path, BASE)
    (tmp_path / "bw_bad.yaml").write_text("cell: [\n")
    with pytest.raises(BuildError, match="bw_bad.yaml"):
        spec.load_all(tmp_path, RULES)


def test_load_all_missing_or_empty_folder(tmp_path):
    with pytest.raises(BuildError, match="does not exist"):
        spec.load_all(tmp_path / "none", RULES)
    with pytest.raises(BuildError, match="no .yaml spec"):
        spec.load_all(tmp_path, RULES)


# Sizes at and just under each minimum

@pytest.mark.parametrize("model, size, source, value", MINIMUMS)
def test_minimum_passes(tmp_path, model, size, source, value):
    minimum = RULES[source] if value is None else value
    data = base()
    device(data, model)[size] = minimum
    loaded = spec.load(write(tmp_path, data), RULES)
    assert loaded.devices[INDEX[model]].sizes[size] == minimum


@pytest.mark.parametrize("model, size, source, value", MINIMUMS)
def test_under_minimum_fails(tmp_path, model, size, source, value):
    minimum = RULES[source] if value is None else value
    data = base()
    device(data, model)[size] = round(minimum - RULES.grid, 3)
    fails(tmp_path, data, f"devices[{INDEX[model]}].{size}", f"is below {source}", model)


def test_message_reads_as_documented(tmp_path):
    data = base()
    device(data, "sg13_lv_nmos")["l"] = 0.12
    message = fails(tmp_path, data, "devices[0].l")
    assert message.endswith("devices[0].l: 0.12 um is below Gat.a (0.13 um) for sg13_lv_nmos")


@pytest.mark.parametrize("value", [0, -2, 2.5, True, "4"])
def test_bad_finger_count(tmp_path, value):
    data = base()
    device(data, "sg13_lv_nmos")["nf"] = value
    fails(tmp_path, data, "devices[0].nf")


@pytest.mark.parametrize("value, good", [(-1, False), (0, True), (3, True), (1.5, False)])
def test_rppd_bends(tmp_path, value, good):
    data = base()
    device(data, "rppd")["b"] = value
    if good:
        assert spec.load(write(tmp_path, data), RULES).devices[INDEX["rppd"]].sizes["b"] == value
    else:
        fails(tmp_path, data, f"devices[{INDEX['rppd']}].b", "non-negative integer")


@pytest.mark.parametrize("value", ["0.13u", None, True, float("nan"), float("inf")])
def test_size_not_a_number(tmp_path, value):
    data = base()
    device(data, "sg13_lv_nmos")["l"] = value
    fails(tmp_path, data, "devices[0].l", "not a number")


def test_size_off_grid(tmp_path):
    data = base()
    device(data, "sg13_lv_nmos")["w"] = 0.152
    fails(tmp_path, data, "devices[0].w", "grid")


# Top level

@pytest.mark.parametrize("key", ["cell", "kind", "sites", "pins", "devices"])
def test_missing_top_key(tmp_path, key):
    data = base()
    del data[key]
    fails(tmp_path, data, key, "missing", name="bw_case")


def test_nets_may_be_left_out(tmp_path):
    data = base()
    del data["nets"]
    device(data, "rppd")["minus"] = "Y"
    device(data, "dantenna")["cathode"] = "A"
    assert spec.load(write(tmp_path, data), RULES).nets == []


def test_usage_is_one_line_of_text(tmp_path):
    data = base()
    data["usage"] = "For gate inputs\n  and loads to VSS."
    assert spec.load(write(tmp_path, data), RULES).usage == "For gate inputs and loads to VSS."
    del data["usage"]
    assert spec.load(write(tmp_path, data), RULES).usage == ""


@pytest.mark.parametrize("value", [None, "", "  ", 2, ["text"]])
def test_bad_usage(tmp_path, value):
    data = base()
    data["usage"] = value
    fails(tmp_path, data, "usage", "is not a text")


def test_unknown_top_key(tmp_path):
    data = base()
    data["sitse"] = 2
    fails(tmp_path, data, "sitse", "unknown key")


@pytest.mark.parametrize("value", ["analog", ["tap"]])
def test_unknown_kind(tmp_path, value):
    data = base()
    data["kind"] = value
    fails(tmp_path, data, "kind", "is not one of")


@pytest.mark.parametrize("key", ["pins", "nets", "devices"])
def test_list_expected(tmp_path, key):
    data = base()
    data[key] = {"name": "A"}
    fails(tmp_path, data, key, "expected a list")


@pytest.mark.parametrize("value", [0, -1, 1.5, "2", True])
def test_bad_sites(tmp_path, value):
    data = base()
    data["sites"] = value
    fails(tmp_path, data, "sites", "positive integer")


def test_cell_not_file_name(tmp_path):
    data = base()
    fails(tmp_path, data, "cell", "bw_other.yaml", name="bw_other")


# Pins and nets

def test_duplicate_pin(tmp_path):
    data = base()
    data["pins"].append({"name": "A", "direction": "input"})
    fails(tmp_path, data, "pins[4].name", "A is already pins[0]")


def test_duplicate_net(tmp_path):
    data = base()
    data["nets"].append("mid")
    fails(tmp_path, data, "nets[1]", "mid is already nets[0]")


def test_net_named_as_pin(tmp_path):
    data = base()
    data["nets"].append("Y")
    fails(tmp_path, data, "nets[1]", "Y is already pins[1]")


def test_pin_without_name(tmp_path):
    data = base()
    del data["pins"][1]["name"]
    fails(tmp_path, data, "pins[1].name", "missing")


def test_pin_without_direction(tmp_path):
    data = base()
    del data["pins"][1]["direction"]
    fails(tmp_path, data, "pins[1].direction", "missing")


def test_unknown_direction(tmp_path):
    data = base()
    data["pins"][1]["direction"] = "tristate"
    fails(tmp_path, data, "pins[1].direction", "'tristate'")


def test_unknown_use(tmp_path):
    data = base()
    data["pins"][0]["use"] = "supply"
    fails(tmp_path, data, "pins[0].use", "'supply'")


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_missing_supply_pin(tmp_path, supply):
    data = base()
    data["pins"] = [pin for pin in data["pins"] if pin["name"] != supply]
    for entry in data["devices"]:
        for terminal, net in list(entry.items()):
            if net == supply:
                entry[terminal] = "VSS" if supply == "VDD" else "VDD"
    fails(tmp_path, data, "pins", f"no {supply} pin")


@pytest.mark.parametrize("supply, number", [("VDD", 2), ("VSS", 3)])
def test_supply_pin_with_wrong_use(tmp_path, supply, number):
    data = base()
    data["pins"][number]["use"] = "signal"
    fails(tmp_path, data, f"pins[{number}].use", supply)


def test_unused_internal_net(tmp_path):
    data = base()
    data["nets"].append("spare")
    fails(tmp_path, data, "nets[1]", "spare is on no device terminal")


# Devices

@pytest.mark.parametrize("value", ["nokit_nmos", ["sg13_lv_nmos"], None])
def test_unknown_device(tmp_path, value):
    data = base()
    device(data, "sg13_lv_nmos")["device"] = value
    fails(tmp_path, data, "devices[0].device", "is not a kit device")


def test_duplicate_device(tmp_path):
    data = base()
    device(data, "sg13_lv_pmos")["name"] = "MN"
    fails(tmp_path, data, "devices[1].name", "MN is already devices[0]")


def test_device_without_name(tmp_path):
    data = base()
    del device(data, "rppd")["name"]
    fails(tmp_path, data, f"devices[{INDEX['rppd']}].name", "missing")


@pytest.mark.parametrize("model, terminal", [
    (model, terminal) for model, kind in spec.DEVICES.items() for terminal in kind.terminals])
def test_missing_terminal(tmp_path, model, terminal):
    data = base()
    del device(data, model)[terminal]
    fails(tmp_path, data, f"devices[{INDEX[model]}].{terminal}", "missing")


@pytest.mark.parametrize("model, size", [
    (model, size) for model, kind in spec.DEVICES.items()
    for size in kind.minimums if size not in kind.optional])
def test_missing_size(tmp_path, model, size):
    data = base()
    del device(data, model)[size]
    fails(tmp_path, data, f"devices[{INDEX[model]}].{size}", "missing")


def test_terminal_on_unknown_net(tmp_path):
    data = base()
    device(data, "sg13_lv_pmos")["d"] = "Z"
    fails(tmp_path, data, "devices[1].d", "Z is neither a pin nor in nets")


def test_unknown_device_key(tmp_path):
    data = base()
    device(data, "sg13_lv_nmos")["W"] = 1.0
    fails(tmp_path, data, "devices[0].W", "unknown key")


# Butted and shared stripes

def test_butt_loads(tmp_path):
    data = base()
    device(data, "sg13_lv_nmos")["butt"] = ["left", "right"]
    loaded = spec.load(write(tmp_path, data), RULES)
    assert loaded.devices[0].butt == ("left", "right") and loaded.devices[0].share == ""
    assert loaded.devices[1].butt == ()


def test_share_loads(tmp_path):
    data = base()
    data["devices"].append(dict(device(data, "sg13_lv_nmos"), name="MN2"))
    device(data, "sg13_lv_nmos")["share"] = "MN2"
    assert spec.load(write(tmp_path, data), RULES).devices[0].share == "MN2"


@pytest.mark.parametrize("value, words", [
    ("left", ["expected a list"]),
    (["top"], ["'top' is not one of left, right"]),
    (["left", "left"], ["a side is given twice"]),
])
def test_bad_butt(tmp_path, value, words):
    data = base()
    device(data, "sg13_lv_nmos")["butt"] = value
    fails(tmp_path, data, "devices[0].butt", *words)


def test_butt_on_a_resistor_is_an_unknown_key(tmp_path):
    data = base()
    device(data, "rppd")["butt"] = ["left"]
    fails(tmp_path, data, f"devices[{INDEX['rppd']}].butt", "unknown key")


@pytest.mark.parametrize("target, words", [
    ("MX", ["MX is not another device of the cell"]),
    ("MN", ["MN is not another device of the cell"]),
    ("MNH", ["MN is a sg13_lv_nmos and MNH a sg13_hv_nmos, which cannot share one Activ"]),
])
def test_bad_share(tmp_path, target, words):
    data = base()
    device(data, "sg13_lv_nmos")["share"] = target
    fails(tmp_path, data, "devices[0].share", *words)


@pytest.mark.parametrize("side, owner", [("right", "sg13_lv_nmos"), ("left", "copy")])
def test_shared_stripe_that_is_also_butted(tmp_path, side, owner):
    data = base()
    data["devices"].append(dict(device(data, "sg13_lv_nmos"), name="MN2"))
    device(data, "sg13_lv_nmos")["share"] = "MN2"
    (device(data, "sg13_lv_nmos") if owner != "copy" else data["devices"][-1])["butt"] = [side]
    fails(tmp_path, data, "devices[0].share", "the stripe that MN shares with MN2 is also butted into the ring")


def test_two_shares_into_one_device(tmp_path):
    data = base()
    data["devices"].append(dict(device(data, "sg13_lv_nmos"), name="MN2"))
    data["devices"].append(dict(device(data, "sg13_lv_nmos"), name="MN3"))
    device(data, "sg13_lv_nmos")["share"] = "MN3"
    data["devices"][-2]["share"] = "MN3"
    fails(tmp_path, data, f"devices[{len(data['devices']) - 2}].share", "MN already shares its stripe with MN3")


def test_net_name_read_as_boolean(tmp_path):
    path = tmp_path / "bw_case.yaml"
    path.write_text(yaml.safe_dump(BASE, sort_keys=False).replace("g: A", "g: ON", 1))
    with pytest.raises(BuildError, match=r"devices\[0\]\.g: True is not a net name"):
        spec.load(path, RULES)


# Broken files

def test_missing_file(tmp_path):
    with pytest.raises(BuildError, match="bw_none.yaml: the spec does not exist"):
        spec.load(tmp_path / "bw_none.yaml", RULES)


def test_garbled_yaml(tmp_path):
    path = tmp_path / "bw_case.yaml"
    path.write_text("cell: bw_case\npins: [{name: A, direction: input}\ndevices: []\n")
    with pytest.raises(BuildError, match="bw_case.yaml: not valid YAML at line 3"):
        spec.load(path, RULES)


def test_repeated_key(tmp_path):
    path = tmp_path / "bw_case.yaml"
    path.write_text(yaml.safe_dump(BASE, sort_keys=False) + "sites: 3\n")
    with pytest.raises(BuildError, match="key 'sites' appears twice"):
        spec.load(path, RULES)


@pytest.mark.parametrize("text, reason", [("", "is empty"), ("- cell\n", "not a mapping")])
def test_empty_or_list(tmp_path, text, reason):
    path = tmp_path / "bw_case.yaml"
    path.write_text(text)
    with pytest.raises(BuildError, match=reason):
        spec.load(path, RULES)


def test_rule_table_without_the_rule(tmp_path):
    table = yaml.safe_load(rules.TABLE.read_text())
    del table["rules"]["Gat.a3"]
    (tmp_path / "rules.yaml").write_text(yaml.safe_dump(table))
    thin = rules.load(tmp_path / "rules.yaml")
    with pytest.raises(BuildError, match="no rule Gat.a3"):
        spec.load(write(tmp_path, BASE), thin)


# Output functions

def test_function_is_read(tmp_path):
    loaded = spec.load(write(tmp_path, BASE), RULES)
    assert loaded.pin("Y").function == "!A"
    assert loaded.pin("A").function == ""


@pytest.mark.parametrize("function, words", [
    ("!B", ["'!B' is not a function of the inputs (A)"]),
    ("A + 1", ["is not a function of the inputs"]),
    (1, ["is not a function name"]),
])
def test_bad_function(tmp_path, function, words):
    data = base()
    data["pins"][1]["function"] = function
    fails(tmp_path, data, "pins[1].function", *words)


def test_function_on_an_input(tmp_path):
    data = base()
    data["pins"][0]["function"] = "1"
    fails(tmp_path, data, "pins[0].function", "A is an input, and only outputs have a function")


def test_logic_cell_without_a_function(tmp_path):
    data = base()
    del data["pins"][1]["function"]
    fails(tmp_path, data, "pins", "a logic cell is characterised through its outputs and needs one with a function")


# the device table: Magic options and CDL forms

def test_device_table_passes():
    spec.check_devices()
    assert spec.DEVICES["dantenna"].magic is spec.DANTENNA_OPTIONS
    assert spec.DEVICES["dantenna"].netlist == ("X", "dantenna w={w:g}u l={l:g}u")


def edited_table(model, **changes):
    return {model: dataclasses.replace(spec.DEVICES[model], **changes)}


@pytest.mark.parametrize("option", ["w", "l", "anode", "cathode"])
def test_magic_option_that_the_spec_gives_stops(option):
    table = edited_table("dantenna", magic={**spec.DANTENNA_OPTIONS, option: 1})
    with pytest.raises(BuildError, match=rf"dantenna: Magic option {option} is a size or terminal of the spec"):
        spec.check_devices(table)


@pytest.mark.parametrize("value", ["0", True, None])
def test_magic_option_that_is_no_number_stops(value):
    table = edited_table("dantenna", magic={**spec.DANTENNA_OPTIONS, "vias": value})
    with pytest.raises(BuildError, match=r"dantenna: Magic option vias = .* is not a number"):
        spec.check_devices(table)


@pytest.mark.parametrize("netlist, says", [
    (("X", "dantenna w={w:g}u l={l:g}u a={area}p"), "names area, which is no size of dantenna"),
    (("X", "dantenna w={w:g}u l={l:g}u nf={nf}"), "names nf, which is no size of dantenna"),
    (("x", "dantenna w={w:g}u l={l:g}u"), "prefix 'x' is not one capital letter"),
    (("XD", "dantenna w={w:g}u l={l:g}u"), "prefix 'XD' is not one capital letter"),
])
def test_cdl_form_that_the_writer_cannot_fill_stops(netlist, says):
    with pytest.raises(BuildError, match=re.escape(says)):
        spec.check_devices(edited_table("dantenna", netlist=netlist))


def test_antenna_spec_loads():
    loaded = spec.load(ROOT / "cells" / "bw_antenna.yaml", RULES)
    assert (loaded.kind, loaded.sites) == ("antenna", 4)
    diode, = loaded.devices
    assert (diode.device, diode.terminals, diode.sizes) == ("dantenna", {"anode": "VSS", "cathode": "A"},
                                                          {"w": 1.2, "l": 1.68})


@pytest.mark.parametrize("key, value, says", [
    ("nf", 2, "unknown key"),
    ("w", 1.2025, "off the 0.005 um grid"),
    ("l", "1.68", "is not a number"),
])
def test_diode_entry_that_is_no_dantenna_stops(tmp_path, key, value, says):
    data = base()
    device(data, "dantenna")[key] = value
    fails(tmp_path, data, f"devices[{INDEX['dantenna']}].{key}", says)
