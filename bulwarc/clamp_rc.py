"""Hand figures for bw_clamp_rc beside its three benches, from one-finger ngspice runs of its devices, and copies of
the cell with other resistors."""

import argparse
import dataclasses
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from . import ROOT, BuildError, layout, libfile, second, views
from . import rules as rule_table
from .rules import to_nm
from . import spec as cell_spec
from .kinds.clamp_rc import parts
from .hand import LIMITS, MODELS, Corner, corner, corners, finger, kit_root, read_output, rppd, run_deck

CELL = "bw_clamp_rc"
SPEC = ROOT / "cells" / f"{CELL}.yaml"
VARIANT_COMMAND = "python3 -m bulwarc.clamp_rc variant"
RUNS = ROOT / "build" / "clamp_rc"
# figures of the rows that the tests hold in place of signoff, for the datasheet
ROWS = RUNS / "rows" / "values.csv"

# the locked rows
PULSE = 0.05
RAMP = 1e-6
HOT = 125.0
SUPPLIES = (1.2, 1.32)

# One-finger sweeps, in volts
STEP = 0.01
DIODE_END = 2.5

# Threshold of the clamp device by constant current, per square of gate
THRESHOLD_PER_SQUARE = 1e-7

TERMINALS = ("d", "g", "s", "b")


def load_spec(path=SPEC):
    return cell_spec.load(path)


def resistance(sections, where, root):
    """Ohms of the chain at the corner's resistor section and temperature."""
    model = rppd(where.res, root)
    return sum(model.ohms(section.sizes["w"], section.sizes["l"], where.temp) for section in sections)


def rest_volts(spec, found, vdd):
    """Every net at rest: VDD and the rppd chain at the supply, everything else at VSS."""
    high = {"VDD"} | {section.terminals[end] for section in found.sections for end in ("plus", "minus")}
    return {net: vdd if net in high else 0.0 for net in [pin.name for pin in spec.pins] + list(spec.nets)}


# One-finger decks

def head(one, where, root, what):
    return [f"* {one.label}, {what}, at {where.label}: written by bulwarc (bulwarc/clamp_rc.py)",
            f".lib {root / MODELS / one.library} mos_{where.process}",
            f".temp {where.temp:g}"]


def instance(one, root, nets="d g s b"):
    # The finger's diffusions are the kit's share for a device of one.fingers fingers, as in the
    # cell's schematic, and not the whole diffusions of a lone finger.
    geometry = second.finger_geometry(one, root)
    areas = " ".join(f"{key}={value:.6g}{'p' if key in ('as', 'ad') else 'u'}" for key, value in geometry.items())
    return f"xdevice {nets} {one.model} w={one.width:g}u l={one.length:g}u ng=1 {areas}"


