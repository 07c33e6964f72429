"""Hand figures for bw_esd_sec beside its two benches, and a strict reader of what a bench prints."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, libfile, second
from . import spec as cell_spec
from .kitcheck import pdk_root

CELL = "bw_esd_sec"
SPEC = ROOT / "cells" / f"{CELL}.yaml"
LIMITS = characterise.LIMITS
RUNS = ROOT / "build" / "esd"
MODELS = Path("libs.tech") / "ngspice" / "models"


# the locked pulse and leakage rows
PULSE = 10.0
SOURCE_OHMS = 50.0
HOT = 125.0
SUPPLIES = (1.2, 1.32)

# Clamp sweep of one finger, in volts beyond its rail
SWEEP_END = 2.5
SWEEP_STEP = 0.01

# The rppd model card sets no tnom, so ngspice's 27 C is where its temperature terms vanish.
TNOM = 27.0


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    vdd: float
    temp: float
    locked_vdd: float
    locked_temp: float

    @property
    def changes(self):
        """What differs from the locked corner, as ["125 C", "1.32 V"]."""
        found = []
        if self.temp != self.locked_temp:
            found.append(f"{self.temp:g} C")
        if self.vdd != self.locked_vdd:
            found.append(f"{self.vdd:g} V")
        return found

    @property
    def moved(self):
        return bool(self.changes)

    @property
    def label(self):
        return f"{self.name} at {' and '.join(self.changes)}" if self.moved else self.name

    @property
    def folder(self):
        return "_".join([self.name] + [change.replace(" ", "") for change in self.changes])


def corners(limits=LIMITS):
    """The locked corners, each with the resistor corner that the characteriser reads for it."""
    return [Corner(corner.name, corner.process, corner.res, corner.vdd, corner.temp, corner.vdd, corner.temp)
            for corner in characterise.corners(limits)]


def corner(name, temp=None, vdd=None, limits=LIMITS):
    """One locked corner by name, at another temperature or supply where temp or vdd is given."""
    for found in corners(limits):
        if found.name != name:
            continue
        if temp is not None:
            found = dataclasses.replace(found, temp=_setting(temp, "temperature", name))
        if vdd is not None:
            found = dataclasses.replace(found, vdd=_setting(vdd, "supply", name))
            if found.vdd <= 0:
                raise BuildError(f"{name}: a supply of {found.vdd:g} V is not positive")
        return found
    raise BuildError(f"{libfile.shown(limits)}: no corner named {name}")


def _setting(value, what, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BuildError(f"{name}: the {what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise BuildError(f"{name}: the {what} {value!r} is not a number")
    return value


def kit_root(limits=LIMITS):
    root = pdk_root() / second.kit(limits)
    if not (root / MODELS).is_dir():
        raise BuildError(f"{root / MODELS}: the kit's ngspice models do not exist")
    return root


# The cell's devices

@dataclass(frozen=True)
class Parts:
    resistor: cell_spec.Device
    nmos: cell_spec.Device
    pmos: cell_spec.Device


def parts(spec):
    """The series rppd from PAD to CORE and the two clamps on CORE, by their wiring in the spec."""
    def pick(what, test):
        found = [device for device in spec.devices if test(device)]
        if len(found) != 1:
            raise BuildError(f"{libfile.shown(spec.path)}: {len(found)} devices are {what}, and the hand "
                             "figures take exactly one")
        return found[0]

    def clamp(kinds, rail):
        return lambda device: (device.device in kinds and device.terminals["d"] == "CORE"
                               and all(device.terminals[t] == rail for t in ("g", "s", "b")))

    resistor = pick("an rppd from PAD to CORE", lambda device: device.device == "rppd"
                    and {device.terminals["plus"], device.terminals["minus"]} == {"PAD", "CORE"})
    nmos = pick("an NMOS from CORE to VSS with its gate at VSS", clamp(cell_spec.NMOS, "VSS"))
    pmos = pick("a PMOS from CORE to VDD with its gate at VDD", clamp(cell_spec.PMOS, "VDD"))
    return Parts(resistor, nmos, pmos)


def load_spec(path=SPEC):
    return cell_spec.load(path)


def extracted_resistor(path, cell=CELL):
    """(width, length) in um of the one rppd in an extracted or CDL netlist of cell."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: no netlist (run `signoff extract signoff/bulwarc.toml {cell}`)")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise BuildError(f"{libfile.shown(path)}: holds no .subckt {cell}")
    found = [line.split() for line in body[1].splitlines() if re.match(r"(?i)x\S*\s+(\S+\s+){3}rppd\b", line.strip())]
    if len(found) != 1:
        raise BuildError(f"{libfile.shown(path)}: {len(found)} rppd instances in {cell}, and the hand figures take one")
    sizes = dict(word.lower().split("=", 1) for word in found[0][5:] if "=" in word)
    try:
        width, length = (second.spice_number(sizes[key]) * 1e6 for key in ("w", "l"))
        multiple = second.spice_number(sizes.get("m", "1"))
    except (KeyError, ValueError):
        raise BuildError(f"{libfile.shown(path)}: no readable w and l in '{' '.join(found[0])}'") from None
    if multiple != 1 or int(second.spice_number(sizes.get("b", "0"))) != 0:
        raise BuildError(f"{libfile.shown(path)}: the rppd is not one plain section: '{' '.join(found[0])}'")
    return width, length


