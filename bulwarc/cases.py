"""Planted-limit cases: small cells, each drawn just inside one rule, and the geometry bench on three of them.

A case spec under tests/cases/cells names the rule that places the edge under test and an offset from it
in grid steps, so a planted fault changes one number. Thin-oxide transistors come from Magic, and the taps,
the contact array and the thick-oxide NMOS are drawn here in klayout.db from the rule table.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import yaml

from . import ROOT, BuildError, layout, magic
from . import rules as rule_table
from . import spec as cell_spec
from .checks import geometry, latchup, rings
from .checks.geometry import um
from .rules import to_um
from .views import device_line

SPECS = ROOT / "tests" / "cases" / "cells"
BUILD = ROOT / "build" / "cases"
NAMES = ("case_ring", "case_lu_tie", "case_lu_diag", "case_tgo_gate", "case_cnt_array")

# keys of each shape besides case and shape
SHAPES = {
    "ring": ("cell",),
    "lu_tie": ("pins", "substrate", "device", "tie_rule", "tie_offset_steps", "tie_direction"),
    "tgo_gate": ("pins", "substrate", "device", "length_rule", "length_offset_steps"),
    "cnt_array": ("pins", "substrate", "device", "rows", "columns", "space_rule", "space_offset_steps"),
}
DEVICES = {"lu_tie": ("sg13_lv_pmos",), "tgo_gate": ("sg13_hv_nmos",), "cnt_array": ("sg13_lv_nmos",)}
SIZES = {"lu_tie": ("w", "l", "nf"), "tgo_gate": ("w", "nf"), "cnt_array": ("w", "l", "nf")}
DIRECTIONS = ("x", "diagonal")

# cases that the geometry bench measures
RING_CASE = "case_ring"
TIE_CASES = {"lu_tie_distance_um": "case_lu_tie", "lu_diag_distance_um": "case_lu_diag"}


@dataclass
class Limit:
    """A rule of the table and an offset from it in grid steps."""

    rule: str
    offset_steps: int

    def nm(self, rules):
        return rules.nm(self.rule) + self.offset_steps * rules.grid_nm

    def __str__(self):
        return self.rule if not self.offset_steps else f"{self.rule} {self.offset_steps:+d} grid steps"


@dataclass
class Case:
    path: Path
    name: str
    shape: str
    pins: list
    devices: list
    substrate: str = ""
    limit: Limit = None
    direction: str = ""
    rows: int = 0
    columns: int = 0
    cell: cell_spec.Spec = None


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# case specs

class Reader:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules

    def fail(self, key, reason):
        where = f"{key}: " if key else ""
        raise BuildError(f"{shown(self.path)}: {where}{reason}")

    def name(self, key, value, what):
        if not isinstance(value, str) or not value:
            self.fail(key, f"{value!r} is not a {what} name")
        return value

    def integer(self, key, value, least=None):
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"{value!r} is not an integer")
        if least is not None and value < least:
            self.fail(key, f"{value} is under {least}")
        return value

    def limit(self, data, prefix):
        rule = self.name(f"{prefix}_rule", data[f"{prefix}_rule"], "rule")
        if rule not in self.rules.values:
            self.fail(f"{prefix}_rule", f"{rule} is not in the rule table {shown(self.rules.path)}")
        limit = Limit(rule, self.integer(f"{prefix}_offset_steps", data[f"{prefix}_offset_steps"]))
        if limit.nm(self.rules) <= 0:
            self.fail(f"{prefix}_offset_steps", f"{limit} leaves nothing to draw")
        return limit

    def case(self, data):
        if data is None:
            self.fail(None, "the case spec is empty")
        if not isinstance(data, dict):
            self.fail(None, f"the case spec is a {type(data).__name__}, not a mapping of keys")
        for key in ("case", "shape"):
            if key not in data:
                self.fail(key, "missing")
        name = self.name("case", data["case"], "case")
        if name != self.path.stem:
            self.fail("case", f"{name} does not match the file name {self.path.name}")
        shape = data["shape"]
        if shape not in SHAPES:
            self.fail("shape", f"{shape!r} is not one of {', '.join(SHAPES)}")
        allowed = ("case", "shape") + SHAPES[shape]
        for key in data:
            if key not in allowed:
                self.fail(key, f"unknown key for a {shape} case (allowed: {', '.join(allowed)})")
        for key in SHAPES[shape]:
            if key not in data:
                self.fail(key, "missing")

        if shape == "ring":
            if not isinstance(data["cell"], dict):
                self.fail("cell", "expected the mapping of a logic cell spec")
            cell = cell_spec.parse(self.path, {"cell": name, **data["cell"]}, self.rules)
            if cell.kind != "logic":
                self.fail("cell.kind", f"a ring case is drawn by the logic generator, not as {cell.kind}")
            return Case(self.path, name, shape, [pin.name for pin in cell.pins], cell.devices, cell=cell)

        if not isinstance(data["pins"], list) or not data["pins"]:
            self.fail("pins", "expected a list of port names")
        pins = [self.name(f"pins[{index}]", pin, "pin") for index, pin in enumerate(data["pins"])]
        if len(set(pins)) != len(pins):
            self.fail("pins", "a port is named twice")
        substrate = self.name("substrate", data["substrate"], "net")
        if substrate not in pins:
            self.fail("substrate", f"{substrate} is not in pins")
        case = Case(self.path, name, shape, pins, [], substrate)

        case.limit = self.limit(data, {"lu_tie": "tie", "tgo_gate": "length", "cnt_array": "space"}[shape])
        case.devices = [self.device(shape, data["device"], pins, case.limit)]
        body = case.devices[0].terminals["b"]
        if shape == "cnt_array":
            case.rows = self.integer("rows", data["rows"], 1)
            case.columns = self.integer("columns", data["columns"], 1)
        if shape == "lu_tie":
            case.direction = data["tie_direction"]
            if case.direction not in DIRECTIONS:
                self.fail("tie_direction", f"{case.direction!r} is not one of {', '.join(DIRECTIONS)}")
            if body == substrate:
                self.fail("device.b", f"the PMOS body is its NWell tie, which cannot be the substrate net {substrate}")
        elif body != substrate:
            self.fail("device.b", f"the NMOS body is the substrate, so it must be {substrate}")

        used = {case.substrate} | {net for device in case.devices for net in device.terminals.values()}
        for pin in pins:
            if pin not in used:
                self.fail("pins", f"{pin} is on no device terminal and is not the substrate")
        return case

    def device(self, shape, entry, pins, limit):
        if not isinstance(entry, dict):
            self.fail("device", "expected a mapping")
        model = entry.get("device")
        if model not in DEVICES[shape]:
            self.fail("device.device", f"{model!r}: a {shape} case draws {' or '.join(DEVICES[shape])}")
        kind = cell_spec.DEVICES[model]
        allowed = ("name", "device") + kind.terminals + SIZES[shape]
        for key in entry:
            if key not in allowed:
                self.fail(f"device.{key}", f"unknown key (allowed: {', '.join(allowed)})")
        for key in allowed:
            if key not in entry:
                self.fail(f"device.{key}", "missing")

        terminals = {}
        for terminal in kind.terminals:
            net = self.name(f"device.{terminal}", entry[terminal], "net")
            if net not in pins:
                self.fail(f"device.{terminal}", f"{net} is not in pins")
            terminals[terminal] = net

        sizes = {"nf": self.integer("device.nf", entry["nf"], 1)}
        if sizes["nf"] != 1:
            self.fail("device.nf", "the cases draw one finger")
        grid = self.rules.grid_nm
        for size in SIZES[shape]:
            if size == "nf":
                continue
            value = entry[size]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                self.fail(f"device.{size}", f"{value!r} is not a number")
            least = self.rules[kind.minimums[size]]
            if value < least - 1e-9:
                self.fail(f"device.{size}", f"{value:g} um is below {kind.minimums[size]} ({least:g} um)")
            if abs(value * 1000 - rule_table.to_nm(value)) > 1e-6 or rule_table.to_nm(value) % grid:
                self.fail(f"device.{size}", f"{value:g} um is off the {self.rules.grid:g} um grid")
            sizes[size] = float(value)
        if shape == "tgo_gate":
            sizes["l"] = to_um(limit.nm(self.rules))
        return cell_spec.Device(self.name("device.name", entry["name"], "device"), model, terminals, sizes)


def load(path, rules=None):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{shown(path)}: the case spec does not exist")
    try:
        data = rule_table.read_yaml(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise BuildError(f"{shown(path)}: not valid YAML{where}: {getattr(error, 'problem', None) or error}") from None
    if rules is None:
        rules = rule_table.load()
    return Reader(path, rules).case(data)


def load_all(names=NAMES, folder=SPECS, rules=None):
    if rules is None:
        rules = rule_table.load()
    unknown = [name for name in names if name not in NAMES]
    if unknown:
        raise BuildError(f"no case named {', '.join(unknown)} (the cases are {', '.join(NAMES)})")
    return [load(Path(folder) / f"{name}.yaml", rules) for name in names]


# drawing

def snap_up(value, grid):
    return -(-value // grid) * grid


def snap_down(value, grid):
    return value // grid * grid


def area_nm2(rules, name):
    """An area rule (um2) in nm2."""
    return round(rules[name] * 1_000_000)


def contact_line(drawing, box, enclosure):
    """As many contacts as fit in one line along the longer side of box, centred, with Metal1 over them."""
    nm, grid = drawing.rules.nm, drawing.rules.grid_nm
    size, space = nm("Cnt.a"), nm("Cnt.b")
    upright = box.height() >= box.width()
    low, high = (box.bottom, box.top) if upright else (box.left, box.right)
    length = high - low - 2 * enclosure
    count = (length + space) // (size + space)
    across = (box.width() if upright else box.height()) - 2 * enclosure
    if count < 1 or across < size:
        raise BuildError(f"{drawing.name}: {to_um(box.width()):g} by {to_um(box.height()):g} um holds no contact "
                         f"with {to_um(enclosure):g} um around it")
    start = low + enclosure + snap_down((length - count * size - (count - 1) * space) // 2, grid) + size // 2
    middle = snap_down(((box.left + box.right) if upright else (box.bottom + box.top)) // 2, grid)
    centres = [start + index * (size + space) for index in range(count)]
    for along in centres:
        drawing.contact(middle, along) if upright else drawing.contact(along, middle)
    half = size // 2 + nm("M1.c1")
    if upright:
        metal = db.Box(middle - half, centres[0] - half, middle + half, centres[-1] + half)
    else:
        metal = db.Box(centres[0] - half, middle - half, centres[-1] + half, middle + half)
    drawing.add("Metal1", metal)
    return metal


def implant_margin(rules, box):
    """pSD around a substrate tie: pSD.c1, Cnt.g2 over its contacts, and at least pSD.a across."""
    nm = rules.nm
    margin = max(nm("pSD.c1"), nm("Cnt.g2") - nm("Cnt.c"))
    return max(margin, snap_up((nm("pSD.a") - min(box.width(), box.height()) + 1) // 2, rules.grid_nm))


def tap_width(rules):
    return rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c")


def tap(drawing, box, net, substrate):
    """A contacted tap: ptap (with pSD) on the substrate, or an NWell tie (no pSD) in the well."""
    drawing.add("Activ", box)
    metal = contact_line(drawing, box, drawing.rules.nm("Cnt.c"))
    if substrate:
        drawing.add("pSD", box.enlarged(implant_margin(drawing.rules, box)))
    pin(drawing, net, metal)
    return metal


def pin(drawing, net, box):
    drawing.add("Metal1.pin", box)
    drawing.label(net, "Metal1.text", box.center())


def grown_to_area(drawing, box, side):
    """box lengthened away from the device (side "top" or "bottom") until it meets M1.d."""
    need = snap_up(-(-area_nm2(drawing.rules, "M1.d") // box.width()), drawing.rules.grid_nm)
    if box.height() >= need:
        return box
    if side == "top":
        return db.Box(box.left, box.bottom, box.right, box.bottom + need)
    return db.Box(box.left, box.top - need, box.right, box.top)


def extent(drawing):
    box = db.Box()
    for name, region in drawing.regions.items():
        if name != "prBoundary":
            box += region.bbox()
    return box


def generate(case, run_dir, magic_command):
    """The case's one device through Magic, gate contacts on top."""
    device = case.devices[0]
    shapes = magic.run([magic.Request(device, "top")], run_dir, magic_command)
    return layout.Part(device, shapes[device.name])


