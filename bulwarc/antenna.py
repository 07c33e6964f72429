"""Hand figures for bw_antenna from the kit's dantenna model card: reverse current, stored charge, leakage."""

import argparse
import ast
import dataclasses
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, esd, libfile, second
from . import spec as cell_spec

CELL = "bw_antenna"
SPEC = ROOT / "cells" / f"{CELL}.yaml"
LIMITS = characterise.LIMITS
MODELS = esd.MODELS
DIODES = "diodes.lib"
SUBCIRCUIT = "dantenna"
EXTRACTED = characterise.EXTRACTED / f"{CELL}.spice"

# the locked leakage rows
HOT = esd.HOT
SUPPLIES = esd.SUPPLIES

# ngspice's default gmin, which it puts across every junction. Neither the kit's model files nor
# signoff's bench header set another.
GMIN = 1e-12

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


# The model card

@dataclass(frozen=True)
class Junction:
    """One diode of the kit's subcircuit with its area factor and the card terms that the hand figures use."""

    name: str           # instance in the subcircuit, as D1
    model: str
    area: float         # the area factor that the subcircuit gives it
    bv: float
    ibv: float
    nbv: float
    tcv: float
    tnom: float
    cj: float
    m: float
    vj: float
    tt: float

    def breakdown(self, volts, temp):
        """Reverse current of the soft-breakdown term at volts of reverse bias, in A. ngspice does not
        scale it with the area factor."""
        thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
        knee = self.bv - self.tcv * (temp - self.tnom)
        return self.ibv * math.exp(-(knee - volts) / (self.nbv * thermal))

    def current(self, volts, temp):
        return self.breakdown(volts, temp) + GMIN * volts

    def stored(self, volts, temp):
        """Charge that reverse bias takes off the junction, in C: depletion at the card's cj, m and vj,
        and the diffusion charge tt times the junction current."""
        depletion = 0.0
        if self.cj:
            depletion = self.area * self.cj * self.vj / (1 - self.m) * ((1 + volts / self.vj) ** (1 - self.m) - 1)
        return depletion + self.tt * self.breakdown(volts, temp)


# card names that ngspice takes for the same term
ALIASES = {"cj0": "cj", "cjo": "cj", "pb": "vj", "mj": "m"}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _number(text, where):
    try:
        return second.spice_number(text)
    except ValueError:
        raise BuildError(f"{where}: {text!r} is not a number") from None


def _expression(text, names, where):
    """The value of a .params expression of numbers with SPICE suffixes, names, + - * / and parentheses."""
    spelled = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkg])?)(?![\w.])",
                     lambda match: repr(_number(match[1], where)), text, flags=re.I)
    try:
        tree = ast.parse(spelled, mode="eval")
    except SyntaxError:
        raise BuildError(f"{where}: cannot read {text!r}") from None

    def value(part):
        if isinstance(part, ast.Expression):
            return value(part.body)
        if isinstance(part, ast.Constant) and isinstance(part.value, (int, float)):
            return float(part.value)
        if isinstance(part, ast.Name) and part.id.lower() in names:
            return names[part.id.lower()]
        if isinstance(part, ast.BinOp) and type(part.op) in OPERATORS:
            return OPERATORS[type(part.op)](value(part.left), value(part.right))
        raise BuildError(f"{where}: cannot read {text!r}")

    return value(tree)


def _card(text, model, where):
    """{term: value} of one .MODEL card of type D; a missing or garbled card stops."""
    found = re.search(rf"(?ims)^\.model\s+{re.escape(model)}\s+d\s*\((.*?)\)", text)
    if not found:
        raise BuildError(f"{where}: no .MODEL {model} D card")
    body = re.sub(r"\s*=\s*", "=", found[1].replace("\n+", " "))
    terms = {}
    for word in body.split():
        if "=" not in word:
            raise BuildError(f"{where}: .MODEL {model}: cannot read {word!r}")
        key, value = word.split("=", 1)
        terms[ALIASES.get(key.lower(), key.lower())] = _number(value, f"{where}: .MODEL {model} {key}")
    return terms


