"""Cell specs (cells/CELL.yaml): topology, device sizes and pins, checked before anything is drawn."""

import math
import re
import string
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT, BuildError
from . import rules as rule_table

CELLS = ROOT / "cells"

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "analog", "clock", "power", "ground")
TOP_KEYS = ("cell", "kind", "sites", "pins", "devices")
SUPPLIES = {"VDD": "power", "VSS": "ground"}


@dataclass(frozen=True)
class DeviceKind:
    terminals: tuple
    minimums: dict                  # size -> rule name, generator key, or least count
    optional: dict = field(default_factory=dict)
    magic: dict = None              # options of Magic's generator besides the sizes; None: not drawn by Magic
    netlist: tuple = None           # (name prefix, CDL form after the nets); None: no CDL form yet
    joins: bool = False             # takes butt and share, for the outer source stripes
    apart: bool = False             # CDL lists one instance a finger, with ng=1


# Magic's defaults put Via1 and Metal2 on every terminal (viasrc, viadrn, viagate) and may draw a
# guard ring of its own, and our wiring and rings take their place, so every option is set.
MOS_OPTIONS = {
    "m": 1,
    "guard": 0,
    "viasrc": 0,
    "viadrn": 0,
    "viagate": 0,
    "viagb": 0,
    "viagr": 0,
    "viagl": 0,
    "viagt": 0,
    "conn_gates": 0,
    "gate_ring": 0,
    "doports": 0,
    "diffcov": 100,
    "polycov": 100,
    "poverlap": 0,
    "doverlap": 1,
}

# rppd: a straight body (bar 0), no guard ring of Magic's own and no Via1 on the heads
RPPD_OPTIONS = {
    "m": 1,
    "nx": 1,
    "bar": 0,
    "snake": 0,
    "guard": 0,
    "vias": 0,
    "full_metal": 1,
    "doports": 0,
}

# dantenna: one diode with no end contacts and no Via1. Magic still draws the Activ and pSD of the end
# ring, which the kind module leaves out because the cell's ptap ring takes its place.
DANTENNA_OPTIONS = {
    "nx": 1,
    "ny": 1,
    "elc": 0,
    "erc": 0,
    "etc": 0,
    "ebc": 0,
    "guard": 0,
    "vias": 0,
    "full_metal": 0,
    "doverlap": 0,
    "doports": 0,
}

# CDL in the kit's form: a MOS with its total width and the finger count as ng, an rppd and a dantenna
# as the kit's subcircuits
MOS_NETLIST = ("M", "{model} w={width:g}u l={l:g}u ng={nf} m=1")
RPPD_NETLIST = ("X", "rppd w={w:g}u l={l:g}u b={b} m=1")
DANTENNA_NETLIST = ("X", "dantenna w={w:g}u l={l:g}u")

# Device kinds, terminals in the kit's netlist order
MOS = ("d", "g", "s", "b")

DEVICES = {
    "sg13_lv_nmos": DeviceKind(MOS, {"w": "Act.a", "l": "Gat.a", "nf": 1}, magic=MOS_OPTIONS, netlist=MOS_NETLIST,
                               joins=True),
    "sg13_lv_pmos": DeviceKind(MOS, {"w": "Act.a", "l": "Gat.a", "nf": 1}, magic=MOS_OPTIONS, netlist=MOS_NETLIST,
                               joins=True),
    # sg13_hv_nmos is written one instance a finger (apart), as Magic's extraction lists it. The kit's
    # model gives an instance with ng fingers about the drain junction current of two fingers only, so a
    # simulation of the ng form puts bw_clamp_gghv's reverse figure 0.74 V to 1.14 V lower than the
    # extracted cell's. LVS merges the parallel fingers either way.
    "sg13_hv_nmos": DeviceKind(MOS, {"w": "Act.a", "l": "Gat.a3", "nf": 1}, magic=MOS_OPTIONS, netlist=MOS_NETLIST,
                               joins=True, apart=True),
    "sg13_hv_pmos": DeviceKind(MOS, {"w": "Act.a", "l": "Gat.a4", "nf": 1}, magic=MOS_OPTIONS, netlist=MOS_NETLIST,
                               joins=True),
    "rppd": DeviceKind(("plus", "minus", "bn"), {"w": "Rppd.a", "l": "Rppd.e", "b": 0},
                       optional={"b": 0}, magic=RPPD_OPTIONS, netlist=RPPD_NETLIST),
    "dantenna": DeviceKind(("anode", "cathode"), {"w": "dantenna_minW", "l": "dantenna_minL"},
                           magic=DANTENNA_OPTIONS, netlist=DANTENNA_NETLIST),
    "ntap1": DeviceKind(("tie", "well"), {"w": "ntap1_minLW", "l": "ntap1_minLW"}),
    "ptap1": DeviceKind(("tie", "sub"), {"w": "ptap1_minLW", "l": "ptap1_minLW"}),
}

