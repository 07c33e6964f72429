"""Hand figures for bw_esd_sec beside its two benches."""

import argparse
import dataclasses
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, libfile, second
from . import spec as cell_spec
from .hand import (LIMITS, MODELS, Corner, corner, corners, finger, kit_root, read_log, read_output, rppd,
                   run_deck, spiceinit)

CELL = "bw_esd_sec"
SPEC = ROOT / "cells" / f"{CELL}.yaml"
RUNS = ROOT / "build" / "esd"


# the locked pulse and leakage rows
PULSE = 10.0
SOURCE_OHMS = 50.0
HOT = 125.0
SUPPLIES = (1.2, 1.32)

# Clamp sweep of one finger, in volts beyond its rail
SWEEP_END = 2.5
SWEEP_STEP = 0.01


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


def resistance(resistor, where, root, netlist=None):
    """Series ohms at the corner, from the spec's sizes or from the rppd of an extracted netlist."""
    width, length = extracted_resistor(netlist) if netlist else (resistor.sizes["w"], resistor.sizes["l"])
    return rppd(where.res, root).ohms(width, length, where.temp)


# One-finger runs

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
    device = f"{one.model} w={one.width:g}u l={one.length:g}u ng=1"
    end = rail + away * SWEEP_END
    return "\n".join([
        f"* {one.label} at {where.label}: written by bulwarc (bulwarc/esd.py)",
        f".lib {root / MODELS / one.library} mos_{where.process}",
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


def run_finger(one, where, run_root=RUNS, limits=LIMITS):
    """The off current and the clamp sweep of one finger, from its own ngspice run."""
    folder = Path(run_root) / where.folder / one.label
    log = run_deck(finger_deck(one, where, kit_root(limits)), folder, limits)
    off = read_output(log, ["off_a"], libfile.shown(folder / "deck.log"))["off_a"]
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