# The series resistor

@dataclass(frozen=True)
class Rppd:
    """The kit's rppd at one resistor corner. Lengths in um, sheet in ohm, heads in ohm um each end."""

    sheet: float
    head: float
    widening: float
    tc1: float
    tc2: float
    tc1_head: float

    def ohms(self, width, length, temp):
        delta = temp - TNOM
        body = self.sheet * length / (width + self.widening) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        heads = 2 * self.head / width * (1 + self.tc1_head * delta)
        return body + heads


def _parameters(text):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*([^\s;]+)", text)}


def _number(table, name, where):
    if name not in table:
        raise BuildError(f"{where}: no {name}")
    try:
        return second.spice_number(table[name])
    except ValueError:
        raise BuildError(f"{where}: {name} = {table[name]} is not a number") from None


def rppd(res, root):
    """The rppd's sheet and head resistance and their temperature terms, read from the kit's model files."""
    corners_path, models_path = root / MODELS / "cornerRES.lib", root / MODELS / "resistors_mod.lib"
    for path in (corners_path, models_path):
        if not path.is_file():
            raise BuildError(f"{path}: the kit's resistor models are missing")

    section = re.search(rf"(?ims)^\.lib\s+res_{re.escape(res)}\s*$(.*?)^\.endl", corners_path.read_text(errors="replace"))
    if not section:
        raise BuildError(f"{corners_path}: no section res_{res}")
    sheet = _number(_parameters(section[1]), "rsh_rppd", f"{corners_path} res_{res}")

    subckt = re.search(r"(?ims)^\.subckt\s+rppd\b(.*?)^\.ends", models_path.read_text(errors="replace"))
    if not subckt:
        raise BuildError(f"{models_path}: no subcircuit rppd")
    where = f"{models_path} rppd"
    card = re.search(r"(?ims)^\.model\s+res_rppd\s+r3_cmc\s*\n((?:\+[^\n]*\n?)*)", subckt[1])
    if not card:
        raise BuildError(f"{where}: no r3_cmc model card res_rppd")
    model = _parameters(card[1])
    head_spec = _number(_parameters(subckt[1]), "rzspec", where)
    grown = re.search(r"(?im)^\+?\s*weff\s*=\s*w\s*\+\s*(\S+)\s*$", subckt[1])
    if not grown:
        raise BuildError(f"{where}: no weff = w + offset")
    # The subcircuit widens weff in metres and the card's xw widens it again in microns. Both
    # count, as a lone rppd in ngspice shows (1611.5 ohm for w 1 l 6 um, typical, at 27 C).
    widening = second.spice_number(grown[1]) * 1e6 + _number(model, "xw", where)
    return Rppd(sheet, head_spec * 1e6, widening, _number(model, "tc1", where), _number(model, "tc2", where),
                _number(model, "tc1rc", where))


def resistance(resistor, where, root, netlist=None):
    """Series ohms at the corner, from the spec's sizes or from the rppd of an extracted netlist."""
    width, length = extracted_resistor(netlist) if netlist else (resistor.sizes["w"], resistor.sizes["l"])
    return rppd(where.res, root).ohms(width, length, where.temp)


# One-finger runs

@dataclass(frozen=True)
class Finger:
    model: str
    width: float        # um
    length: float
    fingers: int

    @property
    def nmos(self):
        return self.model in cell_spec.NMOS

    @property
    def label(self):
        return f"{self.model}_w{self.width:g}_l{self.length:g}"


def finger(device):
    return Finger(device.device, device.sizes["w"], device.sizes["l"], device.sizes["nf"])


@dataclass
class FingerRun:
    off: float          # A from the drain with the drain at the other rail
    sweep: list         # (volts beyond the rail, A) with CORE driven past the rail
    folder: Path


