"""Second opinions on the Liberty figures that signoff compares only within a factor of 1.35."""

import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, libfile
from . import spec as cell_spec
from .kitcheck import pdk_root

LIMITS = characterise.LIMITS
RUNS = ROOT / "build" / "second"
MODELS = Path("libs.tech") / "ngspice" / "models"
OSDI = Path("libs.tech") / "ngspice" / "osdi"

TERMINALS = ("d", "g", "s", "b")
SUPPLIES = ("VDD", "VSS")

# Ramps of the charge deck (s). Leakage over a window is under 1e-18 C, far below the
# terminal charges (1e-15 C and up).
RAMP = 1e-9
STEP = 2e-12


# Corner and kit

def corner(name, limits=LIMITS):
    """One corner of the specification, by name."""
    for found in characterise.corners(limits):
        if found.name == name:
            return found
    raise BuildError(f"{libfile.shown(limits)}: no corner named {name}")


def kit(limits=None):
    limits = limits or LIMITS
    name = characterise.specification(limits).get("kit")
    if not isinstance(name, str) or not name:
        raise BuildError(f"{libfile.shown(limits)}: the specification names no kit")
    return name


# One-device runs

@dataclass(frozen=True)
class Size:
    model: str
    width: float        # um a finger
    length: float
    fingers: int

    @property
    def label(self):
        return f"{self.model}_w{self.width:g}_l{self.length:g}_nf{self.fingers}"

    @property
    def nmos(self):
        return self.model in cell_spec.NMOS


@dataclass
class DeviceFigures:
    size: Size
    charge: dict        # state -> terminal -> C, relative to the rest state
    current: dict       # state -> terminal -> A into the device


def size_of(device):
    if device.device not in cell_spec.TRANSISTORS:
        raise BuildError(f"{device.name}: no one-device deck for {device.device}")
    return Size(device.device, device.sizes["w"], device.sizes["l"], device.sizes["nf"])


def rails(size, vdd):
    """Source rail and other rail of a device."""
    return (0.0, vdd) if size.nmos else (vdd, 0.0)


def terminal_volts(size, state, vdd):
    """Terminal voltages of a device state: "rest" has the gate off and the drain at the source rail,
    "off" moves the drain to the other rail, "on" turns the gate on with the drain at the source rail."""
    source, other = rails(size, vdd)
    gate = other if state == "on" else source
    drain = other if state == "off" else source
    return {"d": drain, "g": gate, "s": source, "b": source}


def model_file(size, kit_root):
    return Path(kit_root) / MODELS / ("sg13g2_moslv_mod.lib" if size.model.startswith("sg13_lv") else "sg13g2_moshv_mod.lib")


