"""Cell kinds: one module a kind under bulwarc/kinds, each with a KIND that the rest of the build reads."""

import importlib
import pkgutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, BuildError


@dataclass(frozen=True)
class Timing:
    """How a kind's arcs are characterised: the load axis of its index, with the kit's own slews."""

    grid: str                       # Liberty template suffix, as "7x7" in delay_7x7
    settle_per_farad: float         # seconds of settling window added per farad of load
    supply_charges_load: bool       # when true, rise_power is less C_load * VDD^2
    loads: tuple = None             # farads; None takes the kit's own loads


@dataclass(frozen=True)
class Kind:
    name: str
    draw: object = None             # draw(drawing, spec, parts) inside the template
    places: tuple = ()              # kit devices that Magic generates for draw
    solid: bool = False             # rings drawn as solid tap
    lef_class: str = "CORE"
    timing: Timing = None           # None: area and power pins only
    extracted: bool = False         # netlist from signoff extract, for characterisation or benches
    liberty: str = None             # "load": input capacitance and leakage by state, no arcs; "leakage": leakage alone
    supply: str = ""                # corner parameter that VDD stands at (vddh), in place of the corner's vdd
    template: type = None           # a Template of the kind's own; None takes the row template

    @property
    def endcap(self):
        """Whether the kind closes a row end, with its short side to the left as drawn."""
        return self.lef_class.startswith("ENDCAP")


# Liberty views besides the timed one (a kind with timing) and the physical one (None)
LIBERTY_VIEWS = (None, "load", "leakage")


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _modules():
    for found in sorted(pkgutil.iter_modules(__path__), key=lambda module: module.name):
        yield importlib.import_module(f"{__name__}.{found.name}")


def table(modules=None):
    """{kind name: Kind} over the kind modules; a module without KIND or a kind drawn twice stops."""
    kinds, owners = {}, {}
    for module in _modules() if modules is None else modules:
        where = _shown(getattr(module, "__file__", None) or module.__name__)
        kind = getattr(module, "KIND", None)
        if not isinstance(kind, Kind):
            raise BuildError(f"{where}: no KIND of the kind table")
        if kind.liberty not in LIBERTY_VIEWS:
            raise BuildError(f"{where}: Liberty view {kind.liberty!r} is not one of {', '.join(map(str, LIBERTY_VIEWS))}")
        if kind.liberty is not None and kind.timing is not None:
            raise BuildError(f"{where}: a kind with timing has arcs and cannot take the {kind.liberty} view")
        if kind.name in kinds:
            raise BuildError(f"{where}: kind {kind.name} is already drawn by {owners[kind.name]}")
        kinds[kind.name] = kind
        owners[kind.name] = where
    return kinds


def names():
    return tuple(table())


def of(spec, modules=None):
    """The kind of one spec; an unknown kind, or a fault of the table, stops with the spec file."""
    try:
        kinds = table(modules)
    except BuildError as error:
        raise BuildError(f"{_shown(spec.path)}: {error}") from None
    if spec.kind not in kinds:
        raise BuildError(f"{_shown(spec.path)}: kind {spec.kind!r} has no module under bulwarc/kinds "
                         f"({', '.join(kinds)})")
    return kinds[spec.kind]
