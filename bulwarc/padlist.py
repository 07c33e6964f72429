"""A strip from its pad list: the netlist, supply table, domain and port tables and flow configuration."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, BuildError
from . import rules as rule_table
from .libfile import shown

LEF_DIR = ROOT / "lef"
RUNS = ROOT / "build" / "strips"
FIXED_RUN = ROOT / "build" / "strip"
HEADER = ["kind", "pad", "core"]

# kind: (which of pad and core it names, as True or False)
KINDS = {"input": (True, True), "output": (True, True), "tie_hi": (False, True), "tie_lo": (False, True),
         "clamp_hv": (False, False)}

# port roles in the module's header order: (kind, column, direction, edge)
ROLES = [("input", "pad", "input", "pad"), ("input", "core", "output", "core"),
         ("output", "core", "input", "core"), ("output", "pad", "output", "pad"),
         ("tie_hi", "core", "output", "core"), ("tie_lo", "core", "output", "core")]

PORT = re.compile(r"(?P<base>[A-Za-z_][A-Za-z0-9_]*)(?:\[(?P<bit>[0-9]+)\])?")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RESERVED = {"VDD", "VSS", "VDDH", "in_protected", "out_inverted", "module", "endmodule", "input", "output",
            "inout", "wire", "assign", "reg", "supply0", "supply1"}

# Each bw_clamp_gghv takes a row of its own in the domain's row pair until both rows hold one, so the
# domain is as wide as the most clamps in one row, with its railbreak, its tap and three sites of fill.
HV_ROWS = (2, 3)
HV_LIMIT = 4
HV_SPARE_SITES = 3

# The core is 384 sites wide, which holds a bw_clamp_rc between its end cells and a domain of two
# clamps a row beside a 1.2 V row of 47 sites. Rows come in pairs, at least three so that the highest
# 1.2 V row is whole for the second bw_clamp_rc.
ROW_SITES = 384
LEAST_ROWS = 6
FILLED = 0.45
EDGE_SITES = 5


@dataclass
class Port:
    base: str
    bit: int
    line: int

    @property
    def name(self):
        return self.base if self.bit is None else f"{self.base}[{self.bit}]"


@dataclass
class Channel:
    kind: str
    pad: Port
    core: Port
    line: int


@dataclass
class PadList:
    path: Path
    name: str
    channels: list
    buses: dict = field(default_factory=dict)

    def of(self, kind):
        return [channel for channel in self.channels if channel.kind == kind]

    @property
    def source(self):
        return shown(self.path)


def read(path):
    """The pad list at path, with every fault naming its line."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{shown(path)}: no such file")
    name = path.stem
    if not NAME.fullmatch(name) or name in RESERVED:
        raise BuildError(f"{shown(path)}: the strip takes its name from the file, and {name!r} is no Verilog name")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{shown(path)}: cannot be read ({error})") from None
    rows = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise BuildError(f"{shown(path)}:{len(lines) or 1}: holds no header, which must be {','.join(HEADER)}")

    where = lambda number: f"{shown(path)}:{number}"
    number, line = rows[0]
    if [value.strip() for value in line.split(",")] != HEADER:
        raise BuildError(f"{where(number)}: the header must be {','.join(HEADER)}, not {line.strip()!r}")
    if len(rows) == 1:
        raise BuildError(f"{where(number)}: no channel follows the header")

    channels, seen, roles = [], {}, {}
    for number, line in rows[1:]:
        values = [value.strip() for value in line.split(",")]
        if len(values) != len(HEADER):
            raise BuildError(f"{where(number)}: {len(values)} fields where the header has {len(HEADER)}, "
                             f"in {line.strip()!r}")
        kind, *names = values
        if kind not in KINDS:
            raise BuildError(f"{where(number)}: unknown channel kind {kind!r}, not one of {', '.join(KINDS)}")
        ports = []
        for column, wanted, written in zip(HEADER[1:], KINDS[kind], names):
            if not wanted:
                if written:
                    raise BuildError(f"{where(number)}: the {kind} channel has no {column} port, but {written!r} is given")
                ports.append(None)
                continue
            match = PORT.fullmatch(written)
            if not written:
                raise BuildError(f"{where(number)}: the {kind} channel needs its {column} port")
            if not match or match["base"] in RESERVED:
                raise BuildError(f"{where(number)}: cannot read {written!r} as a port name")
            port = Port(match["base"], None if match["bit"] is None else int(match["bit"]), number)
            if port.name in seen:
                raise BuildError(f"{where(number)}: port {port.name} is named again, first on line {seen[port.name]}")
            seen[port.name] = number
            role = (kind, column)
            first = roles.setdefault(port.base, (role, port.bit is None, number))
            if first[0] != role or first[1] != (port.bit is None):
                raise BuildError(f"{where(number)}: {port.name} takes another role or form than "
                                 f"{port.base} on line {first[2]}")
            ports.append(port)
        channels.append(Channel(kind, *ports, number))

    padlist = PadList(path, name, channels)
    for kind in ("tie_hi", "tie_lo"):
        extra = padlist.of(kind)[1:]
        if extra:
            raise BuildError(f"{where(extra[0].line)}: a second {kind} channel, and the strip has one bw_tiehilo")
    if not padlist.of("input") and not padlist.of("output"):
        raise BuildError(f"{where(rows[-1][0])}: the list has no input or output channel")
    clamps = padlist.of("clamp_hv")
    if not clamps:
        raise BuildError(f"{where(rows[-1][0])}: the list has no clamp_hv channel, and every strip has its "
                         f"3.3 V section")
    if len(clamps) > HV_LIMIT:
        raise BuildError(f"{where(clamps[HV_LIMIT].line)}: clamp_hv number {HV_LIMIT + 1}, and the 3.3 V "
                         f"section holds at most {HV_LIMIT}")

    # buses: every bit from the lowest to the highest
    for channel in channels:
        for port in (channel.pad, channel.core):
            if port is not None and port.bit is not None:
                padlist.buses.setdefault(port.base, []).append(port)
    for base, bits in padlist.buses.items():
        indices = sorted(port.bit for port in bits)
        holes = sorted(set(range(indices[0], indices[-1] + 1)) - set(indices))
        if holes:
            raise BuildError(f"{where(bits[0].line)}: bus {base} has no bit {holes[0]} between "
                             f"{indices[0]} and {indices[-1]}")
    return padlist