def finger_geometry(size, kit_root):
    """Source and drain area (um2) and perimeter (um) of one finger, by the kit's own rule for a device of size.fingers.

    The kit model computes these from z1 and z2 only for a device with ng fingers in one instance.
    We run one finger in each of size.fingers instances, as the extraction lists them, so the rule
    is applied here with z1, z2 and wmin read from the model's subcircuit line.
    """
    path = model_file(size, kit_root)
    if not path.is_file():
        raise BuildError(f"{path}: the kit's model file for {size.model} does not exist")
    match = re.search(rf"^\.subckt {size.model} d g s b\s*\n\+([^\n]*)", path.read_text(), re.M | re.I)
    if not match:
        raise BuildError(f"{path}: no subcircuit line for {size.model}")
    defaults = dict(re.findall(r"(\w+)=(\S+)", match[1]))
    try:
        z1, z2, wmin = (spice_number(defaults[key]) * 1e6 for key in ("z1", "z2", "wmin"))
    except (KeyError, ValueError):
        raise BuildError(f"{path}: the subcircuit line of {size.model} gives no z1, z2 and wmin") from None

    fingers, width = size.fingers, max(size.width, wmin)
    if fingers % 2:
        area = width * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (width * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        source = drain = (area, perimeter)
    else:
        inner = max(0, (fingers - 2) / 2)
        source = (width * (2 * z1 + inner * z2), 2 * (width * (2 + inner) + 2 * z1 + inner * z2))
        drain = (width * z2 / 2 * fingers, (width + z2) * fingers)
    return {"as": source[0] / fingers, "ps": source[1] / fingers, "ad": drain[0] / fingers, "pd": drain[1] / fingers}


def instance(size, kit_root):
    # One finger a device, as Magic extracts them, and pre_layout=0, because the extracted
    # wiring capacitors already hold what the model's pre-layout allowance would add.
    # The model's fringe term goes as 1/ng, so ng=4 in one instance gives about 20% less gate charge.
    geometry = finger_geometry(size, kit_root)
    areas = " ".join(f"{key}={value:.6g}p" if key in ("as", "ad") else f"{key}={value:.6g}u"
                     for key, value in geometry.items())
    return f"{size.model} w={size.width:g}u l={size.length:g}u ng=1 m={size.fingers} {areas} pre_layout=0"


def deck(size, where, kit_root):
    """The one-device deck: a DC copy for each of the off and on states, and a third copy ramped for charge."""
    vdd = where.vdd
    source, other = rails(size, vdd)
    device = instance(size, kit_root)
    corners = "cornerMOSlv.lib" if size.model.startswith("sg13_lv") else "cornerMOShv.lib"
    lines = [f"* {size.label} at {where.name}: written by bulwarc (bulwarc/second.py)",
             f".lib {Path(kit_root) / MODELS / corners} mos_{where.process}",
             f".temp {where.temp:g}",
             ".option gmin=1e-15 abstol=1e-15 chgtol=1e-18"]

    # static copies
    for state in ("off", "on"):
        volts = terminal_volts(size, state, vdd)
        lines.append(f"X{state} {' '.join(f'{state}_{t}' for t in TERMINALS)} {device}")
        lines += [f"V{state}_{t} {state}_{t} 0 {volts[t]:g}" for t in TERMINALS]

    # charge copy: drain out and back with the gate off, then the gate on with the drain at rest
    ramp = RAMP
    drain = [(0, source), (ramp, source), (2 * ramp, other), (3 * ramp, other), (4 * ramp, source), (7 * ramp, source)]
    gate = [(0, source), (5 * ramp, source), (6 * ramp, other), (7 * ramp, other)]
    lines.append(f"Xq {' '.join(f'q_{t}' for t in TERMINALS)} {device}")
    lines.append(f"Vq_d q_d 0 pwl({' '.join(f'{t:g} {v:g}' for t, v in drain)})")
    lines.append(f"Vq_g q_g 0 pwl({' '.join(f'{t:g} {v:g}' for t, v in gate)})")
    lines += [f"Vq_{t} q_{t} 0 {source:g}" for t in ("s", "b")]

    windows = {"off": (ramp, 3 * ramp), "on": (5 * ramp, 7 * ramp)}
    control = [".control", "op"]
    control += [f"let i_{state}_{t} = -i(v{state}_{t})" for state in ("off", "on") for t in TERMINALS]
    control += [f"print i_{state}_{t}" for state in ("off", "on") for t in TERMINALS]
    control.append(f"tran {STEP:g} {7 * ramp:g}")
    control += [f"meas tran q_{state}_{t} integ i(vq_{t}) from={start:g} to={stop:g}"
                for state, (start, stop) in windows.items() for t in TERMINALS]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def spiceinit(kit_root):
    lines = ["* written by bulwarc (bulwarc/second.py)", "set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted((Path(kit_root) / OSDI).glob("*.osdi"))]
    return "\n".join(lines) + "\n"


VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


def read_log(text, size, log):
    """Device figures from the printed and measured values of one run."""
    found = {}
    for name, value in VALUE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    wanted = [f"{kind}_{state}_{t}" for kind in ("i", "q") for state in ("off", "on") for t in TERMINALS]
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BuildError(f"{size.label}: ngspice gave no {', '.join(missing)}; see {log}")

    charge = {"rest": dict.fromkeys(TERMINALS, 0.0)}
    for state in ("off", "on"):
        # the sources' branch current flows out of the device, so a terminal's charge is minus its integral
        charge[state] = {t: -found[f"q_{state}_{t}"] for t in TERMINALS}
        moved = sum(abs(value) for value in charge[state].values())
        if abs(sum(charge[state].values())) > 1e-3 * moved + 1e-18:
            raise BuildError(f"{size.label}: the terminal charges of the {state} state do not add up to zero "
                             f"({sum(charge[state].values()):.3g} C of {moved:.3g} C moved); see {log}")
    return found, charge


def device_figures(size, where, run_root=RUNS, ngspice="ngspice"):
    """Run the one-device deck of size at a corner in its own folder and read its figures."""
    if shutil.which(ngspice) is None:
        raise BuildError(f"ngspice is not installed: {ngspice} is not on PATH")
    kit_name = kit()
    kit_root = pdk_root() / kit_name
    if not (kit_root / MODELS).is_dir():
        raise BuildError(f"{kit_root / MODELS}: the kit's ngspice models do not exist")

    folder = Path(run_root) / where.name / size.label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root))
    (folder / "deck.sp").write_text(deck(size, where, kit_root))

    log = folder / "deck.log"
    environment = dict(os.environ, PDK=kit_name, OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BuildError(f"{size.label}: ngspice exited with code {done.returncode}; see {log}")
    for line in done.stdout.splitlines():
        if re.match(r"\s*(Error|.*\bfailed\b)", line, re.I):
            raise BuildError(f"{size.label}: ngspice reported '{line.strip()}'; see {log}")

    found, charge = read_log(done.stdout, size, log)
    current = {"rest": dict.fromkeys(TERMINALS, 0.0)}
    current |= {state: {t: found[f"i_{state}_{t}"] for t in TERMINALS} for state in ("off", "on")}
    return DeviceFigures(size, charge, current)


def all_device_figures(sizes, where, run_root=RUNS):
    """Figures of every distinct size, one ngspice process at a time on each core."""
    sizes = sorted(set(sizes), key=lambda size: size.label)
    workers = max(1, min(len(sizes), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = pool.map(lambda size: device_figures(size, where, run_root), sizes)
        return dict(zip(sizes, results))


# Extracted wiring

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip(), re.I)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


@dataclass
class Extracted:
    ports: list
    devices: list       # (model, {terminal: net}, width in um)
    capacitors: list    # (net, net, farads)


def read_extracted(path, cell):
    """Devices and capacitors of one cell in an extracted netlist. Any other line stops the read."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{path}: the extracted netlist does not exist (run `signoff extract signoff/bulwarc.toml {cell}`)")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line.strip()))

    ports, devices, capacitors, inside = None, [], [], False
    for number, line in joined:
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if words[1] == cell:
                ports, inside = words[2:], True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and len(words) >= 6 and words[5] in cell_spec.TRANSISTORS:
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                width = spice_number(parameters["w"]) * 1e6 * spice_number(parameters.get("m", "1"))
            except (KeyError, ValueError):
                raise BuildError(f"{where}: no readable width in '{line}'") from None
            devices.append((words[5], dict(zip(TERMINALS, words[1:5])), width))
        elif head.startswith("c") and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], spice_number(words[3])))
            except ValueError:
                raise BuildError(f"{where}: no readable capacitance in '{line}'") from None
        else:
            raise BuildError(f"{where}: a line that the wiring reader does not know: '{line}'")
    if ports is None:
        raise BuildError(f"{path}: holds no subcircuit {cell}")
    return Extracted(ports, devices, capacitors)


def _signatures(devices, ports):
    """For each net, the set of (model, role, port nets on the device's other terminals)."""
    found = {}
    for model, terminals in devices:
        for terminal, net in terminals.items():
            role = "sd" if terminal in ("d", "s") else terminal
            others = tuple(sorted(other for key, other in terminals.items() if key != terminal and other in ports))
            found.setdefault(net, set()).add((model, role, others))
    return found


def net_names(extracted, spec):
    """The spec's name for every net of the extracted netlist; ports keep theirs, inner nets go by their devices."""
    pins = [pin.name for pin in spec.pins]
    if sorted(extracted.ports) != sorted(pins):
        raise BuildError(f"{spec.name}: the extracted ports {' '.join(extracted.ports)} "
                         f"are not the spec's pins {' '.join(pins)}")

    # the extraction must hold the spec's devices
    def totals(devices):
        widths = {}
        for model, terminals, width in devices:
            key = (model, terminals["g"], tuple(sorted((terminals["d"], terminals["s"]))), terminals["b"])
            widths[key] = widths.get(key, 0.0) + width
        return widths

    ours = _signatures([(d.device, d.terminals) for d in spec.devices], pins)
    theirs = _signatures([(model, terminals) for model, terminals, _ in extracted.devices], pins)
    names = {pin: pin for pin in pins}
    for net, signature in theirs.items():
        if net in names:
            continue
        matches = [inner for inner in spec.nets if ours.get(inner) == signature]
        if len(matches) != 1:
            raise BuildError(f"{spec.name}: the extracted net {net} matches {len(matches)} nets of the spec")
        names[net] = matches[0]
    if sorted(set(names.values())) != sorted(set(pins + spec.nets)):
        raise BuildError(f"{spec.name}: the extracted netlist joins or splits the spec's nets")

    wanted = totals([(d.device, d.terminals, d.total_width) for d in spec.devices])
    drawn = totals([(model, {k: names[v] for k, v in terminals.items()}, width)
                    for model, terminals, width in extracted.devices])
    for key in sorted(set(wanted) | set(drawn)):
        if abs(wanted.get(key, 0.0) - drawn.get(key, 0.0)) > 1e-6:
            raise BuildError(f"{spec.name}: {key[0]} with gate {key[1]} is {drawn.get(key, 0.0):g} um wide in the "
                             f"extraction and {wanted.get(key, 0.0):g} um in the spec")
    return names


def wiring(path, spec):
    """The extracted capacitors on the spec's net names, after checking that the extraction holds the spec's devices."""
    extracted = read_extracted(path, spec.name)
    names = net_names(extracted, spec)
    capacitors = []
    for one, other, farads in extracted.capacitors:
        for net in (one, other):
            if net not in names:
                raise BuildError(f"{path}: the capacitor from {one} to {other} ends on {net}, which no device or port has")
        if names[one] != names[other]:
            capacitors.append((names[one], names[other], farads))
    return capacitors


# Static states

def _reach(net, devices, levels):
    """Rails reached from net through conducting channels, or None while a gate on the way is unknown."""
    seen, frontier, rails_found = {net}, [net], set()
    while frontier:
        here = frontier.pop()
        for device in devices:
            ends = (device.terminals["d"], device.terminals["s"])
            if here not in ends:
                continue
            gate = levels.get(device.terminals["g"])
            if gate is None:
                return None
            if gate != (1 if device.device in cell_spec.NMOS else 0):
                continue
            there = ends[1] if here == ends[0] else ends[0]
            if there in SUPPLIES:
                rails_found.add(there)
            elif there not in seen:
                seen.add(there)
                frontier.append(there)
    return rails_found


def solve(spec, inputs):
    """The level (0 or 1) of every net for one assignment of the inputs, by switch-level paths to the rails."""
    levels = {"VDD": 1, "VSS": 0, **inputs}
    open_nets = [pin.name for pin in spec.pins if pin.name not in levels] + list(spec.nets)
    progress = True
    while progress:
        progress = False
        for net in open_nets:
            if net in levels:
                continue
            reached = _reach(net, spec.devices, levels)
            if reached is None:
                continue
            if len(reached) != 1:
                state = " ".join(f"{name}={level}" for name, level in inputs.items())
                trouble = "is driven to both rails" if reached else "floats"
                raise BuildError(f"{spec.name}: {net} {trouble} with {state}")
            levels[net] = 1 if "VDD" in reached else 0
            progress = True
    unknown = [net for net in open_nets if net not in levels]
    if unknown:
        raise BuildError(f"{spec.name}: no static level for {', '.join(unknown)} (feedback the solver does not follow)")
    return levels


def input_states(spec):
    return characterise.states(spec)


def device_state(device, volts, vdd):
    """The state of one device in a cell state, and whether its drain and source swap roles."""
    size = size_of(device)
    source, other = rails(size, vdd)
    seen = {terminal: volts[net] for terminal, net in device.terminals.items()}
    swapped = seen["s"] != source and seen["d"] == source
    if swapped:
        seen["d"], seen["s"] = seen["s"], seen["d"]
    if seen["s"] != source or seen["b"] != source:
        raise BuildError(f"{device.name}: neither source nor drain sits on its rail, "
                         "and only rail-sourced devices are handled")
    if seen["g"] == other and seen["d"] == other:
        raise BuildError(f"{device.name}: conducts between the rails in a static state")
    state = "on" if seen["g"] == other else "off" if seen["d"] == other else "rest"
    return state, swapped


# Hand figures of a cell

def state_key(levels, spec):
    """A static state by the levels of the cell's signal pins, as Liberty's when names them."""
    return tuple(sorted((pin.name, levels[pin.name]) for pin in spec.pins if pin.name not in SUPPLIES))


def state_text(key):
    return characterise.when(dict(key))


@dataclass
class Figures:
    """Pin capacitance (F) by input, leakage (W) by state key, energy (J) by (input, output) and edge."""
    capacitance: dict
    leakage: dict
    energy: dict
    point: tuple = None     # (slew s, load F) of the stated energy


@dataclass
class Hand:
    spec: object
    vdd: float
    devices: dict       # Size -> DeviceFigures
    capacitors: list

    def volts(self, levels):
        return {net: level * self.vdd for net, level in levels.items()}

    def terminals(self, levels):
        """(device figures, state, terminal, net) for every device terminal in a static state."""
        volts = self.volts(levels)
        for device in self.spec.devices:
            state, swapped = device_state(device, volts, self.vdd)
            roles = {"d": "s", "s": "d", "g": "g", "b": "b"} if swapped else dict(zip(TERMINALS, TERMINALS))
            for terminal, net in device.terminals.items():
                yield self.devices[size_of(device)], state, roles[terminal], net

    def charge(self, levels, net):
        """Charge held on net in a static state, relative to every device at rest and every capacitor empty."""
        volts = self.volts(levels)
        total = sum(figures.charge[state][terminal]
                    for figures, state, terminal, there in self.terminals(levels) if there == net)
        for one, other, farads in self.capacitors:
            if net == one:
                total += farads * (volts[one] - volts[other])
            elif net == other:
                total += farads * (volts[other] - volts[one])
        return total

    def leakage(self, levels, sources="all"):
        """DC power of a static state, from every source (inputs too) or from the supplies alone.

        Each device runs with its nets held at the rails, and a net held by an on device really
        draws its current from that device's rail, so every net but the inputs counts as supply.
        """
        if sources not in ("all", "supplies"):
            raise BuildError(f"leakage is taken from all sources or from the supplies, not {sources!r}")
        volts = self.volts(levels)
        inputs = {pin.name for pin in self.spec.pins if pin.direction == "input"}
        return sum(volts[net] * figures.current[state][terminal]
                   for figures, state, terminal, net in self.terminals(levels)
                   if sources == "all" or net not in inputs)

    def states(self):
        return [solve(self.spec, inputs) for inputs in input_states(self.spec)]

    def single_input(self):
        inputs = [pin.name for pin in self.spec.pins if pin.direction == "input"]
        if len(inputs) != 1:
            raise BuildError(f"{self.spec.name}: pin capacitance and energy are worked out for one-input cells only")
        return inputs[0]

    def capacitance(self, pin):
        if pin != self.single_input():
            raise BuildError(f"{self.spec.name}: {pin} is not the input")
        low, high = self.states()
        return abs(self.charge(high, pin) - self.charge(low, pin)) / self.vdd

    def energy(self, output):
        """Energy from VDD over each edge of output, less the load's and less leakage, for an instant input edge.

        VDD gives the change of the charge held on VDD, and the charge that ends up on every
        net that rises. Short-circuit current, and the share of the input's coupled charge that
        a slow input edge sends through VDD, are left out.
        """
        pin = self.single_input()
        fixed = {pin, *SUPPLIES}
        found = {}
        for before, after in itertools.permutations(self.states()):
            edge = "rise" if after[output] > before[output] else "fall"
            moved = self.charge(after, "VDD") - self.charge(before, "VDD")
            moved += sum(self.charge(after, net) - self.charge(before, net)
                         for net in after if net not in fixed and after[net] > before[net])
            found[edge] = self.vdd * moved
        return found

    def figures(self, sources="all"):
        pin = self.single_input()
        outputs = [p.name for p in self.spec.pins if p.direction == "output"]
        return Figures({pin: self.capacitance(pin)},
                       {state_key(levels, self.spec): self.leakage(levels, sources) for levels in self.states()},
                       {(pin, output): self.energy(output) for output in outputs})


def hand(spec, where, extracted, run_root=RUNS):
    figures = all_device_figures([size_of(device) for device in spec.devices], where, run_root)
    return Hand(spec, where.vdd, figures, wiring(extracted, spec))


# Liberty

def read_liberty(path, cell, states):
    """The stated figures of one cell, with leakage matched to the hand's state keys through each group's when."""
    library = libfile.read(path, [cell])
    where = f"{library.shown}: {cell}"
    group = library.cell(cell)

    capacitance = {}
    for pin in library.pins(cell, "input"):
        name = libfile.text(pin.args[0])
        keys = [key for key in ("capacitance", "rise_capacitance", "fall_capacitance") if key in pin]
        if "capacitance" not in keys:
            raise BuildError(f"{where}: input {name} states no capacitance")
        capacitance[name] = {key: library.number(pin, key, f"{where}: pin {name}") * library.capacitance
                             for key in keys}

    leakage = {}
    groups = group.get_groups("leakage_power")
    if not groups:
        raise BuildError(f"{where}: no leakage_power group by state, so a swapped state cannot be seen")
    for one in groups:
        when = library.word(one, "when", f"{where}: leakage_power")
        watts = library.number(one, "value", f"{where}: leakage_power when {when}") * library.leakage
        try:
            matched = [key for key in states if characterise.evaluate(when, dict(key))]
        except BuildError as error:
            raise BuildError(f"{where}: leakage_power when {error}") from None
        if not matched:
            raise BuildError(f"{where}: leakage_power when {when} meets no static state of the cell")
        for key in matched:
            if key in leakage:
                raise BuildError(f"{where}: two leakage_power groups hold the state {state_text(key)}")
            leakage[key] = watts
    for key in states:
        if key not in leakage:
            raise BuildError(f"{where}: no leakage_power group holds the state {state_text(key)}")

    # energy at the tables' fastest slew and lightest load
    energy, point = {}, None
    for related, output, power in library.arcs(cell, "internal_power"):
        if (related, output) in energy:
            raise BuildError(f"{where}: two internal_power groups of {output} from {related}")
        edges = {}
        for edge in ("rise", "fall"):
            table = library.table(power, f"{edge}_power", f"{cell} internal_power of {output} from {related}")
            edges[edge] = float(table.values[0, 0]) * library.energy
            start = (float(table.slews[0]), float(table.loads[0]))
            if point not in (None, start):
                raise BuildError(f"{where}: the energy tables start at different slews or loads")
            point = start
        energy[related, output] = edges
    if not energy:
        raise BuildError(f"{where}: no internal_power on any output")
    return Figures(capacitance, leakage, energy, point)


# Comparison

@dataclass(frozen=True)
class Bound:
    low: float          # least stated over hand
    high: float         # greatest stated over hand


BOUNDS = {
    # hand charge within 0.3% of whole-netlist runs from 1 to 200 ps
    "capacitance": Bound(0.9, 1.1),
    # hand within 0.1% of the netlist's operating point, and states over 22% apart cannot pass swapped
    "leakage": Bound(0.9, 1.1),
    # hand rise plus fall is the instant-edge limit, netlist runs from 1 to 200 ps give 0.71 to 0.94 of it
    "energy": Bound(0.6, 1.25),
}

# Window of rise less fall, as a share of the hand's rise plus fall. Netlist runs from 1 to
# 200 ps and 1 to 10 fF stay within 2.1% of the hand value, and a swap moves it by twice itself.
DIFFERENCE = 0.1


@dataclass
class Row:
    cell: str
    figure: str
    kind: str           # capacitance, leakage or energy
    hand: float
    stated: float
    low: float
    high: float

    @property
    def ok(self):
        return self.low <= self.stated <= self.high


def _ratio_row(cell, figure, kind, hand_value, stated_value):
    if not hand_value > 0:
        raise BuildError(f"{cell}: the hand {figure} is {hand_value:.4g}, so no ratio can be taken")
    bound = BOUNDS[kind]
    return Row(cell, figure, kind, hand_value, stated_value, bound.low * hand_value, bound.high * hand_value)


def compare(cell, hand_figures, stated):
    """Rows of hand against stated figures, after checking that every bound would see a swap."""
    rows = []
    for pin, farads in sorted(hand_figures.capacitance.items()):
        if pin not in stated.capacitance:
            raise BuildError(f"{cell}: the Liberty states no capacitance for {pin}")
        for key, value in stated.capacitance[pin].items():
            rows.append(_ratio_row(cell, f"{key} {pin}", "capacitance", farads, value))

    bound = BOUNDS["leakage"]
    for one, other in itertools.combinations(sorted(hand_figures.leakage), 2):
        low, high = sorted((hand_figures.leakage[one], hand_figures.leakage[other]))
        if low * bound.high >= high * bound.low:
            raise BuildError(f"{cell}: the leakage of {state_text(one)} and {state_text(other)} differs by too little "
                             f"for the {bound.low:g} to {bound.high:g} bound to see a swap")
    for key, watts in sorted(hand_figures.leakage.items()):
        if key not in stated.leakage:
            raise BuildError(f"{cell}: the Liberty states no leakage for {state_text(key)}")
        rows.append(_ratio_row(cell, f"leakage {state_text(key)}", "leakage", watts, stated.leakage[key]))

    for (pin, output), edges in sorted(hand_figures.energy.items()):
        if (pin, output) not in stated.energy:
            raise BuildError(f"{cell}: the Liberty states no internal energy of {output} from {pin}")
        given = stated.energy[pin, output]
        total = edges["rise"] + edges["fall"]
        rows.append(_ratio_row(cell, f"energy {pin} to {output}, rise plus fall", "energy", total,
                               given["rise"] + given["fall"]))
        difference, window = edges["rise"] - edges["fall"], DIFFERENCE * total
        if abs(difference) <= window:
            raise BuildError(f"{cell}: rise and fall energy of {output} differ by too little for the bound to see a swap")
        rows.append(Row(cell, f"energy {pin} to {output}, rise less fall", "energy", difference,
                        given["rise"] - given["fall"], difference - window, difference + window))
    return rows


UNITS = {"capacitance": (1e-15, "fF"), "leakage": (1e-12, "pW"), "energy": (1e-15, "fJ")}


def table(rows):
    """The rows as a markdown table."""
    lines = ["| Cell | Figure | Hand | Liberty | Allowed | Result |", "| --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        scale, name = UNITS[row.kind]
        lines.append(f"| {row.cell} | {row.figure} | {row.hand / scale:.4g} {name} | {row.stated / scale:.4g} {name} "
                     f"| {row.low / scale:.4g} to {row.high / scale:.4g} | {'pass' if row.ok else 'FAIL'} |")
    return "\n".join(lines) + "\n"


# Whole check

# Our Liberty states leakage as the power from every source, so the gate leakage that an
# input at VDD feeds is in it, as in the kit's Liberty.
LEAKAGE_SOURCES = "all"

CELLS = ("bw_inv_8", "bw_buf_8")
LIBERTY = ROOT / "build" / "lib" / "bulwarc_{corner}.lib"
EXTRACTED = ROOT / "build" / "extracted" / "{cell}.spice"
TYPICAL = "typ_1p20V_25C"


def check(cells=CELLS, corner_name=TYPICAL, liberty=None, run_root=RUNS):
    """Every row for the cells at one corner, against the Liberty that the characteriser wrote."""
    where = corner(corner_name)
    liberty = Path(liberty or str(LIBERTY).format(corner=corner_name))
    rows = []
    for name in cells:
        one = cell_spec.load(cell_spec.CELLS / f"{name}.yaml")
        worked = hand(one, where, Path(str(EXTRACTED).format(cell=name)), run_root)
        figures = worked.figures(LEAKAGE_SOURCES)
        stated = read_liberty(liberty, name, list(figures.leakage))
        rows += compare(name, figures, stated)
    return rows


def main():
    rows = check()
    print(table(rows), end="")
    return 0 if all(row.ok for row in rows) else 1


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except BuildError as error:
        raise SystemExit(f"bulwarc.second: {error}")
