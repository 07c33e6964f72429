"""Characterisation: ngspice decks on the extracted netlists, measured into one Liberty file per corner."""

import argparse
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.boolean_functions import parse_boolean_function

from . import ROOT, BuildError, kinds, libfile
from . import rules as rule_table
from . import spec as cell_spec
from .kitcheck import pdk_root

LIMITS = ROOT / "signoff" / "bulwarc.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "characterise"
LIBS = ROOT / "build" / "lib"
LEF = ROOT / "build" / "lef"
KIT = "ihp-sg13g2"
LIBRARY = "bulwarc"

# The kit's own 7 by 7 index for the 8x drives
SLEWS = tuple(ns * 1e-9 for ns in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074))
LOADS = tuple(pf * 1e-12 for pf in (0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4))

PROCESSES = ("tt", "ss", "ff")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")
OPTIONS = "method=gear reltol=1e-3"

# Thresholds, as shares of the swing
DELAY_AT = libfile.DELAY_PCT / 100
SLEW_LOW, SLEW_HIGH = libfile.SLEW_LOWER_PCT / 100, libfile.SLEW_UPPER_PCT / 100
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
SETTLED = 0.1

# Time step and settling window. ngspice's own step control lets a quick output edge through with
# errors of 2 ps at light loads, so we bound the step by a twentieth of the input ramp and by a
# step that grows with the load, from 2 ps at no load to the cap of 10 ps at 0.8 pF.
STEP_PER_RAMP = 1 / 20
QUICK_STEP = 2e-12
STEP_PER_FARAD = 10e-12 / 1e-12
LEAST_STEP = 1e-12
MOST_STEP = 10e-12
LEAD = 100e-12
SETTLE = 2e-9

FEMTO = 1e-15


@dataclass(frozen=True)
class Index:
    grid: libfile.Grid
    settle_per_farad: float         # window added per farad of load
    supply_charges_load: bool       # when true, rise_power is less C_load * VDD^2


def indexes():
    """{kind name: Index} of every kind that is characterised through its outputs."""
    return {name: Index(libfile.Grid(kind.timing.grid, SLEWS, kind.timing.loads or LOADS),
                        kind.timing.settle_per_farad, kind.timing.supply_charges_load)
            for name, kind in kinds.table().items() if kind.timing is not None}


INDEXES = indexes()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()              # (name, volts) of the corner's other supplies (vddh)

    def param(self, name):
        found = dict(self.params)
        if name not in found:
            raise BuildError(f"corner {self.name} has no parameter {name}")
        return found[name]


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    positive: bool
    side: tuple = ()                # (pin, level) of the other inputs

    @property
    def name(self):
        return f"{self.input}_{self.output}"

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"


@dataclass
class Deck:
    folder: Path
    text: str
    names: tuple                    # what the log must give, as name = value
    figures: dict = field(default_factory=dict)


# Corners

def specification(path=LIMITS):
    """The locked specification, as read from its TOML."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: the specification does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{libfile.shown(path)}: not valid TOML: {error}") from None


def corners(path=LIMITS):
    """The locked corners, in the order of the specification."""
    data = specification(path)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise BuildError(f"{libfile.shown(path)}: no [[corner]] entries")
    found = []
    for index, entry in enumerate(entries):
        where = f"{libfile.shown(path)}: corner[{index}]"
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise BuildError(f"{where}: missing {', '.join(missing)}")
        if not isinstance(entry["name"], str) or not re.fullmatch(r"\w+", entry["name"]):
            raise BuildError(f"{where}: {entry['name']!r} is not a corner name")
        if entry["process"] not in PROCESSES:
            raise BuildError(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if entry.get(key, "typ") not in PASSIVE_CORNERS:
                raise BuildError(f"{where}: {key} {entry[key]!r} is not one of {', '.join(PASSIVE_CORNERS)}")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BuildError(f"{where}: {key} {value!r} is not a number")
        if entry["vdd"] <= 0:
            raise BuildError(f"{where}: vdd {entry['vdd']} is not positive")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise BuildError(f"{where}: params is not a table")
        for key, value in params.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise BuildError(f"{where}: parameter {key} {value!r} is not a positive number")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"),
                            tuple((key, float(value)) for key, value in params.items())))
    names = [corner.name for corner in found]
    if len(set(names)) != len(names):
        raise BuildError(f"{libfile.shown(path)}: a corner name is repeated")
    return found


# Logic from the spec

def inputs(spec):
    return [pin.name for pin in spec.pins if pin.direction == "input"]


def outputs(spec):
    return [pin for pin in spec.pins if pin.direction == "output" and pin.function]


def evaluate(function, levels):
    """The level (0 or 1) of a Liberty function or when string at the given pin levels."""
    try:
        expression = parse_boolean_function(function)
    except Exception:
        # liberty-parser raises lark's exceptions, and lark is not one of our dependencies
        raise BuildError(f"{function!r}: cannot read it as a Liberty function") from None
    names = {str(symbol) for symbol in expression.free_symbols}
    unknown = sorted(names - set(levels))
    if unknown:
        raise BuildError(f"{function!r}: {unknown[0]} is not a pin of the cell")
    value = expression.subs({symbol: bool(levels[str(symbol)]) for symbol in expression.free_symbols})
    return int(bool(value))


def arcs(spec):
    """Every input to output arc that the functions give, each with its one side state."""
    found = []
    names = inputs(spec)
    for pin in outputs(spec):
        used = {str(symbol) for symbol in parse_boolean_function(pin.function).free_symbols}
        for name in [name for name in names if name in used]:
            others = [other for other in names if other != name]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(pin.function, side | {name: level}) for level in (0, 1))
                if low != high:
                    states.append((tuple(side.items()), high))
            if len(states) != 1:
                raise BuildError(f"{spec.name}: {pin.name} = {pin.function} follows {name} in {len(states)} "
                                 "side states, and the characteriser handles arcs with exactly one")
            side, high = states[0]
            found.append(Arc(name, pin.name, bool(high), side))
    return found


def states(spec):
    """Every input vector, as {pin: level}; one empty state for a cell with no inputs."""
    names = inputs(spec)
    return [dict(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


# Netlist and area

def ports(netlist, name):
    """The port order of the .subckt in an extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BuildError(f"{libfile.shown(netlist)}: no extracted netlist "
                         f"(run signoff extract signoff/bulwarc.toml {name})")
    text = netlist.read_text(errors="replace")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise BuildError(f"{libfile.shown(netlist)}: holds no .subckt {name}")
    return match[1].split()