def junctions(width, length, root=None):
    """The dantenna subcircuit's junctions for a diode of width by length um, read from the kit's diodes.lib."""
    root = root or esd.kit_root()
    path = Path(root) / MODELS / DIODES
    where = libfile.shown(path)
    if not path.is_file():
        raise BuildError(f"{where}: the kit's diode models are missing")
    text = path.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{SUBCIRCUIT}\s+1\s+2\s*$(.*?)^\.ends", text)
    if not body:
        raise BuildError(f"{where}: no .subckt {SUBCIRCUIT} 1 2")

    # sizes in metres, as the subcircuit's .params take them
    names = {"w": width * 1e-6, "l": length * 1e-6}
    params = re.search(r"(?im)^\.params\s+(.*)$", body[1])
    if not params:
        raise BuildError(f"{where}: {SUBCIRCUIT} has no .params line")
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", params[1]):
        if key.lower() not in ("w", "l"):
            names[key.lower()] = _expression(value, names, f"{where}: {SUBCIRCUIT} {key}")

    found = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("d"):
            continue
        if len(words) != 5 or words[1:3] != ["1", "2"] or not words[4].lower().startswith("area="):
            raise BuildError(f"{where}: {SUBCIRCUIT}: '{line.strip()}' is not a diode from pin 1 to pin 2 with an area")
        area = _expression(words[4].split("=", 1)[1], names, f"{where}: {SUBCIRCUIT} {words[0]}")
        card = _card(text, words[3], where)
        missing = [term for term in ("bv", "ibv", "cj") if term not in card]
        if card.get("cj"):
            missing += [term for term in ("m", "vj") if term not in card]
        if missing:
            raise BuildError(f"{where}: .MODEL {words[3]} gives no {', '.join(missing)}")
        # ngspice takes the diode's emission coefficient where the card gives no nbv
        found.append(Junction(words[0], words[3], area, card["bv"], card["ibv"], card.get("nbv", card.get("n", 1.0)),
                              card.get("tcv", 0.0), card.get("tnom", 27.0), card["cj"], card.get("m", 0.5),
                              card.get("vj", 1.0), card.get("tt", 0.0)))
    if len(found) != 3:
        raise BuildError(f"{where}: {SUBCIRCUIT} holds {len(found)} junctions, and the hand figures take three")
    return found


# Diode area against the kit's antenna cell

LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef"
KIT_CELL = "sg13g2_antennanp"


def kit_diode_area(root=None):
    """ANTENNADIFFAREA of the kit's antenna cell's input, in um2, from the kit's cell LEF."""
    path = Path(root or esd.kit_root()) / LEF / "sg13g2_stdcell.lef"
    where = libfile.shown(path)
    if not path.is_file():
        raise BuildError(f"{where}: the kit's cell LEF is missing")
    macro = re.search(rf"(?ms)^MACRO\s+{KIT_CELL}\s*$(.*?)^END\s+{KIT_CELL}\s*$", path.read_text(errors="replace"))
    if not macro:
        raise BuildError(f"{where}: no MACRO {KIT_CELL}")
    found = re.findall(r"(?m)^\s*ANTENNADIFFAREA\s+(\S+)\s+LAYER\s+\S+\s*;", macro[1])
    if len(found) != 1:
        raise BuildError(f"{where}: {KIT_CELL} gives {len(found)} ANTENNADIFFAREA statements, not one")
    return _number(found[0], f"{where}: {KIT_CELL} ANTENNADIFFAREA")