# transistor groups
NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")
THICK_OXIDE = ("sg13_hv_nmos", "sg13_hv_pmos")
TRANSISTORS = NMOS + PMOS

# sides of a MOS's outer stripes, for butt
SIDES = ("left", "right")
JOIN_KEYS = ("butt", "share")

# Generator minimums where the rule table has no rule. Values (um) are the techParams of
# libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, which dantenna_code.py,
# ntap1_code.py and ptap1_code.py clamp to. Magic's dantenna_defaults in
# libs.tech/magic/ihp-sg13g2-dio.tcl allow 0.45 um; we keep the larger KLayout value so
# that both generators accept the device.
GENERATOR_MINIMUMS = {
    "dantenna_minW": 0.48,
    "dantenna_minL": 0.48,
    "ntap1_minLW": 0.78,
    "ptap1_minLW": 0.78,
}


def check_devices(devices=None):
    """Stops on an entry of the device table whose Magic options or CDL form the generator cannot use."""
    devices = DEVICES if devices is None else devices
    for model, kind in devices.items():
        given = set(kind.minimums) | set(kind.terminals)
        for option, value in (kind.magic or {}).items():
            if option in given:
                raise BuildError(f"device table: {model}: Magic option {option} is a size or terminal of the spec")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise BuildError(f"device table: {model}: Magic option {option} = {value!r} is not a number")
        if kind.netlist is None:
            continue
        prefix, text = kind.netlist
        if not re.fullmatch(r"[A-Z]", prefix):
            raise BuildError(f"device table: {model}: CDL prefix {prefix!r} is not one capital letter")
        fields = {name for _, name, _, _ in string.Formatter().parse(text) if name}
        unknown = sorted(fields - set(kind.minimums) - {"model", "width"})
        if unknown:
            raise BuildError(f"device table: {model}: the CDL form names {', '.join(unknown)}, "
                             f"which is no size of {model}")


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "signal"
    function: str = ""              # Liberty syntax, outputs of logic cells


@dataclass
class Device:
    name: str
    device: str
    terminals: dict
    sizes: dict
    butt: tuple = ()                # outer stripes butted into the ring's side wall
    share: str = ""                 # the device on the right that shares this one's right outer stripe

    @property
    def total_width(self):
        """Width over all fingers (the kit's own w), in um."""
        return self.sizes["w"] * self.sizes.get("nf", 1)


@dataclass
class Spec:
    path: Path
    name: str
    kind: str
    sites: int
    pins: list
    nets: list
    devices: list
    usage: str = ""                 # how the outputs may be loaded, for the datasheet's Function

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(name)


def _shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


class _Checker:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules

    def fail(self, key, reason):
        where = f"{key}: " if key else ""
        raise BuildError(f"{_shown(self.path)}: {where}{reason}")

    def name(self, key, value, what):
        # YAML reads unquoted ON, off, yes, 1 and the like as booleans or numbers
        if not isinstance(value, str) or not value:
            self.fail(key, f"{value!r} is not a {what} name (quote it if YAML read it as another type)")
        return value

    def mapping(self, key, value):
        if not isinstance(value, dict):
            self.fail(key, f"expected a mapping, found {type(value).__name__}")
        return value

    def sequence(self, key, value):
        if not isinstance(value, list):
            self.fail(key, f"expected a list, found {type(value).__name__}")
        return value

    def unknown_keys(self, prefix, entry, allowed):
        for name in entry:
            if name not in allowed:
                key = f"{prefix}.{name}" if prefix else str(name)
                self.fail(key, f"unknown key (allowed: {', '.join(allowed)})")

    def minimum(self, source):
        if source in GENERATOR_MINIMUMS:
            return GENERATOR_MINIMUMS[source], f"{source} of the KLayout PCell"
        return self.rules[source], source

    def size(self, key, value, device, source):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"{value!r} is not a number")

        if isinstance(source, int):
            if not isinstance(value, int) or value < source:
                least = "a positive" if source == 1 else "a non-negative"
                self.fail(key, f"{value!r} is not {least} integer")
            return value

        minimum, origin = self.minimum(source)
        if value < minimum - 1e-9:
            self.fail(key, f"{value:g} um is below {origin} ({minimum:g} um) for {device}")
        grid = rule_table.to_nm(self.rules.grid)
        if abs(value * 1000 - rule_table.to_nm(value)) > 1e-6 or rule_table.to_nm(value) % grid:
            self.fail(key, f"{value:g} um is off the {self.rules.grid:g} um grid")
        return float(value)