def area(name, lef=LEF):
    """The area of a macro, from a folder of CELL.lef files or from one LEF that holds every macro (the kit's)."""
    path = Path(lef) if Path(lef).suffix == ".lef" else Path(lef) / f"{name}.lef"
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: no LEF, so the area of {name} is unknown")
    macro = re.search(rf"(?s)^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.M)
    size = macro and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise BuildError(f"{libfile.shown(path)}: no SIZE in MACRO {name}")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise BuildError(f"{libfile.shown(path)}: SIZE {size[1]} BY {size[2]} is not two numbers") from None
    return width * height


# Decks

def femto(seconds):
    return int(round(seconds / FEMTO))


def time(count):
    return f"{count}f"


def step(ramp, load):
    """The largest time step for an input ramp and an output load, in seconds."""
    return min(MOST_STEP, max(LEAST_STEP, min(ramp * STEP_PER_RAMP, QUICK_STEP + load * STEP_PER_FARAD)))


CAPACITORS = re.compile(r"(?im)^\s*x\S*\s.*?\bcap_(rf)?cmim\b")


DIODES = re.compile(r"(?im)^\s*x\S*\s.*?\bd(p)?antenna\b")


def holds_capacitors(netlist):
    return bool(CAPACITORS.search(Path(netlist).read_text(errors="replace")))


def holds_diodes(netlist):
    return bool(DIODES.search(Path(netlist).read_text(errors="replace")))


def sections(corner, netlist=None):
    """(the kit's corner library, its section) for a deck: MOS and resistors always, MIM capacitors and
    antenna diodes where used."""
    found = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
             ("cornerRES.lib", f"res_{corner.res}")]
    if netlist is not None and holds_capacitors(netlist):
        found.append(("cornerCAP.lib", f"cap_{corner.cap}"))
    if netlist is not None and holds_diodes(netlist):
        found.append(("cornerDIO.lib", f"dio_{corner.process}"))
    return found


def models(corner, netlist=None):
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    lines = []
    for name, section in sections(corner, netlist):
        if not (folder / name).is_file():
            raise BuildError(f"{folder / name}: the kit's model library is missing")
        lines.append(f".lib {folder / name} {section}")
    return lines