# Netlist

def ports_of(padlist, kind, column):
    """Port bases of one role, each once, in the order of first mention."""
    bases = []
    for channel in padlist.of(kind):
        port = getattr(channel, column)
        if port.base not in bases:
            bases.append(port.base)
    return bases


def declaration(padlist, base):
    bits = padlist.buses.get(base)
    if bits is None:
        return ""
    indices = [port.bit for port in bits]
    return f"[{max(indices)}:{min(indices)}] "


def command(padlist):
    return f"python3 -m bulwarc strip {padlist.source}"


def verilog(padlist):
    inputs, outputs = padlist.of("input"), padlist.of("output")
    header = [base for kind, column, _, _ in ROLES for base in ports_of(padlist, kind, column)]
    lines = [f"// {padlist.name}: generated by bulwarc ({command(padlist)}) from its pad list; do not edit", "",
             f"module {padlist.name} ({', '.join(header)});"]
    for kind, column, direction, _ in ROLES:
        for base in ports_of(padlist, kind, column):
            lines.append(f"  {direction:<6} {declaration(padlist, base)}{base};")
    lines.append("")
    if inputs:
        lines.append(f"  wire [{len(inputs) - 1}:0] in_protected;")
    if outputs:
        lines.append(f"  wire [{len(outputs) - 1}:0] out_inverted;")

    if inputs:
        lines += ["", "  // pad to core: secondary protection, then a buffer"]
        for index, channel in enumerate(inputs):
            lines.append(f"  bw_esd_sec in_esd_{index} (.PAD({channel.pad.name}), .CORE(in_protected[{index}]));")
            lines.append(f"  bw_buf_8 in_buf_{index} (.A(in_protected[{index}]), .X({channel.core.name}));")
    if outputs:
        lines += ["", "  // core to pad: an antenna diode on the long route from the core, then two inverters"]
        for index, channel in enumerate(outputs):
            lines.append(f"  bw_antenna out_ant_{index} (.A({channel.core.name}));")
            lines.append(f"  bw_inv_8 out_inv_a_{index} (.A({channel.core.name}), .Y(out_inverted[{index}]));")
            lines.append(f"  bw_inv_8 out_inv_b_{index} (.A(out_inverted[{index}]), .Y({channel.pad.name}));")

    lines += ["", "  // rail clamps of VDD, one at each end of the 1.2 V rows (block/tapcell.tcl places them)",
              "  bw_clamp_rc vdd_clamp_0 ();", "  bw_clamp_rc vdd_clamp_1 ();",
              "", "  // rail clamps of VDDH, in the 3.3 V domain (domain.tcl)"]
    lines += [f"  bw_clamp_gghv vddh_clamp_{index} ();" for index in range(len(padlist.of("clamp_hv")))]

    ties = {kind: padlist.of(kind) for kind in ("tie_hi", "tie_lo")}
    if ties["tie_hi"] or ties["tie_lo"]:
        pins = [f".{pin}({ties[kind][0].core.name})" if ties[kind] else f".{pin}()"
                for kind, pin in (("tie_hi", "HI"), ("tie_lo", "LO"))]
        lines += ["", "  // constant levels", f"  bw_tiehilo tie ({', '.join(pins)});"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instances(padlist):
    """(instance, runs on VDDH) in the netlist's order."""
    names = []
    for index in range(len(padlist.of("input"))):
        names += [f"in_esd_{index}", f"in_buf_{index}"]
    for index in range(len(padlist.of("output"))):
        names += [f"out_ant_{index}", f"out_inv_a_{index}", f"out_inv_b_{index}"]
    names += ["vdd_clamp_0", "vdd_clamp_1"]
    high = [f"vddh_clamp_{index}" for index in range(len(padlist.of("clamp_hv")))]
    names += high
    if padlist.of("tie_hi") or padlist.of("tie_lo"):
        names.append("tie")
    return [(name, name in high) for name in names]


def supplies(padlist):
    lines = [f"# generated by bulwarc ({command(padlist)}) from its pad list; do not edit", "instance,VDD,VSS"]
    lines += [f"{name},{'VDDH' if high else 'VDD'},VSS" for name, high in instances(padlist)]
    lines += ["# taps, railbreaks and fill, by the voltage domain that holds them (CORE outside every other)",
              "domain:CORE,VDD,VSS", "domain:HV,VDDH,VSS"]
    return "\n".join(lines) + "\n"


def domain(padlist, plan):
    # Lines 3 to 12 keep their places, since the planted faults of bw_strip patch them.
    high = [name for name, is_high in instances(padlist) if is_high]
    lines = [f"# generated by bulwarc ({command(padlist)}) from its pad list; do not edit",
             f"# The 3.3 V section of {padlist.name}: a voltage domain at the right end of whole row pairs, on VDDH",
             "set domain_name HV", "set domain_power VDDH", "set domain_ground VSS", "",
             "# rows counted from the bottom of the core, and the domain's width in sites from the core's right edge",
             f"set domain_rows {{{' '.join(str(row) for row in HV_ROWS)}}}", f"set domain_sites {plan.domain_sites}",
             "", f"# the instances of {padlist.name}.v that stand in the domain",
             f"set domain_instances {{{' '.join(high)}}}"]
    return "\n".join(lines) + "\n"


def port_table(padlist):
    sides = {"pad": [], "core": []}
    for kind, column, _, edge in ROLES:
        for base in ports_of(padlist, kind, column):
            sides[edge].append(f"{base}[*]" if base in padlist.buses else base)
    lines = [f"# generated by bulwarc ({command(padlist)}) from its pad list; do not edit",
             "# ports on the pad side (bottom edge) and on the core side (top edge)",
             f"set pad_ports {{{' '.join(sides['pad'])}}}", f"set core_ports {{{' '.join(sides['core'])}}}"]
    return "\n".join(lines) + "\n"


# Floorplan

def sizes(lef_dir=LEF_DIR):
    """{cell: (width, height)} in um from the LEFs, the site under its own name."""
    found = {}
    for lef in sorted(Path(lef_dir).glob("*.lef")):
        for match in re.finditer(r"^\s*(?:MACRO|SITE)\s+(\S+).*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                                 lef.read_text(), re.MULTILINE | re.DOTALL):
            found[match[1]] = (float(match[2]), float(match[3]))
    return found


@dataclass
class Plan:
    rows: int
    row_sites: int
    domain_sites: int
    site: tuple
    filled: float

    def die(self):
        width = (self.row_sites + 2 * EDGE_SITES) * self.site[0]
        return 0.0, 0.0, width, (self.rows + 2) * self.site[1]

    def core(self):
        x0, y0 = EDGE_SITES * self.site[0], self.site[1]
        return x0, y0, x0 + self.row_sites * self.site[0], y0 + self.rows * self.site[1]


def plan(padlist, lef_dir=LEF_DIR, table=None):
    table = table or rule_table.load()
    cells = sizes(lef_dir)
    site_name = table.tpl("site")
    needed = [site_name, "bw_esd_sec", "bw_buf_8", "bw_antenna", "bw_inv_8", "bw_tiehilo", "bw_clamp_rc",
              "bw_clamp_gghv", "bw_tap", "bw_railbreak"]
    missing = [name for name in needed if name not in cells]
    if missing:
        raise BuildError(f"{shown(lef_dir)}: no LEF gives the size of {', '.join(missing)}")
    site = cells[site_name]
    wide = {name: round(width / site[0]) for name, (width, _) in cells.items()}

    per_row = math.ceil(len(padlist.of("clamp_hv")) / len(HV_ROWS))
    domain_sites = wide["bw_railbreak"] + per_row * wide["bw_clamp_gghv"] + wide["bw_tap"] + HV_SPARE_SITES
    gap = math.ceil(table["NW.b1"] / site[0] - 1e-9)
    if domain_sites + gap + wide["bw_tap"] + wide["bw_railbreak"] + wide["bw_esd_sec"] > ROW_SITES:
        raise BuildError(f"{padlist.source}: the 3.3 V section of {domain_sites} sites leaves too short a 1.2 V row")

    low = (len(padlist.of("input")) * (wide["bw_esd_sec"] + wide["bw_buf_8"])
           + len(padlist.of("output")) * (wide["bw_antenna"] + 2 * wide["bw_inv_8"])
           + 2 * wide["bw_clamp_rc"] + (wide["bw_tiehilo"] if padlist.of("tie_hi") or padlist.of("tie_lo") else 0))
    rows = LEAST_ROWS
    while True:
        free = rows * ROW_SITES - len(HV_ROWS) * (domain_sites + gap) - rows * (wide["bw_tap"] + wide["bw_railbreak"])
        if low <= FILLED * free:
            return Plan(rows, ROW_SITES, domain_sites, site, low / free)
        rows += 2


def microns(values):
    return " ".join(f"{value:.2f}".rstrip("0").rstrip(".") for value in values)


def config(padlist, plan, out):
    home = os.path.relpath(ROOT, Path(out).resolve())
    lines = [
        f"# {padlist.name}: generated by bulwarc ({command(padlist)}) from its pad list; do not edit",
        "",
        f"BULWARC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))){home})",
        "STRIP_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
        "",
        f"export DESIGN_NAME = {padlist.name}",
        "export PLATFORM = ihp-sg13g2",
        "export PLATFORM_DIR = $(BULWARC_HOME)/build/platform",
        "export WORK_HOME = $(STRIP_HOME)",
        "export BULWARC_TABLES = $(STRIP_HOME)",
        "",
        f"export VERILOG_FILES = $(STRIP_HOME)/{padlist.name}.v",
        "export SYNTH_NETLIST_FILES = $(VERILOG_FILES)",
        f"export SDC_FILE = $(STRIP_HOME)/{padlist.name}.sdc",
        "",
        "# the settings of bw_strip (block/config.mk), which doc/strip.md gives reasons for",
        "export DONT_USE_CELLS = bw_esd_sec bw_tiehilo",
        "export DONT_BUFFER_PORTS = 1",
        "export PRE_FLOORPLAN_TCL = $(BULWARC_HOME)/block/dont_touch.tcl",
        "export SKIP_REPAIR_TIE_FANOUT = 1",
        "export SKIP_ANTENNA_REPAIR = 1",
        "export SKIP_ANTENNA_REPAIR_PRE_GRT = 1",
        "export SKIP_ANTENNA_REPAIR_POST_DRT = 1",
        "",
        f"# {plan.rows} rows of {plan.row_sites} sites, the 1.2 V cells on {plan.filled:.0%} of the 1.2 V sites",
        f"export DIE_AREA = {microns(plan.die())}",
        f"export CORE_AREA = {microns(plan.core())}",
        "export POST_FLOORPLAN_TCL = $(BULWARC_HOME)/block/floorplan.tcl",
        "export IO_CONSTRAINTS = $(BULWARC_HOME)/block/io.tcl",
        "export TAPCELL_TCL = $(BULWARC_HOME)/block/tapcell.tcl",
        "export PDN_TCL = $(BULWARC_HOME)/block/pdn.tcl",
        "",
        "export PLACE_DENSITY = 0.60",
        "export FILL_CELLS = bw_fill",
        "export OR_SEED = 42",
        "export NUM_CORES := $(shell cores=$${JOBS:-$$(nproc)}; echo $$(( cores > 1 ? cores / 2 : 1 )))",
    ]
    return "\n".join(lines) + "\n"


def sdc(padlist):
    return "\n".join([
        f"# {padlist.name}: generated by bulwarc ({command(padlist)}); no clock of its own, so its paths are "
        "timed against a virtual one",
        f"current_design {padlist.name}", "",
        "create_clock -name strip_clock -period 5.0",
        "set_input_delay 1.0 -clock strip_clock [all_inputs]",
        "set_output_delay 1.0 -clock strip_clock [all_outputs]"]) + "\n"


def tables(padlist, plan):
    """{file name: text} of the files that block/ holds for bw_strip."""
    return {f"{padlist.name}.v": verilog(padlist), "supplies.csv": supplies(padlist),
            "domain.tcl": domain(padlist, plan), "ports.tcl": port_table(padlist)}


def write(path, out=None, lef_dir=LEF_DIR):
    """Writes the strip's files into out (build/strips/NAME unless given); returns their paths."""
    padlist = read(path)
    out = Path(out) if out else RUNS / padlist.name
    if out.resolve() == FIXED_RUN.resolve():
        raise BuildError(f"{shown(out)} is bw_strip's own run folder, which make empties")
    layout = plan(padlist, lef_dir)
    files = tables(padlist, layout)
    files["config.mk"] = config(padlist, layout, out)
    files[f"{padlist.name}.sdc"] = sdc(padlist)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in files.items():
        (out / name).write_text(text)
        written.append(out / name)
    return written