def finger_deck(one, where, root):
    """Two copies of one finger, gate, source and bulk on their rail: one with the drain at the other
    rail for the off current, one with the drain swept past the rail as CORE is in a pulse."""
    rail, other = (0.0, where.vdd) if one.nmos else (where.vdd, 0.0)
    away = -1 if one.nmos else 1
    library = "cornerMOSlv.lib" if one.model.startswith("sg13_lv") else "cornerMOShv.lib"
    device = f"{one.model} w={one.width:g}u l={one.length:g}u ng=1"
    end = rail + away * SWEEP_END
    return "\n".join([
        f"* {one.label} at {where.label}: written by bulwarc (bulwarc/esd.py)",
        f".lib {root / MODELS / library} mos_{where.process}",
        f".temp {where.temp:g}",
        f"vrail rail 0 {rail:g}",
        f"xoff off_d rail rail rail {device}",
        f"voff_d off_d 0 {other:g}",
        f"xclamp clamp_d rail rail rail {device}",
        f"vclamp_d clamp_d 0 {rail:g}",
        ".control",
        f"dc vclamp_d {rail:g} {end:g} {away * SWEEP_STEP:g}",
        "let clamp_a = abs(i(vclamp_d))",
        "let off_all = abs(i(voff_d))",
        "let off_a = off_all[0]",
        "wrdata clamp.dat clamp_a",
        "print off_a",
        ".endc",
        ".end",
    ]) + "\n"


