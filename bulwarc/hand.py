"""Shared pieces of the hand figures beside the protection cells' benches, and a strict reader of bench output."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, libfile, second
from . import spec as cell_spec
from .kitcheck import pdk_root

LIMITS = characterise.LIMITS
MODELS = Path("libs.tech") / "ngspice" / "models"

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


# One-device runs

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

    @property
    def library(self):
        return "cornerMOSlv.lib" if self.model.startswith("sg13_lv") else "cornerMOShv.lib"


def finger(device):
    return Finger(device.device, device.sizes["w"], device.sizes["l"], device.sizes["nf"])


def spiceinit(root):
    lines = ["* written by bulwarc (bulwarc/hand.py)", "set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted((root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))]
    return "\n".join(lines) + "\n"


def run_deck(text, folder, limits=LIMITS):
    """The log of one ngspice run of text, in folder, which is emptied first."""
    if shutil.which("ngspice") is None:
        raise BuildError("ngspice is not installed")
    root = kit_root(limits)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / "deck.sp").write_text(text)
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
    return done.stdout


# Bench runs through signoff sim

def sim_log(config, bench, corner_name, out, at=(), defines=(), project=ROOT):
    """(the run log, what signoff printed) of one bench at one corner, from a signoff sim run into out,
    started in project. at holds (name, value) pairs of --at, each given alone so that a swept row runs
    one point; defines holds (name, value) pairs of -D."""
    if shutil.which("signoff") is None:
        raise BuildError("signoff is not installed")
    config, out, project = Path(config).resolve(), Path(out).resolve(), Path(project).resolve()
    command = ["signoff", "sim", str(config.relative_to(project)), bench, "--corner", corner_name,
               "-j", "1", "--out", os.path.relpath(out, project)]
    command += [word for name, value in at for word in ("--at", f"{name}={value:g}")]
    command += [word for name, value in defines for word in ("-D", f"{name}={value}")]
    done = subprocess.run(command, cwd=project, env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    # signoff sim exits 1 when a row misses, which a planted or swept point may do on purpose
    if done.returncode not in (0, 1):
        raise BuildError(f"{' '.join(command)} exited {done.returncode}: {(done.stdout + done.stderr).strip()}")
    logs = sorted(out.rglob("run.log"))
    if len(logs) != 1:
        raise BuildError(f"{libfile.shown(out)} holds {len(logs)} run logs, not one: {done.stdout.strip()}")
    return logs[0], done.stdout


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


# Tables of bench figures

VALUES_HEADER = ("row", "where", "value", "unit", "netlist")


def write_values(path, figures):
    """Write (row, where, value, unit) of runs on the extracted cell in the form of signoff's spec/values.csv,
    with the seven digits that ngspice prints."""
    lines = [",".join(VALUES_HEADER)]
    for row, where, value, unit in figures:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BuildError(f"row {row} at {where}: {value!r} is not a figure")
        if any("," in field or "\n" in field for field in (row, where, unit)):
            raise BuildError(f"row {row} at {where}: a field holds a comma or a line break")
        lines.append(f"{row},{where},{value:.7g},{unit},layout")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    written = path.with_name(path.name + ".tmp")
    written.write_text("\n".join(lines) + "\n")
    written.replace(path)
    return path