def spiceinit():
    folder = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["* generated by bulwarc.characterise: the kit's OSDI models, one thread", "set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (folder / name).is_file():
            raise BuildError(f"{folder / name}: the kit's OSDI model is missing")
        lines.append(f"osdi '{folder / name}'")
    return "\n".join(lines) + "\n"


def node(pin):
    return pin.lower()


def circuit(spec, corner, netlist, order):
    """Models, temperature, supplies and the cell, in the netlist's port order."""
    pins = {pin.name for pin in spec.pins}
    if set(order) != pins:
        raise BuildError(f"{libfile.shown(netlist)}: ports {' '.join(order)} are not the pins of "
                         f"cells/{spec.name}.yaml ({' '.join(sorted(pins))})")
    return [*models(corner, netlist),
            f".include {Path(netlist).resolve()}",
            f".temp {corner.temp:g}",
            f".option {OPTIONS}",
            f"vvdd vdd 0 {corner.vdd:g}",
            "vvss vss 0 0",
            f"xcell {' '.join(node(port) for port in order)} {spec.name}"]


def edge_names(arc):
    """The output edge after the input rises, then after it falls."""
    return ("rise", "fall") if arc.positive else ("fall", "rise")


def view(spec):
    """The Liberty view of a cell: "timed" with arcs, "load" (inputs with no output), "leakage" (supply
    pins and leakage alone), or "physical"."""
    kind = kinds.of(spec)
    if kind.timing is not None:
        return "timed"
    return kind.liberty or "physical"


def index(spec):
    if spec.kind not in INDEXES:
        raise BuildError(f"{spec.name}: cells of kind {spec.kind} have no characterisation yet")
    if not outputs(spec):
        raise BuildError(f"{spec.name}: a cell of kind {spec.kind} is characterised through its outputs' "
                         "functions, and it has none")
    return INDEXES[spec.kind]


def timing_deck(spec, corner, netlist, order, arc, slew_index, load_index, folder):
    kind = index(spec)
    vdd, slew, load = corner.vdd, kind.grid.slews[slew_index], kind.grid.loads[load_index]
    ramp = femto(slew * RAMP_PER_SLEW)
    largest = femto(step(slew * RAMP_PER_SLEW, load))
    length = ramp + femto(SETTLE + kind.settle_per_farad * load)
    starts = (femto(LEAD), femto(LEAD) + length)
    ends = (starts[1], starts[1] + length)
    stop = (ends[1] // largest + 2) * largest     # a whole number of steps, to avoid a last sliver of a step

    title = (f"* {spec.name} {arc.input} to {arc.output} at {corner.name}, slew {slew * 1e9:g} ns, "
             f"load {load * 1e12:g} pF: generated by bulwarc.characterise")
    lines = [title, *circuit(spec, corner, netlist, order)]
    points = [(0, 0), (starts[0], 0), (starts[0] + ramp, vdd), (starts[1], vdd), (starts[1] + ramp, 0)]
    lines.append(f"vin {node(arc.input)} 0 pwl({' '.join(f'{time(at)} {volts:g}' for at, volts in points)})")
    for name, level in arc.side:
        lines.append(f"v{node(name)} {node(name)} 0 {vdd * level:g}")
    for pin in outputs(spec):
        farads = load if pin.name == arc.output else kind.grid.loads[0]
        lines.append(f"c{node(pin.name)} {node(pin.name)} 0 {farads:.6g}")
    lines.append(f".tran {time(largest)} {time(stop)} 0 {time(largest)}")

    out, names = node(arc.output), []
    for number, (start, end, way, edge) in enumerate(zip(starts, ends, ("rise", "fall"), edge_names(arc)), 1):
        first, last = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        window = f"from={time(start)} to={time(end)}"
        lines += [
            f".meas tran delay{number} trig v({node(arc.input)}) val={vdd * DELAY_AT:g} td={time(start)} {way}=1 "
            f"targ v({out}) val={vdd * DELAY_AT:g} td={time(start)} {edge}=1",
            f".meas tran slew{number} trig v({out}) val={vdd * first:g} td={time(start)} {edge}=1 "
            f"targ v({out}) val={vdd * last:g} td={time(start)} {edge}=1",
            f".meas tran supply_charge{number} integ i(vvdd) {window}",
            f".meas tran supply_current{number} find i(vvdd) at={time(end)}",
            f".meas tran input_charge{number} integ i(vin) {window}",
            f".meas tran input_current{number} find i(vin) at={time(end)}",
            f".meas tran level{number} find v({out}) at={time(end)}",
        ]
        names += [f"{kind}{number}" for kind in ("delay", "slew", "supply_charge", "supply_current",
                                                 "input_charge", "input_current", "level")]
    lines.append(".end")
    figures = {"windows": tuple((end - start) * FEMTO for start, end in zip(starts, ends)),
               "edges": edge_names(arc), "load": load, "vdd": vdd, "supply_charges_load": kind.supply_charges_load}
    return Deck(folder, "\n".join(lines) + "\n", tuple(names), figures)


def leakage_deck(spec, corner, netlist, order, state, folder):
    vdd = corner.vdd
    label = when(state) or "no inputs"
    lines = [f"* {spec.name} leakage at {corner.name}, {label}: generated by bulwarc.characterise",
             *circuit(spec, corner, netlist, order)]
    lines += [f"v{node(name)} {node(name)} 0 {vdd * level:g}" for name, level in state.items()]
    levels = {pin.name: evaluate(pin.function, state) for pin in outputs(spec)}
    # Hint the outputs at their levels, so that a cell with a loop (the tie cell) starts on the right side.
    lines += [f".nodeset v({node(name)})={vdd * level:g}" for name, level in levels.items()]
    currents = {"supply_current": ("vvdd", vdd)}
    currents |= {f"input_current_{node(name)}": (f"v{node(name)}", vdd * level) for name, level in state.items()}
    names = [*currents, *(f"level_{node(name)}" for name in levels)]
    lines += [".control", "op", *(f"let {name} = i({source})" for name, (source, _) in currents.items())]
    lines += [f"let level_{node(name)} = v({node(name)})" for name in levels]
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    sources = {name: volts for name, (_, volts) in currents.items()}
    return Deck(folder, "\n".join(lines) + "\n", tuple(names), {"levels": levels, "vdd": vdd, "sources": sources})


# Charge of an input that drives no output. The kit's dantenna stores tt times its current as
# diffusion charge, and its reverse current steps by tens of pA at three thermal voltages, so the
# stored charge steps too and ngspice's transient stops or returns garbage when the input crosses
# that point. We read the charge that the models hold at the two operating points instead.

DIODE_MODELS = ("dantenna", "dpantenna")


@dataclass(frozen=True)
class Holder:
    """A part of an extracted netlist that holds charge: a kit diode (anode, cathode) or a capacitor."""

    name: str
    nets: tuple
    farads: float = None            # capacitors only


def holders(netlist, cell):
    """The diodes and capacitors of one cell's extracted netlist; any other part stops the read."""
    netlist = Path(netlist)
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise BuildError(f"{libfile.shown(netlist)}: holds no .subckt {cell}")
    found = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("x") and len(words) >= 4 and words[3].lower() in DIODE_MODELS:
            found.append(Holder(head, (words[1], words[2])))
        elif head.startswith("c") and len(words) == 4:
            try:
                found.append(Holder(head, (words[1], words[2]), spice_number(words[3])))
            except ValueError:
                raise BuildError(f"{libfile.shown(netlist)}: no readable capacitance in '{line.strip()}'") from None
        else:
            raise BuildError(f"{libfile.shown(netlist)}: '{line.strip()}' is neither a kit diode nor a capacitor, "
                             "and an input with no output is characterised for those only")
    if not any(holder.farads is None for holder in found):
        raise BuildError(f"{libfile.shown(netlist)}: {cell} holds no kit diode")
    return found


def spice_number(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip(), re.I)
    if not match:
        raise ValueError(text)
    return float(match[1]) * units.get((match[2] or "").lower(), 1.0)


def charge_deck(spec, corner, netlist, order, pin, folder):
    """Operating points with one input at VSS and then at VDD, every other input at VSS, listing the
    charge that each diode holds."""
    lines = [f"* {spec.name} charge of {pin} at {corner.name}: generated by bulwarc.characterise",
             *circuit(spec, corner, netlist, order)]
    lines.append(f"vin {node(pin)} 0 0")
    lines += [f"v{node(name)} {node(name)} 0 0" for name in inputs(spec) if name != pin]
    lines += [".control", "op", "echo charges at rest", "show d : charge",
              f"alter vin dc = {corner.vdd:g}", "op", "echo charges at vdd", "show d : charge", ".endc", ".end"]
    figures = {"vdd": corner.vdd, "pin": pin, "holders": holders(netlist, spec.name)}
    return Deck(folder, "\n".join(lines) + "\n", (), figures)


def shown_charges(output, where):
    """({device: C} at rest, {device: C} at VDD) from the two `show d : charge` tables of a charge deck."""
    found = []
    for part in re.split(r"(?m)^charges at (?:rest|vdd)\s*$", output)[1:]:
        charges = {}
        devices = None
        for line in part.splitlines():
            words = line.split()
            if words[:1] == ["device"]:
                devices = words[1:]
            elif words[:1] == ["charge"] and devices is not None:
                if len(words) - 1 != len(devices):
                    raise BuildError(f"{where}: a charge table row does not fit its devices")
                try:
                    charges.update(zip(devices, (float(word) for word in words[1:])))
                except ValueError:
                    raise BuildError(f"{where}: '{line.strip()}' is not a row of charges") from None
                devices = None
        found.append(charges)
    if len(found) != 2 or not found[0] or set(found[0]) != set(found[1]):
        raise BuildError(f"{where}: the output lacks the two tables of diode charges")
    return found


def input_charge(deck, output):
    """Charge into the input between its two operating points: the diodes' stored charge, whose anode is
    the kit subcircuit's first pin, and the wiring capacitors to fixed nets."""
    where, pin, vdd = libfile.shown(deck.folder), deck.figures["pin"], deck.figures["vdd"]
    rest, high = shown_charges(output, where)
    parents = {}
    for device in rest:
        parents.setdefault(device.split(".")[-2], []).append(device)
    total = 0.0
    for holder in deck.figures["holders"]:
        if pin not in holder.nets or holder.nets[0] == holder.nets[1]:
            continue
        if holder.farads is not None:
            total += holder.farads * vdd
            continue
        if holder.name not in parents:
            raise BuildError(f"{where}: ngspice lists no diode of {holder.name}")
        stored = sum(high[device] - rest[device] for device in parents[holder.name])
        total += stored if holder.nets[0] == pin else -stored
    return total


# Runs and measures

ERRORS = re.compile(r"(?im)^.*\b(error|fatal|timestep too small|aborted|singular matrix|"
                    r"could not|cannot|can't|unable to|not found|unknown (subckt|model|device))\b.*$")
FAILED = re.compile(r"(?im)^\s*(?:error:\s*measure\s+(\w+)|\S*meas\S*\s+\w+\s+(\w+)\b.*\bfailed!?|(\w+)\s*=\s*failed)")
VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def measures(deck, output, errors=""):
    """{name: value} from ngspice's output; anything missing, failed or odd stops with the deck's folder."""
    where = libfile.shown(deck.folder)
    if output is None:
        raise BuildError(f"{where}: ngspice wrote no output")
    failed = [next(filter(None, match.groups())) for match in FAILED.finditer(output + "\n" + errors)]
    if failed:
        raise BuildError(f"{where}: the measure {failed[0]} failed")
    problems = [match[0].strip() for match in ERRORS.finditer(output + "\n" + errors)]
    if problems:
        raise BuildError(f"{where}: ngspice says: {problems[0]}")
    found = {}
    for name, value in VALUE.findall(output):
        if name in deck.names:
            if name in found:
                raise BuildError(f"{where}: the measure {name} is given twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BuildError(f"{where}: the measure {name} is {value!r}, not a number") from None
            if not math.isfinite(found[name]):
                raise BuildError(f"{where}: the measure {name} is {value}")
    missing = [name for name in deck.names if name not in found]
    if missing:
        raise BuildError(f"{where}: the output is cut short or lacks {', '.join(missing)}")
    return found


def settled(where, pin, volts, level, vdd):
    """Stops unless the output ended within SETTLED of its rail."""
    rail = vdd * level
    if abs(volts - rail) > SETTLED * vdd:
        raise BuildError(f"{where}: {pin} ends at {volts:.4g} V, more than {SETTLED:.0%} of the swing from "
                         f"{rail:g} V")


def environment(kit_root):
    return os.environ | {"PDK_ROOT": str(kit_root), "PDK": KIT, "OMP_NUM_THREADS": "1"}


def run(deck, kit_root):
    """Writes the deck into its own folder and runs one ngspice there; returns (stdout, stderr)."""
    deck.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("deck.log", "deck.err"):
        (deck.folder / stale).unlink(missing_ok=True)
    (deck.folder / ".spiceinit").write_text(spiceinit())
    (deck.folder / "deck.cir").write_text(deck.text)
    environ = environment(kit_root) | {"SPICE_USERINIT_DIR": str(deck.folder)}
    with open(deck.folder / "deck.log", "w") as log, open(deck.folder / "deck.err", "w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=deck.folder, env=environ,
                                  stdout=log, stderr=err, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BuildError("ngspice is not installed") from None
    output = (deck.folder / "deck.log").read_text(errors="replace")
    errors = (deck.folder / "deck.err").read_text(errors="replace")
    if done.returncode:
        errors += f"\nError: ngspice exit code {done.returncode}"
    return output, errors


def run_all(decks, jobs, groups=None, out=sys.stdout):
    """{folder: measures} of every deck, with jobs ngspice processes at a time.

    groups names each deck's cell and corner, and a line is printed as the last deck of each is done."""
    kit_root = pdk_root()
    groups = groups or [None] * len(decks)
    left = {}
    for group in groups:
        left[group] = left.get(group, 0) + 1
    outputs = [None] * len(decks)
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        pending = {pool.submit(run, deck, kit_root): index for index, deck in enumerate(decks)}
        done = 0
        for future in as_completed(pending):
            index = pending[future]
            outputs[index] = future.result()
            done += 1
            left[groups[index]] -= 1
            if groups[index] is not None and not left[groups[index]]:
                print(f"{groups[index]}: {done} of {len(decks)} decks done", file=out, flush=True)
    results = {}
    for deck, output in zip(decks, outputs):
        results[deck.folder] = measures(deck, *output)
        if "holders" in deck.figures:
            results[deck.folder]["charge"] = input_charge(deck, output[0])
    return results


# Figures from measures

def edge_figures(deck, found):
    """Per output edge: delay, slew, internal energy and the input charge, from one timing deck."""
    where, vdd, load = libfile.shown(deck.folder), deck.figures["vdd"], deck.figures["load"]
    figures = {}
    for number, (edge, window) in enumerate(zip(deck.figures["edges"], deck.figures["windows"]), 1):
        settled(where, f"output after edge {number}", found[f"level{number}"], int(edge == "rise"), vdd)
        # Less the standing current at the window's end, which is the leakage of the state after the edge.
        supply = -(found[f"supply_charge{number}"] - found[f"supply_current{number}"] * window)
        charge = -(found[f"input_charge{number}"] - found[f"input_current{number}"] * window)
        charged = edge == "rise" and deck.figures["supply_charges_load"]
        energy = vdd * supply - (load * vdd ** 2 if charged else 0.0)
        figures[edge] = {"delay": found[f"delay{number}"], "slew": found[f"slew{number}"], "energy": energy,
                         "charge": charge if number == 1 else -charge}
    return figures


def capacitances(where, figures, vdd):
    """(rise, fall) input capacitance, as charge over swing on a rising and a falling input."""
    rising, falling = figures
    values = (rising / vdd, falling / vdd)
    for way, value in zip(("rising", "falling"), values):
        if not value > 0:
            raise BuildError(f"{where}: the input takes {value * 1e15:.4g} fF on a {way} edge")
    return values


def leakage(deck, found, unbiased=False):
    """Power from every source at rest. With unbiased, a state that puts no voltage across any device
    (an antenna diode with its input at VSS) may deliver nothing, though never less."""
    where, vdd = libfile.shown(deck.folder), deck.figures["vdd"]
    for name, level in deck.figures["levels"].items():
        settled(where, name, found[f"level_{node(name)}"], level, vdd)
    # every source counts, so the gate leakage that an input at VDD feeds is in the state's figure
    watts = -sum(volts * found[name] for name, volts in deck.figures["sources"].items())
    if not (watts >= 0 if unbiased else watts > 0):
        raise BuildError(f"{where}: the sources deliver {watts:.4g} W at rest")
    return watts


# Whole cells

@dataclass
class Plan:
    spec: object
    corner: Corner
    arcs: list
    timing: dict                    # (arc, slew index, load index) -> Deck
    leakage: list                   # (state, Deck)
    charges: dict = field(default_factory=dict)     # input -> Deck, cells with no output


def plan(spec, corner, runs=RUNS, extracted=EXTRACTED):
    netlist = Path(extracted) / f"{spec.name}.spice"
    order = ports(netlist, spec.name)
    base = Path(runs) / spec.name / corner.name
    timing = {}
    found = arcs(spec)
    grid = index(spec).grid
    for arc in found:
        for slew_index, load_index in itertools.product(range(len(grid.slews)), range(len(grid.loads))):
            folder = base / f"{arc.name}_s{slew_index}_l{load_index}"
            timing[arc, slew_index, load_index] = timing_deck(spec, corner, netlist, order, arc,
                                                              slew_index, load_index, folder)
    still = []
    for state in states(spec):
        folder = base / ("leakage_" + "_".join(f"{name}{level}" for name, level in state.items())
                         if state else "leakage")
        still.append((state, leakage_deck(spec, corner, netlist, order, state, folder)))
    return Plan(spec, corner, found, timing, still)


def load_plan(spec, corner, runs=RUNS, extracted=EXTRACTED):
    """A cell with no output: one charge deck an input and one leakage deck a state. A cell of the leakage
    view has no signal pin at all, so it gets the one leakage deck of its single state."""
    netlist = Path(extracted) / f"{spec.name}.spice"
    order = ports(netlist, spec.name)
    if view(spec) == "leakage":
        if outputs(spec) or inputs(spec):
            raise BuildError(f"{spec.name}: the leakage view takes a cell with supply pins only")
    elif outputs(spec) or not inputs(spec):
        raise BuildError(f"{spec.name}: the {spec.kind} view takes a cell with inputs and no output function")
    base = Path(runs) / spec.name / corner.name
    charges = {name: charge_deck(spec, corner, netlist, order, name, base / f"charge_{name}") for name in inputs(spec)}
    # a cell whose VDD stands at another supply (bw_clamp_gghv at vddh) leaks at that supply
    supply = kinds.of(spec).supply
    powered = dataclasses.replace(corner, vdd=corner.param(supply)) if supply else corner
    still = [(state, leakage_deck(spec, powered, netlist, order, state,
                                  base / ("leakage_" + "_".join(f"{name}{level}" for name, level in state.items()))))
             for state in states(spec)]
    return Plan(spec, corner, [], {}, still, charges)


def load_view(plan, results, lef=LEF):
    """The libfile.Cell of a cell with no output: input capacitance and leakage by state, no arcs."""
    spec, corner = plan.spec, plan.corner
    view = libfile.Cell(spec.name, area(spec.name, lef))
    if kinds.of(spec).supply:
        view.power = kinds.of(spec).supply.upper()
    # a state with every input at VSS leaves the diode unbiased
    view.leakage = {when(state): leakage(deck, results[deck.folder], unbiased=not any(state.values()))
                    for state, deck in plan.leakage}
    for name in inputs(spec):
        deck = plan.charges[name]
        # the operating points give one charge, the same for either edge
        charge = results[deck.folder]["charge"]
        view.pins.append(libfile.Pin(name, "input", capacitance=capacitances(libfile.shown(deck.folder), (charge, charge),
                                                                             corner.vdd)))
    return view


def cell_view(plan, results, lef=LEF):
    """The libfile.Cell of one characterised cell at one corner."""
    spec, corner = plan.spec, plan.corner
    view = libfile.Cell(spec.name, area(spec.name, lef))
    view.leakage = {when(state): leakage(deck, results[deck.folder]) for state, deck in plan.leakage}

    edges = {key: edge_figures(deck, results[deck.folder]) for key, deck in plan.timing.items()}
    charges = {}
    for arc in plan.arcs:
        smallest = edges[arc, 0, 0]
        rising, falling = edge_names(arc)
        # Charge into the input on its rising edge (window 1) and on its falling edge (window 2)
        charges.setdefault(arc.input, []).append((smallest[rising]["charge"], smallest[falling]["charge"]))

    for name in inputs(spec):
        if name not in charges:
            raise BuildError(f"{spec.name}: the input {name} is in no output's function")
        rise, fall = np.mean(charges[name], axis=0)
        where = libfile.shown(plan.timing[next(arc for arc in plan.arcs if arc.input == name), 0, 0].folder)
        view.pins.append(libfile.Pin(name, "input", capacitance=capacitances(where, (rise, fall), corner.vdd)))

    for pin in spec.pins:
        if pin.direction != "output":
            continue
        if not pin.function:
            raise BuildError(f"{spec.name}: the output {pin.name} has no function in its spec")
        out = libfile.Pin(pin.name, "output", function=pin.function)
        grid = index(spec).grid
        shape = (len(grid.slews), len(grid.loads))
        for arc in [arc for arc in plan.arcs if arc.output == pin.name]:
            tables = {kind: np.zeros(shape) for kind in libfile.TIMING_TABLES + libfile.ENERGY_TABLES}
            for at in np.ndindex(shape):
                figures = edges[(arc, *at)]
                for edge in ("rise", "fall"):
                    tables[f"cell_{edge}"][at] = figures[edge]["delay"]
                    tables[f"{edge}_transition"][at] = figures[edge]["slew"]
                    tables[f"{edge}_power"][at] = figures[edge]["energy"]
            out.timings.append(libfile.Timing(arc.input, arc.sense, tables, grid))
        view.pins.append(out)

    # input slews up to which every output stays within the library's max_transition
    ceiling = conditions(corner).max_transition
    for pin in [pin for pin in view.pins if pin.direction == "input"]:
        transitions = [timing.tables[kind] for out in view.pins for timing in out.timings
                       if timing.related == pin.name for kind in ("rise_transition", "fall_transition")]
        pin.max_transition = libfile.slew_limit(index(spec).grid.slews, transitions, ceiling)
    return view


def physical_view(spec, lef=LEF):
    view = libfile.Cell(spec.name, area(spec.name, lef))
    supply = kinds.of(spec).supply
    if supply:
        view.power = supply.upper()
    return view


def conditions(corner, cells=(), library=LIBRARY):
    """The library's conditions at one corner, with a voltage_map entry for each other supply that
    a cell's VDD stands at (VDDH at the corner's vddh)."""
    grid = INDEXES["logic"].grid
    supplies = {}
    for cell in cells:
        supply = kinds.of(cell).supply
        if supply:
            supplies[supply.upper()] = corner.param(supply)
    return libfile.Conditions(f"{library}_{corner.name}", corner.vdd, corner.temp, grid,
                              max_transition=grid.slews[-1], max_capacitance=grid.loads[-1], supplies=supplies)


def model_text(corner, capacitors=(), diodes=()):
    """The kit's model sections that the decks load, in words for the header."""
    found = {}
    for name, section in sections(corner):
        found.setdefault(section, []).append(name)
    parts = [f"{section} ({', '.join(names)})" for section, names in found.items()]
    if capacitors:
        parts.append(f"cap_{corner.cap} (cornerCAP.lib) for {' '.join(capacitors)}")
    if diodes:
        parts.append(f"dio_{corner.process} (cornerDIO.lib) for {' '.join(diodes)}")
    return ", ".join(parts[:-1]) + f" and {parts[-1]}"


def header(corner, names, capacitors=(), passive=(), unloaded=(), diodes=(), bare=(), raised=(), library=LIBRARY,
           command="python3 -m bulwarc.characterise"):
    low, middle, high = (f"{share:.0%}" for share in (SLEW_LOW, DELAY_AT, SLEW_HIGH))
    passive_lines = [f"In {' '.join(passive)} the input charges the load through the cell, so rise_power is the "
                     "energy alone as well."] if passive else []
    passive_lines += [f"In {' '.join(unloaded)} no pin is an output, so there are no arcs. Each input's capacitance is the "
                      "charge", "that the models hold with it at VDD less that at VSS, over VDD, from two DC operating points.",
                      ] if unloaded else []
    passive_lines += [f"{' and '.join(bare)} {'has' if len(bare) == 1 else 'have'} supply pins only, so "
                      f"{'it gets its' if len(bare) == 1 else 'each gets its'} leakage and no pin or arc."] if bare else []
    raised_lines = [f"The VDD pin of {cell} stands at {supply} ({corner.param(supply.lower()):g} V at this corner), "
                    "and its leakage is taken there." for cell, supply in raised]
    return "\n".join([
        f"{library}_{corner.name}: generated by bulwarc ({command}); do not edit.",
        f"Cells: {' '.join(names)}.",
        f"ngspice on build/extracted/CELL.spice at {corner.vdd:g} V and {corner.temp:g} C, "
        "with the kit's model sections",
        f"{model_text(corner, capacitors, diodes)}.",
        f"Driver: an ideal source with a straight ramp, whose {low} to {high} time is the index slew",
        f"(the whole ramp lasts slew / {SLEW_HIGH - SLEW_LOW:g}). Load: an ideal capacitor.",
        f"Delay from input {middle} to output {middle}. Slew from {low} to {high} of the swing, derated by 1.",
        "Pin capacitance: charge from the input source over one edge, divided by the swing, at the",
        "smallest index slew and load.",
        "Internal energy from the supply VDD over each edge, less the leakage over the window.",
        "rise_power (output rising) is also less C_load * VDD^2, fall_power is the energy alone.",
        *passive_lines,
        "Leakage: power from every source, inputs included, at the DC operating point of each input state.",
        "cell_leakage_power is the mean over the states.",
        "An input's max_transition is the input slew, rounded down to 1 ps, at which the first output",
        "transition of its arcs (either edge, any load, linear in slew between index points) reaches the",
        "default_max_transition, or the default_max_transition where none reaches it.",
        *raised_lines,
    ])


def chosen_corners(corner_names=None, limits=LIMITS):
    """The locked corners, or those of them that are named."""
    found = corners(limits)
    if not corner_names:
        return found
    unknown = [name for name in corner_names if name not in [corner.name for corner in found]]
    if unknown:
        raise BuildError(f"no corner {', '.join(unknown)} in {libfile.shown(limits)}")
    return [corner for corner in found if corner.name in corner_names]


def characterise(names=None, corner_names=None, out=LIBS, jobs=None, runs=RUNS, extracted=EXTRACTED,
                 lef=LEF, limits=LIMITS):
    """Writes out/bulwarc_CORNER.lib for each corner; returns (the paths, the number of decks run)."""
    known = cell_spec.load_all(rules=rule_table.load())
    names = list(names or known)
    missing = [name for name in names if name not in known]
    if missing:
        raise BuildError(f"no spec under cells/ for {', '.join(missing)}")
    return libraries([known[name] for name in names], chosen_corners(corner_names, limits), out, jobs, runs,
                     extracted, lef)


def libraries(specs, chosen, out=LIBS, jobs=None, runs=RUNS, extracted=EXTRACTED, lef=LEF, library=LIBRARY,
              command="python3 -m bulwarc.characterise"):
    """Writes out/LIBRARY_CORNER.lib of the specs for each corner; returns (the paths, the number of decks run)."""
    names = [spec.name for spec in specs]
    plans = []
    for spec in specs:
        if view(spec) == "timed":
            index(spec)
            plans += [plan(spec, corner, runs, extracted) for corner in chosen]
        elif view(spec) in ("load", "leakage"):
            plans += [load_plan(spec, corner, runs, extracted) for corner in chosen]
    decks, groups = [], []
    for one in plans:
        mine = [*one.timing.values(), *one.charges.values(), *(deck for _, deck in one.leakage)]
        decks += mine
        groups += [f"{one.spec.name} at {one.corner.name}"] * len(mine)
    results = run_all(decks, jobs or len(os.sched_getaffinity(0)), groups)

    written = []
    for corner in chosen:
        views = []
        for spec in specs:
            if view(spec) == "physical":
                views.append(physical_view(spec, lef))
                continue
            one = next(one for one in plans if one.spec is spec and one.corner == corner)
            views.append(cell_view(one, results, lef) if view(spec) == "timed" else load_view(one, results, lef))
        group = libfile.library(conditions(corner, specs, library), views)
        simulated = [one.spec for one in plans if one.corner == corner]
        capacitors = [spec.name for spec in simulated if holds_capacitors(Path(extracted) / f"{spec.name}.spice")]
        passive = [spec.name for spec in simulated if view(spec) == "timed" and not index(spec).supply_charges_load]
        unloaded = [spec.name for spec in simulated if view(spec) == "load"]
        bare = [spec.name for spec in simulated if view(spec) == "leakage"]
        diodes = [spec.name for spec in simulated if holds_diodes(Path(extracted) / f"{spec.name}.spice")]
        raised = [(one.name, one.power) for one in views if one.power != "VDD"]
        written.append(libfile.write(Path(out) / f"{library}_{corner.name}.lib", group,
                                     header(corner, names, capacitors, passive, unloaded, diodes, bare, raised,
                                            library, command)))
    return written, len(decks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.characterise",
                                     description="characterise cells into build/lib/bulwarc_CORNER.lib")
    parser.add_argument("cells", nargs="*", help="cells to put in the libraries (default: every spec)")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners (default: every locked corner)")
    parser.add_argument("--out", type=Path, default=LIBS, help="folder of the Liberty files")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: nproc)")
    args = parser.parse_args(argv)
    try:
        written, count = characterise(args.cells, args.corners, args.out, args.jobs)
    except BuildError as error:
        print(f"bulwarc: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {libfile.shown(path)}")
    print(f"{count} ngspice decks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