def load(path, rules=None):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{_shown(path)}: the spec does not exist")
    try:
        data = rule_table.read_yaml(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise BuildError(f"{_shown(path)}: not valid YAML{where}: {problem}") from None
    return parse(path, data, rules)


def parse(path, data, rules=None):
    """A spec that another file holds, already read from YAML, checked as load checks a spec file."""
    path = Path(path)
    if rules is None:
        rules = rule_table.load()
    check_devices()
    return _check(path, data, _Checker(path, rules))


def _check(path, data, check):
    if data is None:
        check.fail(None, "the spec is empty")
    if not isinstance(data, dict):
        check.fail(None, f"the spec is a {type(data).__name__}, not a mapping of keys")

    # Top level
    for key in TOP_KEYS:
        if key not in data:
            check.fail(key, "missing")
    check.unknown_keys(None, data, TOP_KEYS + ("nets", "usage"))

    name = check.name("cell", data["cell"], "cell")
    if name != path.stem:
        check.fail("cell", f"{name} does not match the file name {path.name}")

    # the kind table imports the drawing code, which imports this module
    from . import kinds
    known = kinds.table()
    kind = data["kind"]
    if not isinstance(kind, str) or kind not in known:
        check.fail("kind", f"{kind!r} is not one of {', '.join(known)}, the kinds under bulwarc/kinds")

    sites = data["sites"]
    if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0:
        check.fail("sites", f"{sites!r} is not a positive integer")

    # Pins
    pins = []
    names = {}
    for index, entry in enumerate(check.sequence("pins", data["pins"])):
        key = f"pins[{index}]"
        check.mapping(key, entry)
        check.unknown_keys(key, entry, ("name", "direction", "use", "function"))
        if "name" not in entry:
            check.fail(f"{key}.name", "missing")
        pin_name = check.name(f"{key}.name", entry["name"], "pin")
        if pin_name in names:
            check.fail(f"{key}.name", f"{pin_name} is already {names[pin_name]}")
        names[pin_name] = key
        if "direction" not in entry:
            check.fail(f"{key}.direction", "missing")
        direction = entry["direction"]
        if direction not in DIRECTIONS:
            check.fail(f"{key}.direction", f"{direction!r} is not one of {', '.join(DIRECTIONS)}")
        use = entry.get("use", "signal")
        if use not in USES:
            check.fail(f"{key}.use", f"{use!r} is not one of {', '.join(USES)}")
        function = entry.get("function", "")
        if function and direction != "output":
            check.fail(f"{key}.function", f"{pin_name} is an {direction}, and only outputs have a function")
        pins.append(Pin(pin_name, direction, use, function and check.name(f"{key}.function", function, "function")))

    for supply, use in SUPPLIES.items():
        found = [pin for pin in pins if pin.name == supply]
        if not found:
            check.fail("pins", f"no {supply} pin (every cell needs {supply} with use {use})")
        if found[0].use != use:
            check.fail(f"{names[supply]}.use", f"{supply} must have use {use}, not {found[0].use}")

    inputs = {pin.name for pin in pins if pin.direction == "input"}
    for pin in pins:
        words = set(re.findall(r"[A-Za-z_]\w*", pin.function))
        if not re.fullmatch(r"[\w\s!&|^()']*", pin.function) or words - inputs:
            check.fail(f"{names[pin.name]}.function", f"{pin.function!r} is not a function of the inputs "
                       f"({', '.join(sorted(inputs)) or 'none'})")
    if known[kind].timing is not None and not any(pin.function for pin in pins):
        check.fail("pins", f"a {kind} cell is characterised through its outputs and needs one with a function")

    # Internal nets
    nets = []
    raw_nets = data.get("nets")
    for index, net in enumerate(check.sequence("nets", [] if raw_nets is None else raw_nets)):
        key = f"nets[{index}]"
        net = check.name(key, net, "net")
        if net in names:
            check.fail(key, f"{net} is already {names[net]}")
        names[net] = key
        nets.append(net)

    # Devices
    devices = []
    device_names = {}
    used = set()
    for index, entry in enumerate(check.sequence("devices", data["devices"])):
        key = f"devices[{index}]"
        check.mapping(key, entry)
        for part in ("name", "device"):
            if part not in entry:
                check.fail(f"{key}.{part}", "missing")
        device_name = check.name(f"{key}.name", entry["name"], "device")
        if device_name in device_names:
            check.fail(f"{key}.name", f"{device_name} is already {device_names[device_name]}")
        device_names[device_name] = key

        model = entry["device"]
        if not isinstance(model, str) or model not in DEVICES:
            check.fail(f"{key}.device", f"{model!r} is not a kit device we draw "
                       f"({', '.join(DEVICES)})")
        device_kind = DEVICES[model]
        joins = JOIN_KEYS if device_kind.joins else ()
        check.unknown_keys(key, entry, ("name", "device") + device_kind.terminals + tuple(device_kind.minimums) + joins)

        terminals = {}
        for terminal in device_kind.terminals:
            if terminal not in entry:
                check.fail(f"{key}.{terminal}", f"missing ({model} has terminals {' '.join(device_kind.terminals)})")
            net = check.name(f"{key}.{terminal}", entry[terminal], "net")
            if net not in names:
                check.fail(f"{key}.{terminal}", f"{net} is neither a pin nor in nets")
            terminals[terminal] = net
            used.add(net)

        sizes = {}
        for size, source in device_kind.minimums.items():
            if size not in entry:
                if size in device_kind.optional:
                    sizes[size] = device_kind.optional[size]
                    continue
                check.fail(f"{key}.{size}", "missing")
            sizes[size] = check.size(f"{key}.{size}", entry[size], model, source)

        butt = check.sequence(f"{key}.butt", entry.get("butt", []))
        for side in butt:
            if side not in SIDES:
                check.fail(f"{key}.butt", f"{side!r} is not one of {', '.join(SIDES)}")
        if len(set(butt)) != len(butt):
            check.fail(f"{key}.butt", "a side is given twice")
        share = entry.get("share", "")
        if "share" in entry:
            share = check.name(f"{key}.share", share, "device")

        devices.append(Device(device_name, model, terminals, sizes, tuple(butt), share))

    # shared stripes: a device of the same kind to the right, whose left stripe is not butted
    taken = {}
    for index, item in enumerate(devices):
        if not item.share:
            continue
        key = f"devices[{index}].share"
        other = next((one for one in devices if one.name == item.share), None)
        if other is None or other is item:
            check.fail(key, f"{item.share} is not another device of the cell")
        if other.device != item.device:
            check.fail(key, f"{item.name} is a {item.device} and {other.name} a {other.device}, "
                       "which cannot share one Activ")
        if "right" in item.butt or "left" in other.butt:
            check.fail(key, f"the stripe that {item.name} shares with {other.name} is also butted into the ring")
        if other.name in taken:
            check.fail(key, f"{taken[other.name]} already shares its stripe with {other.name}")
        taken[other.name] = item.name

    for index, net in enumerate(nets):
        if net not in used:
            check.fail(f"nets[{index}]", f"{net} is on no device terminal")

    usage = data.get("usage", "")
    if "usage" in data and (not isinstance(usage, str) or not usage.strip()):
        check.fail("usage", f"{usage!r} is not a text")
    usage = " ".join(usage.split())

    return Spec(path, name, kind, sites, pins, nets, devices, usage)


def load_all(folder=CELLS, rules=None):
    """Every spec in folder, by cell name."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BuildError(f"{_shown(folder)}: the spec folder does not exist")
    paths = sorted(folder.glob("*.yaml"))
    if not paths:
        raise BuildError(f"{_shown(folder)}: the spec folder holds no .yaml spec")
    if rules is None:
        rules = rule_table.load()
    return {path.stem: load(path, rules) for path in paths}