def add_device(drawing, part):
    """A generated device with its terminals labelled on their Metal1: source, drain and gate pad."""
    for name, region in part.shapes.items():
        drawing.regions[name] += region
    terminals = part.device.terminals
    source, drain = part.stripes()
    gate = grown_to_area(drawing, part.pads(), "top")
    drawing.add("Metal1", gate)
    for net, box in ((terminals["s"], source), (terminals["d"], drain), (terminals["g"], gate)):
        pin(drawing, net, box)
    return source, drain, gate


def draw_lu(drawing, case, part):
    """A PMOS at one end of its NWell, the well's only tie case.limit away from its P+Activ, and a ptap
    under the far end of the well. The tie spans the P+Activ's height, so along x the deck's square
    growth reaches the P+Activ's far edge after exactly the offset, and diagonally after the same offset
    in x and y."""
    rules = drawing.rules
    nm = rules.nm
    device = part.device
    source, drain, gate = add_device(drawing, part)

    plus = (part.region("Activ") & part.region("pSD")).bbox()
    distance = case.limit.nm(rules)
    rise = distance if case.direction == "diagonal" else 0
    tie = db.Box(plus.left + distance, plus.bottom + rise, plus.left + distance + tap_width(rules), plus.top + rise)
    clear = [(part.box("Activ").right + nm("Act.b"), "Act.b"), (part.box("pSD").right + nm("pSD.d1"), "pSD.d1"),
             (max(source.right, drain.right, gate.right) + nm("M1.b") - nm("Cnt.c") + nm("M1.c1"), "M1.b")]
    for least, rule in clear:
        if tie.left < least:
            raise BuildError(f"{case.name}: a tie {to_um(distance):g} um from the P+Activ ({case.limit}) "
                             f"comes within {rule} of the PMOS")
    tap(drawing, tie, device.terminals["b"], substrate=False)

    well = part.box("NWell") + tie.enlarged(nm("NW.e"), nm("NW.e"))
    drawing.add("NWell", well)

    top = well.bottom - nm("NW.f")
    ptap = db.Box(tie.left, top - tap_width(rules), tie.left + plus.height(), top)
    tap(drawing, ptap, case.substrate, substrate=True)