def rest_deck(one, volts, where, root):
    """One finger with each terminal at its net's rest voltage. rest_a is the current that the
    terminals at the supply draw, which is what the finger adds to the VDD current."""
    high = [terminal for terminal in TERMINALS if volts[terminal] > 0]
    lines = head(one, where, root, "at rest") + [f"v{terminal} {terminal} 0 {volts[terminal]:g}" for terminal in TERMINALS]
    lines += [instance(one, root), ".control", "op",
              f"let rest_a = {' '.join(f'- i(v{terminal})' for terminal in high) or '0'}",
              "print rest_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_deck(one, where, root):
    """One finger with its gate on its drain, swept from 0 V to DIODE_END."""
    lines = head(one, where, root, "gate on drain") + ["vdiode d 0 0", instance(one, root, "d d 0 0"),
                                                       ".control", f"dc vdiode 0 {DIODE_END:g} {STEP:g}",
                                                       "let diode_a = -i(vdiode)", "wrdata diode.dat diode_a",
                                                       ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_end(vdd):
    return math.ceil(round(vdd / STEP, 6)) * STEP


def table_deck(one, where, root):
    """Drain current of one finger over gate and drain from 0 V to the supply, source and bulk at 0 V.
    A PMOS is swept below 0 V, so that its table holds source-gate and source-drain volts."""
    sign = 1 if one.nmos else -1
    end = sign * table_end(where.vdd)
    lines = head(one, where, root, "drain table") + ["vd d 0 0", "vg g 0 0", instance(one, root, "d g 0 0"), ".control",
                                                     f"dc vd 0 {end:g} {sign * STEP:g} vg 0 {end:g} {sign * STEP:g}",
                                                     f"let drain_a = {'-' if one.nmos else ''}i(vd)",
                                                     "wrdata table.dat drain_a", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp_deck(one, ramped, where, root, held=()):
    """One finger with the terminals in ramped driven from 0 V at the power-up rate, those in held at the
    supply and the others at 0 V, in 1000 fixed steps, then the same terminals swept slowly. Each
    terminal's current into the finger is written against the ramp's volts, to ramp.dat during the ramp
    and to still.dat in the sweep."""
    end = table_end(where.vdd)
    stop = RAMP * end / where.vdd
    lines = head(one, where, root, "power-up ramp") + [f"vramp ramp 0 pwl(0 0 {stop:g} {end:g})"]
    for terminal in TERMINALS:
        if terminal in ramped:
            lines += [f"e{terminal} {terminal}_source 0 ramp 0 1", f"v{terminal} {terminal}_source {terminal} 0"]
        else:
            lines.append(f"v{terminal} {terminal}_source {terminal} 0")
            lines.append(f"vheld_{terminal} {terminal}_source 0 {where.vdd if terminal in held else 0:g}")
    currents = [f"let into_{terminal} = i(v{terminal})" for terminal in TERMINALS]
    written = "v(ramp) " + " ".join(f"into_{terminal}" for terminal in TERMINALS)
    lines += [instance(one, root), ".control", f"tran {stop / 1000:g} {stop:g} 0 {stop / 1000:g}", *currents,
              f"wrdata ramp.dat {written}", f"dc vramp 0 {end:g} {STEP:g}", *currents, f"wrdata still.dat {written}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck, one, where, what, run_root, limits):
    folder = Path(run_root) / where.folder / f"{one.label}_{what}"
    return run_deck(deck, folder, limits), folder


# Output of the finger runs

def read_columns(path, columns):
    """The rows of a wrdata file, each of exactly columns numbers."""
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: the finger run wrote nothing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise BuildError(f"{libfile.shown(path)}:{number}: '{line.strip()}' is not {columns} numbers")
        rows.append(row)
    if not rows:
        raise BuildError(f"{libfile.shown(path)}: no rows")
    return np.array(rows)


def read_sweep(path, end):
    """(volts, amps) of a sweep from 0 V to end in STEP, which must hold every step."""
    rows = read_columns(path, 2)
    grid = np.arange(round(end / STEP) + 1) * STEP
    if len(rows) != len(grid) or not np.allclose(np.abs(rows[:, 0]), grid, atol=STEP / 100):
        raise BuildError(f"{libfile.shown(path)}: {len(rows)} sweep points, not the {len(grid)} from 0 to {end:g} V")
    return grid, rows[:, 1]


@dataclass
class Table:
    """Drain current of one finger (A) over gate and drain volts, both on the same grid from 0 V."""

    volts: np.ndarray
    amps: np.ndarray            # [gate step, drain step]

    def at(self, gate, drain):
        # linear in the drain, geometric in the gate, so that subthreshold current is followed between steps
        top = self.volts[-1]
        if not (-1e-9 <= gate <= top + 1e-9 and -1e-9 <= drain <= top + 1e-9):
            raise BuildError(f"{gate:.4g} V on the gate and {drain:.4g} V on the drain lie outside the table to {top:g} V")

        def place(volts):
            index = min(int(max(volts, 0.0) / STEP), len(self.volts) - 2)
            return index, min(max((volts - self.volts[index]) / STEP, 0.0), 1.0)
        row, gate_part = place(gate)
        column, drain_part = place(drain)
        low, high = (self.amps[index, column] + (self.amps[index, column + 1] - self.amps[index, column]) * drain_part
                     for index in (row, row + 1))
        if low > 0 and high > 0:
            return low * (high / low) ** gate_part
        return low + (high - low) * gate_part


def read_table(path, end):
    rows = read_columns(path, 2)
    grid = np.arange(round(end / STEP) + 1) * STEP
    count = len(grid)
    if len(rows) != count * count or not np.allclose(np.abs(rows[:, 0]), np.tile(grid, count), atol=STEP / 100):
        raise BuildError(f"{libfile.shown(path)}: {len(rows)} table points, not {count} by {count} from 0 to {end:g} V")
    return Table(grid, rows[:, 1].reshape(count, count))


@dataclass
class Ramp:
    """Each terminal's current into one finger (A) on the STEP grid of the ramped terminals' volts:
    moving during the power-up ramp, still at the same volts held."""

    volts: np.ndarray
    moving: dict
    still: dict

    def charging(self, terminal):
        return self.moving[terminal] - self.still[terminal]


def read_ramp(folder, end):
    grid = np.arange(round(end / STEP) + 1) * STEP
    found = []
    for name in ("ramp.dat", "still.dat"):
        path = folder / name
        rows = read_columns(path, 2 * (1 + len(TERMINALS)))
        volts = rows[:, 1]
        if np.any(np.diff(volts) <= 0) or volts[0] > STEP / 100 or volts[-1] < end - STEP / 100:
            raise BuildError(f"{libfile.shown(path)}: the ramped terminals do not rise steadily from 0 V to {end:g} V")
        found.append({terminal: np.interp(grid, volts, rows[:, 3 + 2 * index])
                      for index, terminal in enumerate(TERMINALS)})
    return Ramp(grid, *found)


# Leakage

@dataclass
class Leakage:
    where: Corner
    per_finger: dict            # device name -> A
    fingers: dict               # device name -> count

    @property
    def currents(self):
        return {name: self.per_finger[name] * self.fingers[name] for name in self.per_finger}

    @property
    def i_na(self):
        return total(self.currents) * 1e9


def total(currents):
    """The sum of the devices' shares of the VDD current. A share that is not a number, or a sum that is
    not positive, stops."""
    if not currents:
        raise BuildError("no device currents to add")
    for name, amps in currents.items():
        if not math.isfinite(amps):
            raise BuildError(f"{name}: {amps!r} is not a current")
    found = sum(currents.values())
    if found <= 0:
        raise BuildError(f"the devices draw {found:.3g} A from VDD at rest, which is not a leakage")
    return found


def hand_leakage(where, spec=None, run_root=RUNS, limits=LIMITS):
    """Every transistor's share of the VDD current at rest, one finger at a time, at where.vdd and where.temp."""
    spec = spec or load_spec()
    found, root = parts(spec), kit_root(limits)
    nets = rest_volts(spec, found, where.vdd)
    per_finger, fingers = {}, {}
    for device in found.transistors:
        one = finger(device)
        volts = {terminal: nets[device.terminals[terminal]] for terminal in TERMINALS}
        log, folder = run(rest_deck(one, volts, where, root), one, where, "rest", run_root, limits)
        per_finger[device.name] = read_output(log, ["rest_a"], libfile.shown(folder / "deck.log"))["rest_a"]
        fingers[device.name] = one.fingers
    return Leakage(where, per_finger, fingers)


# Clamp voltage

@dataclass
class Clamping:
    where: Corner
    fingers: int
    threshold: float            # V, the gate at THRESHOLD_PER_SQUARE per square
    vdd: float                  # V, gate and drain, where the fingers carry PULSE

    @property
    def drop(self):
        return self.vdd - self.threshold


def rising(volts, amps, target, geometric=False):
    """Where a rising sweep first reaches target, between the two steps around it."""
    if amps[0] >= target:
        raise BuildError(f"the sweep starts at {amps[0]:.3g} A, at or above {target:.3g} A")
    for index in range(1, len(volts)):
        if amps[index] >= target:
            low, high = amps[index - 1], amps[index]
            if geometric and low > 0:
                part = math.log(target / low) / math.log(high / low)
            else:
                part = (target - low) / (high - low)
            return volts[index - 1] + part * (volts[index] - volts[index - 1])
    raise BuildError(f"the sweep ends at {volts[-1]:g} V with {amps[-1]:.3g} A, short of {target:.3g} A")


def hand_pulse(where, spec=None, run_root=RUNS, limits=LIMITS):
    """The supply at which the clamp, its gate at that supply, carries the pulse."""
    clamp = parts(spec or load_spec()).clamp
    one = finger(clamp)
    _, folder = run(diode_deck(one, where, kit_root(limits)), one, where, "diode", run_root, limits)
    volts, amps = read_sweep(folder / "diode.dat", DIODE_END)
    threshold = rising(volts, amps, THRESHOLD_PER_SQUARE * one.width / one.length, geometric=True)
    return Clamping(where, one.fingers, threshold, rising(volts, amps, PULSE / one.fingers))


# Power-up

@dataclass
class Point:
    supply: float               # V
    lag: float                  # V, supply less the RC node
    gate: float                 # V, the clamp's gate
    amps: float                 # A into the clamp's drain


@dataclass
class PowerUp:
    where: Corner
    ohms: float
    peak: Point


def greatest(points):
    if not points:
        raise BuildError("no power-up points")
    for point in points:
        if not math.isfinite(point.amps):
            raise BuildError(f"the clamp current at {point.supply:.3g} V is {point.amps!r}")
    return max(points, key=lambda point: point.amps)


def settle(low, high, excess):
    """The root of excess, which rises from low to high; an end where excess has no root in between."""
    if excess(low) >= 0:
        return low
    if excess(high) <= 0:
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def ramp_points(where, ohms, node_side, pushed, capacitance, tables, fingers, drain):
    """The RC node, the clamp's gate and the clamp's drain current along the ramp and as long again
    after it, in the bench's 1 ns steps.

    The rppd chain charges the devices on the node (node_side["charging"] at the ramp rate and
    node_side["still"], both over the node's volts). The gate net holds capacitance (over its own volts),
    takes what the ramp pushes into it through the clamp's drain and the PMOS (pushed, over the supply),
    takes the PMOS current and loses the NMOS current. Both nodes are solved implicitly, because the
    NMOS empties the gate within a step once it is on. The clamp's drain current is its still current
    at those volts plus what charges its drain as the supply ramps (drain["supply"], over the supply)
    and as the gate moves (drain["gate"], at the ramp rate, over the gate's volts). tables and fingers
    hold the pmos, nmos and clamp tables and their finger counts."""
    volts = np.arange(len(pushed)) * STEP
    pmos, nmos, clamp = (tables[role] for role in ("pmos", "nmos", "clamp"))
    step = RAMP / 1000
    rate = where.vdd / RAMP
    node = gate = 0.0
    points = []
    for index in range(1, 2001):
        ramping = index <= 1000
        supply = where.vdd * min(index, 1000) / 1000
        node_before, gate_before = node, gate

        def node_excess(after):
            held = float(np.interp(after, volts, node_side["charging"])) / rate * (after - node_before) / step
            return held + float(np.interp(after, volts, node_side["still"])) - (supply - after) / ohms

        node = settle(0.0, supply, node_excess)
        into = float(np.interp(supply, volts, pushed)) if ramping else 0.0

        def gate_excess(after):
            held = float(np.interp(after, volts, capacitance)) * (after - gate_before) / step
            flow = fingers["pmos"] * pmos.at(supply - node, supply - after) - fingers["nmos"] * nmos.at(node, after)
            return held - into - flow

        gate = settle(0.0, supply, gate_excess)
        moving = ((float(np.interp(supply, volts, drain["supply"])) if ramping else 0.0)
                  + (gate - gate_before) / step / rate * float(np.interp(gate, volts, drain["gate"])))
        points.append(Point(supply, supply - node, gate, fingers["clamp"] * clamp.at(gate, supply) + moving))
    return points


def hand_powerup(where, spec=None, run_root=RUNS, limits=LIMITS):
    """The peak drain current of the clamp while VDD ramps to where.vdd in RAMP.

    Each transistor is ramped with its terminals on VDD and the rppd chain driven and the rest held at
    0 V. What its terminals on the RC node draw adds up to the chain's current, and the charging current
    into its terminals on the clamp's gate adds up to what the ramp pushes into the gate. A second ramp
    of its terminals on the gate alone gives the gate net's capacitance. The clamp's own two ramps give
    what charges its drain."""
    spec = spec or load_spec()
    found, root = parts(spec), kit_root(limits)
    end = table_end(where.vdd)
    rate = where.vdd / RAMP
    high = {net for net, volts in rest_volts(spec, found, 1.0).items() if volts}
    gate = found.clamp.terminals["g"]
    pushed = capacitance = 0.0
    node_side = {"charging": 0.0, "still": 0.0}
    drain = {}
    for device in found.transistors:
        one = finger(device)
        on_gate = [terminal for terminal in TERMINALS if device.terminals[terminal] == gate]
        ramped = [terminal for terminal in TERMINALS if device.terminals[terminal] in high]
        _, folder = run(ramp_deck(one, ramped, where, root), one, where, "ramp", run_root, limits)
        ramp = read_ramp(folder, end)
        on_node = [terminal for terminal in TERMINALS if device.terminals[terminal] == found.node]
        node_side["charging"] = node_side["charging"] + sum(one.fingers * ramp.charging(t) for t in on_node)
        node_side["still"] = node_side["still"] + sum(one.fingers * ramp.still[t] for t in on_node)
        pushed = pushed - sum(one.fingers * ramp.charging(terminal) for terminal in on_gate)
        if device is found.clamp:
            drain["supply"] = one.fingers * ramp.charging("d")
        if on_gate:
            # The rest keeps its level at the top of the ramp, so that no junction is forward biased, but an
            # NMOS gate stays at 0 V, so that no channel conducts into the swept terminal.
            others = [terminal for terminal in ramped if terminal not in on_gate and not (one.nmos and terminal == "g")]
            _, folder = run(ramp_deck(one, on_gate, where, root, others), one, where, "gate_ramp", run_root, limits)
            ramp = read_ramp(folder, end)
            capacitance = capacitance + sum(one.fingers * ramp.charging(terminal) for terminal in on_gate) / rate
            if device is found.clamp:
                drain["gate"] = one.fingers * ramp.charging("d")

    tables, fingers = {}, {}
    for role in ("pmos", "nmos", "clamp"):
        one = finger(getattr(found, role))
        _, folder = run(table_deck(one, where, root), one, where, "table", run_root, limits)
        tables[role], fingers[role] = read_table(folder / "table.dat", end), one.fingers
    ohms = resistance(found.sections, where, root)
    points = ramp_points(where, ohms, node_side, pushed, capacitance, tables, fingers, drain)
    return PowerUp(where, ohms, greatest(points))


# Command line

def table(chosen, spec, run_root=RUNS, limits=LIMITS):
    """Three markdown tables: leakage by device at the rows' supplies and at 125 C, then the pulse and
    power-up figures at each corner's own supply and temperature."""
    names = [device.name for device in parts(spec).transistors]
    leaks = [f"| corner | VDD (V) | temperature (C) | {' | '.join(f'{name} (nA)' for name in names)} | i_na |",
             "| --- " * (4 + len(names)) + "|"]
    pulses = ["| corner | threshold (V) | vdd_max_v | drop (V) |", "| --- | --- | --- | --- |"]
    ramps = ["| corner | R (kohm) | i_peak_ma | VDD at the peak (V) | lag (V) | clamp gate (V) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for where in chosen:
        for vdd in SUPPLIES:
            for temp in sorted({where.temp, HOT}):
                leak = hand_leakage(dataclasses.replace(where, vdd=vdd, temp=temp), spec, run_root, limits)
                shares = " | ".join(f"{leak.currents[name] * 1e9:.4g}" for name in names)
                leaks.append(f"| {where.name} | {vdd:g} | {temp:g} | {shares} | {leak.i_na:.4g} |")
        pulse = hand_pulse(where, spec, run_root, limits)
        pulses.append(f"| {where.name} | {pulse.threshold:.3f} | {pulse.vdd:.3f} | {pulse.drop:.3f} |")
        ramp = hand_powerup(where, spec, run_root, limits)
        peak = ramp.peak
        ramps.append(f"| {where.name} | {ramp.ohms / 1e3:.2f} | {peak.amps * 1e3:.4g} | {peak.supply:.3f} | "
                     f"{peak.lag:.4f} | {peak.gate:.4f} |")
    return "\n\n".join("\n".join(rows) for rows in (leaks, pulses, ramps))


def variant(scale, folder, spec_path=SPEC):
    """A copy of the cell with every rppd section scaled in length, in folder: its spec, its layout and its
    CDL. The copy is widened by what each of the chain's two rows grows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = yaml.safe_load(Path(spec_path).read_text())
    table = rule_table.load()
    growth = 0
    for device in data["devices"]:
        if device["device"] == "rppd":
            longer = round(device["l"] * scale / table.grid) * table.grid
            growth += to_nm(longer) - to_nm(device["l"])
            device["l"] = round(longer, 6)
    pitch = table.tpl_nm("site_width")
    data["sites"] += max(0, -(-growth // 2 // pitch))
    path = folder / Path(spec_path).name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    spec = cell_spec.load(path, table)
    layout.write(layout.build(spec, table, run_dir=folder / "magic"), folder / f"{spec.name}.gds")
    (folder / f"{spec.name}.cdl").write_text(views.cdl(spec, libfile.shown(path), VARIANT_COMMAND))
    return spec


def locked_row(name, limits=LIMITS):
    """A row of the locked specification that holds its figure to a maximum."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BuildError(f"{libfile.shown(limits)}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise BuildError(f"{libfile.shown(limits)}: {len(found)} rows named {name}")
    most = found[0].get("max")
    if isinstance(most, bool) or not isinstance(most, (int, float)) or not math.isfinite(most):
        raise BuildError(f"{libfile.shown(limits)}: row {name} has no maximum")
    return found[0]


def over_limit(row, figures, names):
    """The corners of names whose figure lies above the row's maximum. A corner without a figure, or a figure
    that is not a number, stops."""
    over = []
    for name in names:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BuildError(f"row {row['name']}: {name} gives {value!r}, not a figure")
        if value > row["max"]:
            over.append(name)
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.clamp_rc", description="bw_clamp_rc's hand figures and variants")
    commands = parser.add_subparsers(dest="command", required=True)
    figures = commands.add_parser("figures", help="hand figures at the locked corners")
    figures.add_argument("--corners", nargs="+", metavar="CORNER", help="corners (default: every locked corner)")
    figures.add_argument("--spec", type=Path, default=SPEC, help="the cell's spec")
    copy = commands.add_parser("variant", help="spec, layout and CDL of a copy with every rppd section scaled")
    copy.add_argument("--scale", type=float, required=True, help="factor on every section's length")
    copy.add_argument("--out", type=Path, required=True, help="folder for the copy")
    args = parser.parse_args(argv)
    try:
        if args.command == "variant":
            spec = variant(args.scale, args.out)
            print(f"wrote {libfile.shown(args.out)}: {spec.name} on {spec.sites} sites")
        else:
            chosen = [corner(name) for name in args.corners] if args.corners else corners()
            print(table(chosen, load_spec(args.spec)))
    except BuildError as error:
        print(f"bulwarc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
