import klayout.db as db
import pytest

from bulwarc import ROOT, BuildError, magic
from bulwarc.spec import Device

GARBLING_MAGIC = ROOT / "tests" / "cases" / "magic" / "writes_garbage"


def mos(name, model, w, l, nf):
    return Device(name, model, {"d": "D", "g": "G", "s": "S", "b": "B"}, {"w": w, "l": l, "nf": nf})


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """One Magic run with an NMOS and a PMOS, shared by the read-back tests."""
    devices = [mos("MN", "sg13_lv_nmos", 1.48, 0.13, 4), mos("MP", "sg13_lv_pmos", 2.24, 0.13, 4)]
    requests = [magic.Request(devices[0], "top"), magic.Request(devices[1], "bottom")]
    return devices, magic.run(requests, tmp_path_factory.mktemp("magic"))


# read-back against the spec

def test_short_thick_gate_stops_at_read_back(tmp_path):
    device = mos("MH", "sg13_hv_nmos", 1.0, 0.445, 1)
    with pytest.raises(BuildError, match=r"MH \(sg13_hv_nmos\): Magic drew l = 0\.45 um, "
                                         r"the spec asks for l = 0\.445 um"):
        magic.run([magic.Request(device, "top")], tmp_path)


def test_thick_gate_at_its_limit_passes(tmp_path):
    device = mos("MH", "sg13_hv_nmos", 1.0, 0.45, 1)
    shapes = magic.run([magic.Request(device, "top")], tmp_path)["MH"]
    assert not shapes["ThickGateOx"].is_empty()


def test_generated_sizes_match(generated):
    devices, shapes = generated
    for device in devices:
        gates = (shapes[device.name]["GatPoly"] & shapes[device.name]["Activ"]).merged()
        assert gates.count() == device.sizes["nf"]
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each())} == \
            {(round(device.sizes["l"] * 1000), round(device.sizes["w"] * 1000))}


def test_no_via_or_metal2_on_terminals(generated):
    devices, shapes = generated
    for device in devices:
        assert "Via1" not in shapes[device.name] and "Metal2" not in shapes[device.name]


def test_script_sets_terminal_vias_off():
    text = magic.script([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], "/run")
    for option in ("viasrc 0", "viadrn 0", "viagate 0", "guard 0", "topc 1", "botc 0"):
        assert option in text


@pytest.mark.parametrize("size, value, message", [
    ("w", 1.475, r"Magic drew w = 1\.48 um a finger, the spec asks for w = 1\.475 um"),
    ("w", 1.485, r"Magic drew w = 1\.48 um a finger, the spec asks for w = 1\.485 um"),
    ("l", 0.135, r"Magic drew l = 0\.13 um, the spec asks for l = 0\.135 um"),
    ("nf", 3, "Magic drew 4 fingers, the spec asks for 3"),
    ("nf", 5, "Magic drew 4 fingers, the spec asks for 5"),
])
def test_read_back_stops_on_each_size(generated, size, value, message):
    devices, shapes = generated
    wanted = mos("MN", "sg13_lv_nmos", 1.48, 0.13, 4)
    wanted.sizes[size] = value
    with pytest.raises(BuildError, match=message):
        magic.compare(wanted, shapes["MN"])


def test_read_back_stops_on_wrong_kind(generated):
    devices, shapes = generated
    with pytest.raises(BuildError, match="outside pSD"):
        magic.compare(mos("MN", "sg13_lv_pmos", 1.48, 0.13, 4), shapes["MN"])
    with pytest.raises(BuildError, match="under pSD"):
        magic.compare(mos("MP", "sg13_lv_nmos", 2.24, 0.13, 4), shapes["MP"])
    with pytest.raises(BuildError, match="no ThickGateOx"):
        magic.compare(mos("MN", "sg13_hv_nmos", 1.48, 0.13, 4), shapes["MN"])


# Magic missing or failing

def test_missing_magic_stops(tmp_path):
    with pytest.raises(BuildError, match="Magic is not installed"):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path, magic="nokit-magic")


