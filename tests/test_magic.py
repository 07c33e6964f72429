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


# the antenna diode

def dantenna(w, l, name="D"):
    return Device(name, "dantenna", {"anode": "VSS", "cathode": "A"}, {"w": w, "l": l})


@pytest.fixture(scope="module")
def diode(tmp_path_factory):
    """One Magic run of bw_antenna's diode, shared by the diode read-back tests."""
    return magic.run([magic.Request(dantenna(1.2, 1.68), "bottom")], tmp_path_factory.mktemp("diode"))["D"]


def test_script_draws_the_diode_without_end_contacts_or_vias():
    text = magic.script([magic.Request(dantenna(1.2, 1.68), "bottom")], "/run")
    assert "magic::gencell sg13g2::dantenna D w 1.2 l 1.68 " in text
    for option in ("elc 0", "erc 0", "etc 0", "ebc 0", "vias 0", "guard 0", "full_metal 0", "nx 1", "ny 1"):
        assert f" {option}" in text


def test_generated_diode_matches(diode):
    body = (diode["Activ"] & diode["Recog.diode"]).merged()
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in body.each())] == [(1200, 1680)]
    assert (body & diode["pSD"]).is_empty()
    assert "Via1" not in diode and "Metal2" not in diode
    magic.compare(dantenna(1.2, 1.68), diode)


@pytest.mark.parametrize("size, value, message", [
    ("w", 1.195, r"D \(dantenna\): Magic drew w = 1\.2 um, the spec asks for w = 1\.195 um"),
    ("w", 1.205, r"D \(dantenna\): Magic drew w = 1\.2 um, the spec asks for w = 1\.205 um"),
    ("l", 1.675, r"D \(dantenna\): Magic drew l = 1\.68 um, the spec asks for l = 1\.675 um"),
    ("l", 1.685, r"D \(dantenna\): Magic drew l = 1\.68 um, the spec asks for l = 1\.685 um"),
])
def test_diode_read_back_stops_on_each_size(diode, size, value, message):
    wanted = dantenna(1.2, 1.68)
    wanted.sizes[size] = value
    with pytest.raises(BuildError, match=message):
        magic.compare(wanted, diode)


def test_diode_turned_a_quarter_stops(diode):
    with pytest.raises(BuildError, match=r"Magic drew w = 1\.2 um, the spec asks for w = 1\.68 um"):
        magic.compare(dantenna(1.68, 1.2), diode)


def test_diode_that_magic_clamps_stops_at_read_back(tmp_path):
    # Magic draws no diode shorter than 0.45 um and says so only in its log
    with pytest.raises(BuildError, match=r"D \(dantenna\): Magic drew l = 0\.45 um, the spec asks for l = 0\.3 um"):
        magic.run([magic.Request(dantenna(1.2, 0.3), "bottom")], tmp_path)


def edited(diode, layer, change):
    shapes = {name: region.dup() for name, region in diode.items()}
    shapes[layer] = change(shapes.get(layer, db.Region()))
    return shapes


@pytest.mark.parametrize("layer, change, message", [
    ("pSD", lambda region: region + db.Region(db.Box(0, 0, 3000, 3000)), "under pSD"),
    ("Cont", lambda region: db.Region(), "no contact on the diode"),
    ("Recog.diode", lambda region: db.Region(), "0 diodes, not one"),
])
def test_diode_read_back_stops_on_a_wrong_drawing(diode, layer, change, message):
    with pytest.raises(BuildError, match=message):
        magic.compare(dantenna(1.2, 1.68), edited(diode, layer, change))


def test_activ_outside_the_marking_is_no_diode(diode):
    # Magic's end ring is Activ too, and only Activ under Recog.diode counts
    shapes = edited(diode, "Activ", lambda region: region + db.Region(db.Box(5000, 5000, 6000, 6000)))
    magic.compare(dantenna(1.2, 1.68), shapes)


def test_two_diodes_under_the_marking_stop(diode):
    shapes = edited(diode, "Recog.diode", lambda region: region + db.Region(db.Box(5000, 5000, 6000, 6000)))
    shapes["Activ"] = shapes["Activ"] + db.Region(db.Box(5000, 5000, 6000, 6000))
    with pytest.raises(BuildError, match="Magic drew 2 diodes, not one"):
        magic.compare(dantenna(1.2, 1.68), shapes)


def test_diode_that_is_no_rectangle_stops(diode):
    body = (diode["Activ"] & diode["Recog.diode"]).bbox()
    notch = db.Box(body.left, body.top - 100, body.left + 100, body.top)
    shapes = edited(diode, "Activ", lambda region: region - db.Region(notch))
    with pytest.raises(BuildError, match="no rectangle"):
        magic.compare(dantenna(1.2, 1.68), shapes)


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
    device = Device("T1", "ptap1", {"tie": "A", "sub": "B"}, {"w": 0.78, "l": 0.78})
    with pytest.raises(BuildError, match="no form for ptap1"):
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