def diff_ratio(area, layer="Metal1", root=None):
    """The cumulative metal-to-gate area ratio that the technology LEF allows with area um2 of diode on the net."""
    path = Path(root or esd.kit_root()) / LEF / "sg13g2_tech.lef"
    where = libfile.shown(path)
    if not path.is_file():
        raise BuildError(f"{where}: the kit's technology LEF is missing")
    block = re.search(rf"(?ms)^LAYER\s+{re.escape(layer)}\s*$(.*?)^END\s+{re.escape(layer)}\s*$",
                      path.read_text(errors="replace"))
    table = block and re.search(r"ANTENNACUMDIFFAREARATIO\s+PWL\s*\(((?:\s*\(\s*\S+\s+\S+\s*\))+)\s*\)\s*;", block[1])
    if not table:
        raise BuildError(f"{where}: LAYER {layer} has no ANTENNACUMDIFFAREARATIO PWL")
    points = [(_number(x, where), _number(y, where)) for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", table[1])]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise BuildError(f"{where}: LAYER {layer}: the PWL's areas do not rise")
    if not points[0][0] <= area <= points[-1][0]:
        raise BuildError(f"{where}: LAYER {layer}: {area:g} um2 lies outside the PWL")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= area <= x1:
            return y0 + (y1 - y0) * (area - x0) / (x1 - x0)


# The cell

def diode(spec):
    """The one dantenna of the cell, cathode on an input and anode on VSS."""
    found = [device for device in spec.devices if device.device == SUBCIRCUIT]
    if len(found) != 1 or len(spec.devices) != 1:
        raise BuildError(f"{libfile.shown(spec.path)}: the hand figures take a cell of exactly one dantenna")
    one = found[0]
    inputs = [pin.name for pin in spec.pins if pin.direction == "input"]
    if one.terminals["anode"] != "VSS" or one.terminals["cathode"] not in inputs:
        raise BuildError(f"{libfile.shown(spec.path)}: {one.name} must run from an input (cathode) to VSS (anode)")
    return one


def load_spec(path=SPEC):
    return cell_spec.load(path)


def cell_junctions(spec, root=None):
    one = diode(spec)
    return junctions(one.sizes["w"], one.sizes["l"], root)


@dataclass
class Leakage:
    where: esd.Corner
    breakdown: dict     # junction name -> A
    gmin: dict          # junction name -> A

    @property
    def amps(self):
        return sum(self.breakdown.values()) + sum(self.gmin.values())

    @property
    def i_na(self):
        return self.amps * 1e9


def hand_leakage(where, spec=None, root=None):
    """The reverse current with the input at where.vdd and where.temp: each junction's breakdown term and its gmin."""
    found = cell_junctions(spec or load_spec(), root)
    return Leakage(where, {one.name: one.breakdown(where.vdd, where.temp) for one in found},
                   {one.name: GMIN * where.vdd for one in found})


def wiring(netlist, spec):
    """Farads of the extracted capacitors from the input to a fixed net."""
    pin = diode(spec).terminals["cathode"]
    total = 0.0
    for holder in characterise.holders(netlist, spec.name):
        if holder.farads is not None and pin in holder.nets and holder.nets[0] != holder.nets[1]:
            total += holder.farads
    return total


@dataclass
class Liberty:
    """Hand figures for the Liberty at one corner: the input's capacitance and the leakage of each state."""

    capacitance: float  # F
    leakage: dict       # when -> W


def hand_liberty(where, spec=None, netlist=EXTRACTED, root=None):
    spec = spec or load_spec()
    pin = diode(spec).terminals["cathode"]
    found = cell_junctions(spec, root)
    stored = sum(one.stored(where.vdd, where.temp) for one in found)
    capacitance = stored / where.vdd + wiring(netlist, spec)
    current = sum(one.current(where.vdd, where.temp) for one in found)
    return Liberty(capacitance, {pin: where.vdd * current, f"!{pin}": 0.0})


def stated(path, spec=None):
    """(capacitance of the input, {when: W}) that a Liberty file states for the cell."""
    spec = spec or load_spec()
    pin = diode(spec).terminals["cathode"]
    library = libfile.read(path, [spec.name])
    where = f"{library.shown}: {spec.name}"
    found = [group for group in library.pins(spec.name, "input") if libfile.text(group.args[0]) == pin]
    if len(found) != 1:
        raise BuildError(f"{where}: no input pin {pin}")
    farads = library.number(found[0], "capacitance", f"{where}: pin {pin}") * library.capacitance
    leakage = {}
    for group in library.cell(spec.name).get_groups("leakage_power"):
        when = library.word(group, "when", f"{where}: leakage_power")
        if when in leakage:
            raise BuildError(f"{where}: two leakage_power groups when {when}")
        leakage[when] = library.number(group, "value", f"{where}: leakage_power when {when}") * library.leakage
    if sorted(leakage) != sorted((pin, f"!{pin}")):
        raise BuildError(f"{where}: leakage_power is given when {', '.join(sorted(leakage)) or 'never'}, "
                         f"not when {pin} and !{pin}")
    return farads, leakage


# Liberty over hand; the hand capacitance came within 0.1% of the characteriser's at the typical
# corner and within 4% at the others, where the card's cj and vj are taken at tnom.
BOUND = (0.9, 1.1)
# the unbiased state may state at most this share of the biased one
UNBIASED = 1e-3


@dataclass
class Row:
    figure: str
    hand: float
    stated: float
    low: float
    high: float

    @property
    def ok(self):
        return self.low <= self.stated <= self.high


def compare(hand, farads, leakage, pin="A"):
    """Rows of the stated figures against the hand's: capacitance and the biased state within BOUND,
    the unbiased state under UNBIASED of the biased one."""
    for figure, value in (("capacitance", hand.capacitance), (f"leakage {pin}", hand.leakage[pin])):
        if not value > 0:
            raise BuildError(f"the hand {figure} is {value:.4g}, so no ratio can be taken")
    low, high = BOUND
    return [Row(f"capacitance {pin}", hand.capacitance, farads, low * hand.capacitance, high * hand.capacitance),
            Row(f"leakage {pin}", hand.leakage[pin], leakage[pin], low * hand.leakage[pin], high * hand.leakage[pin]),
            Row(f"leakage !{pin}", 0.0, leakage[f"!{pin}"], 0.0, UNBIASED * leakage[pin])]


# Command line

def table(chosen, spec=None, root=None):
    lines = ["| corner | VDD (V) | i_na | i_na at 125 C |", "| --- | --- | --- | --- |"]
    for where in chosen:
        for vdd in SUPPLIES:
            supplied = dataclasses.replace(where, vdd=vdd)
            own = hand_leakage(supplied, spec, root)
            hot = hand_leakage(dataclasses.replace(supplied, temp=HOT), spec, root)
            lines.append(f"| {where.name} | {vdd:g} | {own.i_na:.4g} | {hot.i_na:.4g} |")
    return "\n".join(lines)


def sizing(spec=None, root=None):
    """The diode's area and the kit cell's, in um2, with the Metal1 ratio that each allows."""
    one = diode(spec or load_spec())
    ours, kit = one.sizes["w"] * one.sizes["l"], kit_diode_area(root)
    return {"ours": (ours, diff_ratio(ours, root=root)), "kit": (kit, diff_ratio(kit, root=root)),
            "none": (0.0, diff_ratio(0.0, root=root))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.antenna",
                                     description="hand figures of bw_antenna's leakage rows at the locked corners")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners (default: every locked corner)")
    args = parser.parse_args(argv)
    try:
        chosen = [esd.corner(name) for name in args.corners] if args.corners else esd.corners()
        sizes = sizing()
        for key, label in (("ours", CELL), ("kit", KIT_CELL), ("none", "no diode")):
            area, ratio = sizes[key]
            print(f"{label}: {area:.5g} um2 of diode, Metal1 cumulative ratio {ratio:.0f}")
        print()
        print(table(chosen))
    except BuildError as error:
        print(f"bulwarc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