def test_magic_that_writes_no_gds_stops(tmp_path):
    with pytest.raises(BuildError, match=r"MN: Magic wrote no GDS \(.*MN\.gds is missing\)"):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path, magic="true")


def test_magic_that_fails_stops(tmp_path):
    with pytest.raises(BuildError, match="Magic exited with code 1"):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path, magic="false")


def test_garbled_gds_stops(tmp_path):
    with pytest.raises(BuildError, match=r"MN: .*MN\.gds is no readable GDS"):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path,
                  magic=str(GARBLING_MAGIC))


def test_gds_without_the_device_cell_stops(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "MN.gds"
    layout.write(str(path))
    with pytest.raises(BuildError, match="holds no cell bw_device_MN"):
        magic.read_back(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), path)


def test_unknown_layer_stops(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bw_device_MN")
    cell.shapes(layout.layer(7, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "MN.gds"
    layout.write(str(path))
    with pytest.raises(BuildError, match="layer 7/0, which the generator does not know"):
        magic.read_back(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), path)


def test_device_without_magic_form_stops():
    device = Device("D1", "dantenna", {"anode": "A", "cathode": "B"}, {"w": 0.48, "l": 0.48})
    with pytest.raises(BuildError, match="no form for dantenna"):
        magic.script([magic.Request(device, "top")], "/run")


def test_missing_pdk_root_stops(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BuildError, match="PDK_ROOT is not set"):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path)


def test_script_error_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "script", lambda requests, run_dir: "no_such_command 1\nquit -noprompt\n")
    with pytest.raises(BuildError, match='Magic stopped in the script: Error parsing .*invalid command name "no_such_command"'):
        magic.run([magic.Request(mos("MN", "sg13_lv_nmos", 1.0, 0.13, 1), "top")], tmp_path)


# the rppd form

def resistor(w, l, b=0):
    return Device("R", "rppd", {"plus": "P", "minus": "M", "bn": "B"}, {"w": w, "l": l, "b": b})


@pytest.fixture(scope="module")
def generated_resistor(tmp_path_factory):
    device = resistor(1.0, 6.0)
    return device, magic.run([magic.Request(device, "top")], tmp_path_factory.mktemp("rppd"))["R"]


def test_resistor_is_straight_without_guard_or_vias(generated_resistor):
    device, shapes = generated_resistor
    body = shapes["PolyRes"].bbox()
    assert (body.width(), body.height()) == (1000, 6000)
    assert shapes["GatPoly"].count() == 2
    assert "Via1" not in shapes and "Activ" not in shapes


def test_script_sets_the_straight_resistor_form():
    text = magic.script([magic.Request(resistor(1.0, 6.0), "top")], "/tmp")
    assert "sg13g2::rppd R w 1 l 6 " in text
    for option in ("bar 0", "guard 0", "vias 0", "snake 0", "nx 1"):
        assert option in text


@pytest.mark.parametrize("size, value, message", [
    ("w", 1.005, r"R \(rppd\): Magic drew w = 1 um, the spec asks for w = 1\.005 um"),
    ("l", 5.995, r"R \(rppd\): Magic drew l = 6 um, the spec asks for l = 5\.995 um"),
])
def test_resistor_read_back_stops_on_each_size(generated_resistor, size, value, message):
    device, shapes = generated_resistor
    wanted = resistor(device.sizes["w"], device.sizes["l"])
    wanted.sizes[size] = value
    with pytest.raises(BuildError, match=message):
        magic.compare(wanted, shapes)


def test_resistor_with_a_missing_head_stops(generated_resistor):
    device, shapes = generated_resistor
    heads = shapes["GatPoly"].merged()
    broken = dict(shapes, GatPoly=db.Region(next(iter(heads.each()))))
    with pytest.raises(BuildError, match=r"R \(rppd\): Magic drew 1 heads, not two"):
        magic.compare(device, broken)


def test_bent_resistor_stops():
    with pytest.raises(BuildError, match="draws a straight rppd only, not one with 1 bends"):
        magic.script([magic.Request(resistor(1.0, 6.0, b=1), "top")], "/tmp")
