"""Strip netlist: the routed bw_strip held to bw_strip.v and the supply table."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import ROOT, BuildError
from ..libfile import shown
from . import openroad

NETLIST = ROOT / "block" / "bw_strip.v"
SUPPLIES = ROOT / "block" / "supplies.csv"
ADDED = ("bw_tap", "bw_railbreak", "bw_fill")
SUPPLY_TYPES = ("POWER", "GROUND")
SCRIPT = Path(__file__).with_name("strip_openroad.py")

# Taps, railbreaks and fill take the nets of the voltage domain they stand in, which the table gives in
# rows such as domain:HV. Cells outside every domain stand in OpenROAD's core domain.
DOMAIN = "domain:"
CORE = "CORE"
# endpoints named in one fault line before the rest are counted
LISTED = 4


# Verilog

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<directive>`timescale[^\n]*)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<mark>[()\[\]:;,.])
  | (?P<other>/\*|\S)
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output", "inout")

# Verilog words that begin a statement outside the subset, named in the error rather than read as a master
OUTSIDE = {"assign", "reg", "tri", "wand", "wor", "supply0", "supply1", "parameter", "localparam", "defparam",
           "always", "initial", "generate", "genvar", "function", "task", "specify", "integer", "logic",
           "primitive", "module"}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Instance:
    name: str
    master: str
    pins: dict


@dataclass
class Netlist:
    path: Path
    module: str
    ports: dict
    nets: dict
    instances: dict

    @property
    def source(self):
        return self.path.name

    def bits(self, name):
        return bits(name, self.nets[name])


def bits(name, span):
    if span is None:
        return [name]
    first, last = span
    step = -1 if first > last else 1
    return [f"{name}[{index}]" for index in range(first, last + step, step)]


def tokens(path, text):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.group() == "/*":
            raise BuildError(f"{shown(path)}:{line}: comment is not closed")
        if match.lastgroup in ("name", "number", "mark", "other"):
            found.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, path, text):
        self.path = path
        self.tokens = tokens(path, text)
        self.position = 0

    def fail(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise BuildError(f"{shown(self.path)}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, kind=None, text=None, wanted=None):
        token = self.peek()
        if token is None or (kind and token.kind != kind) or (text and token.text != text):
            found = "the end of the file" if token is None else repr(token.text)
            self.fail(f"expected {wanted or repr(text) or kind}, found {found}", token)
        self.position += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.kind in ("name", "mark") and token.text == text

    def name(self, wanted="a name"):
        return self.take("name", wanted=wanted).text

    def number(self):
        return int(self.take("number", wanted="a number").text)

    def span(self):
        if not self.at("["):
            return None
        self.take(text="[")
        first = self.number()
        self.take(text=":")
        last = self.number()
        self.take(text="]")
        return first, last

    # module

    def read(self):
        if not self.tokens:
            self.fail("holds no module")
        self.take(text="module")
        module = self.name("the module's name")
        self.ports, self.nets, self.directions = {}, {}, {}
        self.header = []
        ansi = False
        if self.at("("):
            self.take(text="(")
            ansi = self.peek() is not None and self.peek().text in DIRECTIONS
            if ansi:
                self.ansi_ports()
            elif not self.at(")"):
                self.header.append(self.name("a port name"))
                while self.at(","):
                    self.take(text=",")
                    self.header.append(self.name("a port name"))
            self.take(text=")")
        self.take(text=";")
        if len(set(self.header)) != len(self.header):
            self.fail(f"module {module} names a port twice")

        self.instances = {}
        while not self.at("endmodule"):
            token = self.peek()
            if token is None:
                self.fail(f"module {module} has no endmodule")
            if token.text in DIRECTIONS:
                if ansi:
                    self.fail("a port is declared in the body of a module whose header declares its ports")
                self.port_declaration()
            elif token.text == "wire":
                self.wire_declaration()
            elif token.kind == "name" and token.text not in OUTSIDE:
                self.instance()
            elif token.kind != "name":
                self.fail(f"cannot read {token.text!r}")
            else:
                self.fail(f"{token.text!r} is outside the structural subset that the strip check reads")
        self.take(text="endmodule")
        if self.peek() is not None:
            self.fail("holds more than one module, or text after endmodule")

        for port in self.header:
            if port not in self.directions:
                self.fail(f"port {port} has no direction")
        ports = {}
        for port in self.header:
            for bit in bits(port, self.nets[port]):
                ports[bit] = self.directions[port]
        return Netlist(self.path, module, ports, self.nets, self.instances)

    def ansi_ports(self):
        while True:
            direction = self.take(wanted="input, output or inout").text
            if direction not in DIRECTIONS:
                self.fail(f"expected input, output or inout, found {direction!r}")
            if self.at("wire"):
                self.take(text="wire")
            span = self.span()
            while True:
                port = self.name("a port name")
                self.declare(port, span)
                self.header.append(port)
                self.directions[port] = direction
                if not self.at(","):
                    return
                self.take(text=",")
                if self.peek() is not None and self.peek().text in DIRECTIONS:
                    break

    def port_declaration(self):
        direction = self.take().text
        if self.at("wire"):
            self.take(text="wire")
        span = self.span()
        for port in self.names():
            if port not in self.header:
                self.fail(f"{port} is declared {direction} but is not in the module's port list")
            if port in self.directions:
                self.fail(f"port {port} is declared twice")
            self.directions[port] = direction
            self.declare(port, span)

    def wire_declaration(self):
        self.take(text="wire")
        span = self.span()
        for name in self.names():
            if name in self.nets and not (name in self.directions and self.nets[name] == span):
                self.fail(f"net {name} is declared twice")
            self.nets[name] = span

    def names(self):
        found = [self.name()]
        while self.at(","):
            self.take(text=",")
            found.append(self.name())
        self.take(text=";")
        return found

    def declare(self, name, span):
        if name in self.nets:
            self.fail(f"net {name} is declared twice")
        self.nets[name] = span

    def instance(self):
        start = self.peek()
        master = self.name()
        name = self.name("an instance name")
        if name in self.instances:
            self.fail(f"instance {name} is declared twice", start)
        if not self.at("("):
            self.fail(f"instance {name} must be followed by its connections in parentheses")
        self.take(text="(")
        pins = {}
        while not self.at(")"):
            if not self.at("."):
                self.fail(f"instance {name}: only named connections (.PIN(net)) are read")
            self.take(text=".")
            pin = self.name("a pin name")
            if pin in pins:
                self.fail(f"instance {name} connects pin {pin} twice")
            self.take(text="(")
            pins[pin] = None if self.at(")") else self.net_bit(name, pin)
            self.take(text=")")
            if not self.at(")"):
                self.take(text=",")
                if self.at(")"):
                    self.fail(f"instance {name} ends its connections with a comma")
        self.take(text=")")
        self.take(text=";")
        self.instances[name] = Instance(name, master, pins)

    def net_bit(self, instance, pin):
        token = self.peek()
        net = self.name(f"a net for {instance}/{pin}")
        if net not in self.nets:
            self.fail(f"{instance}/{pin}: net {net} is not declared", token)
        span = self.nets[net]
        if not self.at("["):
            if span is not None:
                self.fail(f"{instance}/{pin}: {net} is a bus of {len(bits(net, span))} bits and the pin takes one",
                          token)
            return net
        self.take(text="[")
        index = self.number()
        self.take(text="]")
        if span is None:
            self.fail(f"{instance}/{pin}: {net} is not a bus", token)
        if not min(span) <= index <= max(span):
            self.fail(f"{instance}/{pin}: {net}[{index}] is outside {net}[{span[0]}:{span[1]}]", token)
        return f"{net}[{index}]"


def missing(path):
    if not path.exists():
        raise BuildError(f"{shown(path)}: no such file")
    if not path.is_file():
        raise BuildError(f"{shown(path)}: not a file")


def read_netlist(path):
    path = Path(path)
    missing(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{shown(path)}: cannot be read ({error})") from None
    return Reader(path, text).read()


# Supply table

SUPPLY_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


@dataclass
class Supplies:
    path: Path
    pins: list
    nets: dict
    domains: dict = field(default_factory=dict)

    @property
    def source(self):
        return shown(self.path)


def read_supplies(path, netlist):
    path = Path(path)
    missing(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{shown(path)}: cannot be read ({error})") from None
    rows = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise BuildError(f"{shown(path)}: holds no header")

    def fields(number, line):
        values = [value.strip() for value in line.split(",")]
        for index, value in enumerate(values):
            name = value.removeprefix(DOMAIN) if index == 0 else value
            if not SUPPLY_NAME.fullmatch(name):
                raise BuildError(f"{shown(path)}:{number}: cannot read {value!r} in {line.strip()!r}")
        return values

    number, line = rows[0]
    header = fields(number, line)
    if header[0] != "instance" or len(header) < 2 or len(set(header)) != len(header):
        raise BuildError(f"{shown(path)}:{number}: the header must be instance followed by the supply pins, "
                         f"as in instance,VDD,VSS, not {line.strip()!r}")
    pins = header[1:]

    nets, domains = {}, {}
    for number, line in rows[1:]:
        values = fields(number, line)
        if len(values) != len(header):
            raise BuildError(f"{shown(path)}:{number}: {len(values)} fields where the header has {len(header)}")
        name = values[0]
        if name.startswith(DOMAIN):
            domain = name.removeprefix(DOMAIN)
            if domain in domains:
                raise BuildError(f"{shown(path)}:{number}: domain {domain} is listed twice")
            domains[domain] = dict(zip(pins, values[1:]))
            continue
        if name in nets:
            raise BuildError(f"{shown(path)}:{number}: instance {name} is listed twice")
        if name not in netlist.instances:
            raise BuildError(f"{shown(path)}:{number}: instance {name} is not in {netlist.source}")
        nets[name] = dict(zip(pins, values[1:]))

    unlisted = [name for name in netlist.instances if name not in nets]
    if unlisted:
        raise BuildError(f"{shown(path)}: no entry for {listing(unlisted)} of {netlist.source}")
    return Supplies(path, pins, nets, domains)


# The routed block

def read_block(odb):
    """{"block", "masters", "instances", "ports"} of the odb, read by OpenROAD."""
    return openroad.read_database(SCRIPT, odb, "BULWARC_STRIP_JOB", "the routed block cannot be read")


# Comparison

@dataclass
class Result:
    block: str
    netlist: Netlist
    faults: list = field(default_factory=list)
    added: dict = field(default_factory=dict)
    supply_ports: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def summary(self):
        counts = [f"{self.added.get(master, 0)} {master}" for master in ADDED]
        added = f"{', '.join(counts[:-1])} and {counts[-1]}"
        faults = f"{len(self.faults)} fault" + ("" if len(self.faults) == 1 else "s")
        verdict = "pass" if self.passed else "FAIL"
        supply = f"supply ports {', '.join(self.supply_ports)}" if self.supply_ports else "no supply ports"
        return (f"{self.block}: {len(self.netlist.instances)} instances of {self.netlist.source}, "
                f"{added} added, {supply}, {faults}, {verdict}")


def listing(names):
    names = list(names)
    shown_names = ", ".join(names[:LISTED])
    return shown_names if len(names) <= LISTED else f"{shown_names} and {len(names) - LISTED} more"


def named(endpoint):
    instance, pin = endpoint
    return f"port {pin}" if instance is None else f"{instance}/{pin}"


def placed(net):
    return "unconnected" if net is None else f"on {net}"


@dataclass
class Group:
    """The endpoints that bw_strip.v joins by one net, or one pin that it leaves unconnected."""
    net: str
    endpoints: list
    order: int
    judged: list = field(default_factory=list)
    routed: str = None
    held: int = 0


def compare(netlist, supplies, block):
    result = Result(block["block"], netlist)
    faults = result.faults
    source, table = netlist.source, supplies.source
    instances, masters, ports = block["instances"], block["masters"], block["ports"]

    if block["block"] != netlist.module:
        faults.append(f"the block is {block['block']}, {source} makes {netlist.module}")

    # instances and their masters
    judged = {}
    for name, instance in netlist.instances.items():
        found = instances.get(name)
        if found is None:
            faults.append(f"instance {name} is missing")
        elif found["master"] != instance.master:
            faults.append(f"instance {name} is {found['master']}, {source} says {instance.master}")
        else:
            judged[name] = masters[found["master"]]

    # supply pins
    no_column = set()
    for name in netlist.instances:
        found = instances.get(name)
        if found is None:
            continue
        terminals = masters[found["master"]]
        for pin, (kind, _) in terminals.items():
            if kind not in SUPPLY_TYPES:
                continue
            wanted = supplies.nets[name].get(pin)
            if wanted is None:
                no_column.add(pin)
            elif found["pins"].get(pin) != wanted:
                faults.append(f"{name}/{pin} is {placed(found['pins'].get(pin))}, {table} says {wanted}")
        for pin, wanted in supplies.nets[name].items():
            if terminals.get(pin, ("", ""))[0] not in SUPPLY_TYPES:
                faults.append(f"{name} has no supply pin {pin}, {table} puts one on {wanted}")
        wired = netlist.instances[name].pins
        if name in judged:
            for pin, net in wired.items():
                if pin in judged[name] and judged[name][pin][0] in SUPPLY_TYPES and net is not None \
                        and supplies.nets[name].get(pin) not in (None, net):
                    faults.append(f"{source} puts {name}/{pin} on {net}, {table} says {supplies.nets[name][pin]}")

    # taps, railbreaks and fill, and anything else the flow added
    domains = block.get("domains", {})
    for domain in supplies.domains:
        if domain != CORE and domain not in domains:
            faults.append(f"{table} gives domain {domain}, which the block does not have")
    unjudged = set()
    for name, found in instances.items():
        if name in netlist.instances:
            continue
        master = found["master"]
        if master not in ADDED:
            faults.append(f"added instance {name} ({master})")
            continue
        result.added[master] = result.added.get(master, 0) + 1
        domain, fault = domain_of(name, found, domains)
        if fault:
            faults.append(fault)
            continue
        wanted = supplies.domains.get(domain)
        if wanted is None:
            unjudged.add(domain)
            continue
        for pin, (kind, _) in masters[master].items():
            if kind not in SUPPLY_TYPES:
                continue
            if pin not in supplies.pins:
                no_column.add(pin)
            elif found["pins"].get(pin) != wanted[pin]:
                faults.append(f"{name}/{pin} is {placed(found['pins'].get(pin))}, "
                              f"{table} puts the cells of domain {domain} on {wanted[pin]}")
    faults.extend(f"domain {domain} has no row {DOMAIN}{domain} in {table}" for domain in sorted(unjudged))
    faults.extend(f"supply pin {pin} has no column in {table}" for pin in sorted(no_column))

    # ports
    for port, direction in netlist.ports.items():
        found = ports.get(port)
        if found is None:
            faults.append(f"port {port} is missing")
        elif found["direction"].lower() != direction:
            faults.append(f"port {port} is {found['direction'].lower()}, {source} says {direction}")

    # The power grid adds the supply ports, which bw_strip.v leaves out.
    supply_nets = {net for nets in [*supplies.nets.values(), *supplies.domains.values()] for net in nets.values()}
    for port, found in ports.items():
        if port in netlist.ports:
            continue
        if found["type"] in SUPPLY_TYPES and found["net"] == port and port in supply_nets:
            result.supply_ports.append(port)
        else:
            faults.append(f"added port {port}")
    # every supply net of the table reaches the block's edge, or the macro cannot be fed
    faults.extend(f"supply net {net} of {table} has no port" for net in sorted(supply_nets - set(result.supply_ports)))

    # pins that the master lacks
    for name, terminals in judged.items():
        for pin, net in netlist.instances[name].pins.items():
            if pin not in terminals:
                faults.append(f"{name} has no pin {pin}, {source} connects it to {net or 'nothing'}")

    faults.extend(signal_faults(netlist, block, judged))
    return result


def domain_of(name, found, domains):
    """(domain, fault) of a placed cell: the domain whose region holds it whole, or CORE outside them all."""
    box = found.get("box")
    if box is None:
        return None, f"{name} ({found['master']}) is not placed, so its domain is unknown"
    x0, y0, x1, y1 = box
    for domain, regions in sorted(domains.items()):
        for rx0, ry0, rx1, ry1 in regions:
            if rx0 <= x0 and x1 <= rx1 and ry0 <= y0 and y1 <= ry1:
                return domain, None
        for rx0, ry0, rx1, ry1 in regions:
            if x0 < rx1 and rx0 < x1 and y0 < ry1 and ry0 < y1:
                return None, f"{name} ({found['master']}) stands across the edge of domain {domain}"
    return CORE, None


def signal_faults(netlist, block, judged):
    """Every signal endpoint that is not on the routed net that stands for its net in bw_strip.v.

    The flow may rename nets, so a routed net is matched by the endpoints it holds and its name only breaks
    a tie. An expected net stands on the routed net that holds most of its endpoints, and when two expected
    nets stand on one routed net, the one holding more of it keeps it."""
    source = netlist.source
    instances, ports = block["instances"], block["ports"]

    def location(endpoint):
        instance, pin = endpoint
        if instance is None:
            return ports[pin]["net"]
        return instances[instance]["pins"].get(pin)

    def is_judged(endpoint):
        instance, pin = endpoint
        if instance is None:
            return pin in ports
        terminals = judged.get(instance)
        return terminals is not None and pin in terminals and terminals[pin][0] not in SUPPLY_TYPES

    def preference(endpoint):
        instance, pin = endpoint
        if instance is None:
            return 0
        return 1 if judged[instance][pin][1] == "OUTPUT" else 2

    # expected nets, then the pins left unconnected
    members = {bit: [] for name in netlist.nets for bit in netlist.bits(name)}
    for port in netlist.ports:
        members[port].append((None, port))
    for name, instance in netlist.instances.items():
        for pin, net in instance.pins.items():
            if net is not None and not (name in judged and judged[name].get(pin, ("", ""))[0] in SUPPLY_TYPES):
                members[net].append((name, pin))
    groups = [Group(net, endpoints, order) for order, (net, endpoints) in enumerate(members.items())]
    for name, terminals in judged.items():
        wired = netlist.instances[name].pins
        for pin, (kind, _) in terminals.items():
            if kind not in SUPPLY_TYPES and wired.get(pin) is None:
                groups.append(Group(None, [(name, pin)], len(groups)))

    # the routed net of each group
    for group in groups:
        group.judged = sorted((endpoint for endpoint in group.endpoints if is_judged(endpoint)), key=preference)
        held = {}
        for endpoint in group.judged:
            net = location(endpoint)
            if net is not None:
                held[net] = held.get(net, 0) + 1
        if held:
            group.routed = max(held, key=lambda net: (held[net], net == group.net))
            group.held = held[group.routed]

    # one group per routed net
    claims = {}
    for group in groups:
        if group.routed is not None:
            claims.setdefault(group.routed, []).append(group)
    for net, claimants in claims.items():
        keeper = max(claimants, key=lambda group: (group.held, group.net == net,
                                                   any(instance is None for instance, _ in group.endpoints),
                                                   -group.order))
        for group in claimants:
            if group is not keeper:
                group.routed = None

    faults = []
    for group in groups:
        for endpoint in group.judged:
            net = location(endpoint)
            if net == group.routed and (net is not None or len(group.endpoints) == 1):
                continue
            others = [named(other) for other in group.endpoints if other != endpoint]
            if group.net is None:
                wanted = f"{source} leaves it unconnected"
            elif others:
                wanted = f"{source} joins it to {listing(others)} (net {group.net})"
            else:
                wanted = f"{source} joins nothing else to it (net {group.net})"
            faults.append(f"{named(endpoint)} is {placed(net)}, {wanted}")
    return faults


# Command line

def run(odb, netlist_path=NETLIST, supplies_path=SUPPLIES):
    netlist = read_netlist(netlist_path)
    supplies = read_supplies(supplies_path, netlist)
    block = read_block(odb)
    return compare(netlist, supplies, block)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.checks.strip",
                                     description="the routed strip against bw_strip.v and the supply table")
    parser.add_argument("odb", help="the routed block, or the odb of an earlier flow stage")
    parser.add_argument("--netlist", default=NETLIST, help="structural Verilog of the strip")
    parser.add_argument("--supplies", default=SUPPLIES, help="supply net of each instance's supply pins")
    args = parser.parse_args(argv)
    try:
        result = run(args.odb, args.netlist, args.supplies)
    except BuildError as error:
        print(f"strip: {error}", file=sys.stderr)
        return 1
    for fault in result.faults:
        print(fault)
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