def draw_tgo(drawing, case):
    """An sg13_hv_nmos of gate length case.limit, with a ptap on its source side, all in ThickGateOx.

    Magic would redraw a gate under Gat.a3 at Gat.a3, so this device is drawn here."""
    rules = drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    device = case.devices[0]
    length, width = case.limit.nm(rules), rule_table.to_nm(device.sizes["w"])
    contact = nm("Cnt.a")

    # diffusion, gate and source/drain contacts
    reach = max(nm("Act.c"), nm("Cnt.c") + contact + nm("Cnt.f"))
    activ = db.Box(0, 0, 2 * reach + length, width)
    drawing.add("Activ", activ)
    stripes = [contact_line(drawing, db.Box(activ.left, 0, reach - nm("Cnt.f") + nm("Cnt.c"), width), nm("Cnt.c")),
               contact_line(drawing, db.Box(activ.right - reach + nm("Cnt.f") - nm("Cnt.c"), 0, activ.right, width), nm("Cnt.c"))]
    pin(drawing, device.terminals["s"], stripes[0])
    pin(drawing, device.terminals["d"], stripes[1])

    # gate contact above the diffusion, its Metal1 kept M1.b above the stripes. A gate an odd
    # number of grid steps long gets a head one step wider, so the contact stays on the grid.
    middle = snap_down(reach + length // 2, grid)
    low = max(width + nm("Cnt.e"), max(stripe.top for stripe in stripes) + nm("M1.b") + nm("M1.c1"))
    low = snap_up(low, grid)
    head = max(snap_up(length, 2 * grid), contact + 2 * nm("Cnt.d"))
    drawing.add("GatPoly", db.Box(reach, -nm("Gat.c"), reach + length, low))
    drawing.add("GatPoly", db.Box(middle - head // 2, low - nm("Cnt.d"), middle + head // 2, low + contact + nm("Cnt.d")))
    drawing.contact(middle, low + contact // 2)
    half = contact // 2 + nm("M1.c1")
    pad = grown_to_area(drawing, db.Box(middle - half, low - nm("M1.c1"), middle + half, low + contact + nm("M1.c1")), "top")
    drawing.add("Metal1", pad)
    pin(drawing, device.terminals["g"], pad)

    # ptap beside the source, kept from the N+ diffusion, the gate and the source Metal1
    probe = db.Box(0, 0, tap_width(rules), width)
    margin = implant_margin(rules, probe)
    right = min(-nm("Act.b"), -(margin + nm("pSD.d")), reach - nm("pSD.j1") - margin,
                stripes[0].left - nm("M1.b") - nm("M1.c1") + nm("Cnt.c"))
    right = snap_down(right, grid)
    ptap = db.Box(right - tap_width(rules), 0, right, width)
    tap(drawing, ptap, case.substrate, substrate=True)

    gate = db.Box(reach, 0, reach + length, width)
    oxide = activ.enlarged(nm("TGO.a"), nm("TGO.a")) + ptap.enlarged(nm("TGO.a"), nm("TGO.a"))
    drawing.add("ThickGateOx", oxide + gate.enlarged(nm("TGO.c"), nm("TGO.c")))


def draw_cnt_array(drawing, case, part):
    """rows by columns contacts at case.limit apart on one ptap, with Metal1 over all of them. The ptap is
    the body tie of an NMOS beside it, which gives LVS a device to match."""
    rules = drawing.rules
    nm, grid = rules.nm, rules.grid_nm
    contact, pitch = nm("Cnt.a"), nm("Cnt.a") + case.limit.nm(rules)
    for row in range(case.rows):
        for column in range(case.columns):
            drawing.contact(contact // 2 + column * pitch, contact // 2 + row * pitch)
    cuts = drawing.regions["Cont"].bbox()
    activ = cuts.enlarged(nm("Cnt.c"), nm("Cnt.c"))
    implant = activ.enlarged(implant_margin(rules, activ))
    drawing.add("Activ", activ)
    drawing.add("pSD", implant)
    metal = cuts.enlarged(nm("M1.c1"), nm("M1.c1"))
    drawing.add("Metal1", metal)
    pin(drawing, case.substrate, metal)

    # the NMOS to the right, clear of the ptap's diffusion, implant and Metal1
    gates = (part.region("GatPoly") & part.region("Activ")).bbox()
    dx = max(activ.right + nm("Act.b") - part.box("Activ").left,
             implant.right + nm("pSD.d") - part.box("Activ").left,
             implant.right + nm("pSD.j") - gates.left,
             activ.right + nm("Gat.d") - part.box("GatPoly").left,
             metal.right + nm("M1.b") - part.box("Metal1").left)
    dy = activ.center().y - part.box("Activ").center().y
    part.move(snap_up(dx, grid), snap_down(dy, grid))
    add_device(drawing, part)


def build(case, rules, run_dir=None, magic_command="magic"):
    """The layout of one case. Magic, where the case needs it, runs in run_dir."""
    if run_dir is None:
        run_dir = BUILD / "magic" / case.name
    if case.shape == "ring":
        return layout.build(case.cell, rules, run_dir, magic_command)
    drawing = layout.Drawing(case.name, rules, None)
    if case.shape == "lu_tie":
        draw_lu(drawing, case, generate(case, run_dir, magic_command))
    elif case.shape == "tgo_gate":
        draw_tgo(drawing, case)
    else:
        draw_cnt_array(drawing, case, generate(case, run_dir, magic_command))
    drawing.add("prBoundary", extent(drawing))
    return drawing.to_layout()


def cdl(case):
    """The case's netlist, from its spec alone."""
    lines = [f"* {case.name}: generated by bulwarc (python3 -m bulwarc.cases build) from {shown(case.path)}; do not edit",
             f".SUBCKT {case.name} {' '.join(case.pins)}"]
    lines += [device_line(device) for device in case.devices]
    lines += [f".ENDS {case.name}", ""]
    return "\n".join(lines)


def write_case(case, rules, out=BUILD, run_dir=None, magic_command="magic"):
    out = Path(out)
    gds = layout.write(build(case, rules, run_dir, magic_command), out / "gds" / f"{case.name}.gds")
    netlist = out / "cdl" / f"{case.name}.cdl"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cdl(case))
    return gds, netlist


# the geometry bench

def ring_breaks(folder):
    """Breaks that the ring check finds in case_ring, alone and in its row pair."""
    cell = geometry.read(geometry.cell_path(RING_CASE, folder), RING_CASE)
    alone, paired = rings.check_cell(cell)
    other = [f"{finding} alone" for finding in alone.findings if not finding.what.startswith(rings.BREAK)]
    other += [f"{finding} in the row" for finding in paired.findings if not finding.what.startswith(rings.BREAK)]
    if other:
        raise BuildError(f"{RING_CASE}: the ring check found more than breaks, so no count stands: {'; '.join(other)}")
    return alone.breaks + paired.breaks


def tie_distance(name, folder, limit, grid):
    """The largest distance from P+Activ in NWell to an NWell tie in one case, alone, as LU.a is measured."""
    cell = geometry.read(geometry.cell_path(name, folder), name)
    worst = latchup.measure(cell, limit, grid).worst
    if worst is None:
        raise BuildError(f"{name}: no P+Activ in NWell, so there is no distance to measure")
    if worst.distance is None:
        raise BuildError(f"{name}: {latchup.failure(worst)}")
    return worst.distance


def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: the netlist does not exist")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"))}


def measure_geometry(folder=BUILD / "gds", netlist=None, out=print, errors=None):
    """Print each figure of the bench as 'name = value'. Returns whether every figure was measured.

    A figure that cannot be measured is left out and its reason goes to errors, never a zero."""
    errors = errors or (lambda text: print(f"cases: {text}", file=sys.stderr))
    if netlist:
        try:
            held = netlist_cells(netlist)
        except BuildError as error:
            errors(str(error))
            return False
        missing = [name for name in (RING_CASE, *TIE_CASES.values()) if name.lower() not in held]
        if missing:
            errors(f"{netlist} holds no subcircuit {', '.join(missing)}, which this bench measures")
            return False
    try:
        limit, grid = latchup.limits()
    except BuildError as error:
        errors(str(error))
        return False

    measured = True
    try:
        out(f"ring_breaks = {ring_breaks(folder)}")
    except BuildError as error:
        errors(str(error))
        measured = False
    for figure, name in TIE_CASES.items():
        try:
            out(f"{figure} = {um(tie_distance(name, folder, limit, grid))}")
        except BuildError as error:
            errors(str(error))
            measured = False
    return measured


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.cases")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write build/cases/gds/CASE.gds and build/cases/cdl/CASE.cdl")
    make.add_argument("cases", nargs="*", help=f"default: {' '.join(NAMES)}")
    bench = commands.add_parser("geometry", help="print ring_breaks, lu_tie_distance_um and lu_diag_distance_um")
    bench.add_argument("--gds", default=BUILD / "gds", help="folder of the case GDS files")
    bench.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                       help="netlist that must hold the measured cells (default: $SIGNOFF_NETLIST when signoff runs the bench)")
    args = parser.parse_args(argv)

    if args.command == "geometry":
        return 0 if measure_geometry(args.gds, args.netlist) else 1
    try:
        rules = rule_table.load()
        for case in load_all(args.cases or NAMES, rules=rules):
            for path in write_case(case, rules):
                print(f"wrote {shown(path)}")
    except BuildError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