def spiceinit(root):
    lines = ["* written by bulwarc (bulwarc/esd.py)", "set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted((root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run_finger(one, where, run_root=RUNS, limits=LIMITS):
    """The off current and the clamp sweep of one finger, from its own ngspice run."""
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not installed")
    root = kit_root(limits)
    folder = Path(run_root) / where.folder / one.label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / "deck.sp").write_text(finger_deck(one, where, root))
    environment = dict(os.environ, PDK=second.kit(limits), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "deck.log"
    log.write_text(done.stdout)
    if done.returncode:
        raise BuildError(f"{libfile.shown(log)}: ngspice exited with code {done.returncode}")
    problems = [line for line in done.stdout.splitlines() if re.match(r"(?i)\s*(error|fatal)\b", line)]
    if problems:
        raise BuildError(f"{libfile.shown(log)}: ngspice says {problems[0].strip()}")
    off = read_output(done.stdout, ["off_a"], libfile.shown(log))["off_a"]
    sweep = read_sweep(folder / "clamp.dat", round(SWEEP_END / SWEEP_STEP) + 1)
    return FingerRun(off, sweep, folder)


def read_sweep(path, points):
    """(volts beyond the rail, A) from the wrdata file of a finger run."""
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: the finger run wrote no sweep")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            volts, amps = (float(word) for word in line.split())
        except ValueError:
            raise BuildError(f"{libfile.shown(path)}:{number}: '{line.strip()}' is not two numbers") from None
        rows.append((volts, amps))
    if len(rows) != points:
        raise BuildError(f"{libfile.shown(path)}: {len(rows)} sweep points, not {points}")
    start = rows[0][0]
    return [(abs(volts - start), amps) for volts, amps in rows]


# Hand figures

@dataclass
class Leakage:
    where: Corner
    widths: dict        # device name -> um
    per_um: dict        # device name -> A/um

    @property
    def currents(self):
        return {name: self.widths[name] * self.per_um[name] for name in self.widths}

    @property
    def i_na(self):
        return largest(self.currents) * 1e9


def largest(currents):
    """The largest current of {name: A}; PAD at VDD draws the NMOS's, PAD at VSS the PMOS's."""
    if not currents:
        raise BuildError("no device currents to compare")
    for name, amps in currents.items():
        if not (math.isfinite(amps) and amps >= 0):
            raise BuildError(f"{name}: {amps!r} is not an off current")
    return max(currents.values())


@dataclass
class Clamping:
    where: Corner
    side: str           # "high" or "low"
    ohms: float
    drop: float         # V past the rail
    current: float      # A into PAD

    @property
    def core(self):
        return self.where.vdd + self.drop if self.side == "high" else -self.drop


def meeting(sweep, fingers, headroom, ohms):
    """(drop, current) where the fingers' sweep crosses the source's load line.

    headroom is the pulse less the rail (10 V less VDD for the high side, 10 V for the low side), so
    the line is (headroom - drop) / (50 ohm + R)."""
    def excess(drop, amps):
        return fingers * amps - (headroom - drop) / (SOURCE_OHMS + ohms)

    if fingers < 1 or ohms < 0 or headroom <= 0:
        raise BuildError(f"no load line for {fingers} fingers, {ohms} ohm and {headroom} V")
    previous = None
    for drop, amps in sweep:
        gap = excess(drop, amps)
        if gap >= 0:
            if previous is None:
                raise BuildError("the clamp sweep starts above the load line")
            low, low_gap = previous
            point = low + (drop - low) * low_gap / (low_gap - gap)
            return point, (headroom - point) / (SOURCE_OHMS + ohms)
        previous = (drop, gap)
    raise BuildError(f"the clamp sweep ends at {sweep[-1][0]:g} V past the rail with "
                     f"{fingers * sweep[-1][1] * 1e3:.3g} mA, short of the load line")


def hand_leakage(where, spec=None, run_root=RUNS, limits=LIMITS):
    """The clamps' off currents with the drain at the other rail, at where.vdd and where.temp."""
    found = parts(spec or load_spec())
    devices = {device.name: device for device in (found.nmos, found.pmos)}
    per_um = {}
    for name, device in devices.items():
        one = finger(device)
        per_um[name] = run_finger(one, where, run_root, limits).off / one.width
    return Leakage(where, {name: device.total_width for name, device in devices.items()}, per_um)


def hand_pulse(where, spec=None, netlist=None, run_root=RUNS, limits=LIMITS):
    """High and low clamping at one corner: the PMOS holds CORE above VDD, the NMOS below VSS."""
    found = parts(spec or load_spec())
    ohms = resistance(found.resistor, where, kit_root(limits), netlist)
    result = {}
    for side, device, headroom in (("high", found.pmos, PULSE - where.vdd), ("low", found.nmos, PULSE)):
        one = finger(device)
        drop, current = meeting(run_finger(one, where, run_root, limits).sweep, one.fingers, headroom, ohms)
        result[side] = Clamping(where, side, ohms, drop, current)
    return result


# Bench output

DATA_ROWS = re.compile(r"(?m)^\s*No\. of Data Rows\s*:\s*(\S+)\s*$")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")


def read_output(text, names, where="the bench output"):
    """{name: value} of the lines 'name = value' that a bench prints; stops on a missing or garbled
    value, a name given twice with two values, a failed measure, or a run of no step."""
    wanted = [name.lower() for name in names]
    rows = DATA_ROWS.findall(text)
    if not rows:
        raise BuildError(f"{where}: the bench ran no step (no data rows)")
    for count in rows:
        if not count.isdigit() or int(count) == 0:
            raise BuildError(f"{where}: the bench ran no step ({count} data rows)")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        head = re.match(r"\s*([A-Za-z_]\w*)", line)
        failed = re.match(r"(?i)\s*error:?\s*(?:measure\s+)?(\w+)", line)
        if failed and failed[1].lower() in wanted:
            raise BuildError(f"{where}:{number}: the measure {failed[1]} failed: '{line.strip()}'")
        if not head or head[1].lower() not in wanted:
            continue
        name, match = head[1].lower(), VALUE_LINE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BuildError(f"{where}:{number}: '{line.strip()}' gives {name} no number")
        if name in found and found[name] != value:
            raise BuildError(f"{where}:{number}: {name} is given twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BuildError(f"{where}: no value for {', '.join(missing)}")
    return found


def read_log(path, names):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: the bench log does not exist")
    return read_output(path.read_text(errors="replace"), names, libfile.shown(path))


# Command line

def table(chosen, run_root=RUNS, limits=LIMITS, spec=None, netlist=None):
    """Two markdown tables: leakage at the locked supplies, then the pulse figures at each corner's own."""
    leaks = ["| corner | VDD (V) | i_na | i_na at 125 C |", "| --- | --- | --- | --- |"]
    pulses = ["| corner | R (ohm) | high drop (V) | high current (mA) | vcore_max_v | "
              "low drop (V) | low current (mA) | vcore_min_v |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for where in chosen:
        for vdd in SUPPLIES:
            supplied = dataclasses.replace(where, vdd=vdd)
            leak = hand_leakage(supplied, spec, run_root, limits)
            hot = hand_leakage(dataclasses.replace(supplied, temp=HOT), spec, run_root, limits)
            leaks.append(f"| {where.name} | {vdd:g} | {leak.i_na:.4g} | {hot.i_na:.4g} |")
        pulse = hand_pulse(where, spec, netlist, run_root, limits)
        high, low = pulse["high"], pulse["low"]
        pulses.append(f"| {where.name} | {high.ohms:.0f} | {high.drop:.3f} | {high.current * 1e3:.3g} | "
                      f"{high.core:.3f} | {low.drop:.3f} | {low.current * 1e3:.3g} | {low.core:.3f} |")
    return "\n".join(leaks) + "\n\n" + "\n".join(pulses)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.esd",
                                     description="hand figures of bw_esd_sec at the locked corners")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners (default: every locked corner)")
    parser.add_argument("--spec", type=Path, default=SPEC, help="the cell's spec (default: cells/bw_esd_sec.yaml)")
    parser.add_argument("--netlist", type=Path, help="take the rppd's size from this extracted netlist")
    args = parser.parse_args(argv)
    try:
        chosen = [corner(name) for name in args.corners] if args.corners else corners()
        print(table(chosen, spec=load_spec(args.spec), netlist=args.netlist))
    except BuildError as error:
        print(f"bulwarc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
