"""The kit's cells of the kit comparison on our own bench: signoff extracts them from the kit's layout, and
bulwarc.characterise runs its own decks on them into build/kitbench/kitbench_CORNER.lib, which is never committed."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, BuildError, characterise, kitcompare, libfile
from . import spec as cell_spec
from .kitcheck import pdk_root

CONFIG = ROOT / "signoff" / "kitcells.toml"
EXTRACTED = characterise.EXTRACTED
OUT = ROOT / "build" / "kitbench"
LIBRARY = "kitbench"
COMMAND = "python3 -m bulwarc.kitbench"

STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_CDL = STDCELL / "cdl" / "sg13g2_stdcell.cdl"

SUPPLIES = (cell_spec.Pin("VDD", "inout", "power"), cell_spec.Pin("VSS", "inout", "ground"))

# Kit devices and the number of nets before the model name
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "dantenna": 2, "dpantenna": 2}

# The extraction must give each device kind the schematic's total width
WIDTH_SHARE = 0.01


def cells():
    """(kit cell, our cell that it stands beside) for every kit cell of the comparison."""
    return [(kit, ours) for ours, kits in kitcompare.PAIRS for kit in kits]


# Netlists

@dataclass
class Netlist:
    ports: list
    widths: dict            # (model, length in um) -> total width in um
    capacitors: int


def subcircuit(path, cell):
    """The .subckt line's ports and the element lines of one cell, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: the netlist does not exist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            break
    else:
        raise BuildError(f"{libfile.shown(path)}: holds no .subckt {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[0].lower() == ".ends":
            return words[2:], lines[start + 1:end]
    raise BuildError(f"{libfile.shown(path)}: the .subckt {cell} has no .ends")


def read_netlist(path, cell):
    """Ports, device widths and capacitor count of one cell in a netlist, extracted or the kit's CDL.
    A line that is neither a kit device nor a capacitor with a value stops the read."""
    ports, body = subcircuit(path, cell)
    widths, capacitors = {}, 0
    for line in body:
        words = line.split()
        where = f"{libfile.shown(path)}: {cell}: '{line}'"
        models = [index for index, word in enumerate(words) if word in TERMINALS]
        if words[0][0].lower() in "xmd" and models and models[0] == 1 + TERMINALS[words[models[0]]]:
            model = words[models[0]]
            sizes = dict(word.split("=", 1) for word in words[models[0] + 1:] if "=" in word)
            try:
                width = size(sizes, "w") * size(sizes, "m", "1")
                length = round(size(sizes, "l") * 1e6, 4)
            except (KeyError, ValueError):
                raise BuildError(f"{where}: no readable w and l") from None
            widths[model, length] = widths.get((model, length), 0.0) + width * 1e6
        elif words[0][0].lower() == "c" and len(words) == 4:
            try:
                characterise.spice_number(words[3])
            except ValueError:
                raise BuildError(f"{where}: no readable capacitance") from None
            capacitors += 1
        else:
            raise BuildError(f"{where}: neither a kit device nor a capacitor")
    if not widths:
        raise BuildError(f"{libfile.shown(path)}: {cell} holds no kit device")
    return Netlist(ports, widths, capacitors)


def size(sizes, key, default=None):
    if key not in sizes and default is None:
        raise KeyError(key)
    return characterise.spice_number(sizes.get(key, default))


def check_netlist(cell, extracted=EXTRACTED, cdl=None):
    """The extracted netlist of a kit cell, held to the kit's schematic: the same ports, and each kind of
    device at each length with the same total width."""
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise BuildError(f"{libfile.shown(path)}: no extracted netlist of the kit's cell "
                         f"(run signoff extract {libfile.shown(CONFIG)})")
    found = read_netlist(path, cell)
    schematic = read_netlist(cdl or pdk_root() / KIT_CDL, cell)
    if sorted(found.ports) != sorted(schematic.ports):
        raise BuildError(f"{libfile.shown(path)}: ports {' '.join(found.ports)} are not the kit schematic's "
                         f"{' '.join(schematic.ports)}")
    for key in sorted(set(found.widths) | set(schematic.widths)):
        drawn, meant = found.widths.get(key, 0.0), schematic.widths.get(key, 0.0)
        if not math.isclose(drawn, meant, rel_tol=WIDTH_SHARE):
            raise BuildError(f"{libfile.shown(path)}: {key[0]} at l={key[1]:g}u is {drawn:.4g} um wide in all, "
                             f"and {meant:.4g} um in the kit's schematic")
    return found


# Specs

def kit_spec(cell, kind, liberty):
    """A kit cell as a spec of the given kind, with its signal pins and functions from the kit's Liberty."""
    pins = []
    for group in liberty.cell(cell).get_groups("pin"):
        name = libfile.text(group.args[0])
        direction = liberty.word(group, "direction", f"{liberty.shown}: {cell}/{name}")
        function = libfile.text(liberty.single(group, "function", f"{liberty.shown}: {cell}/{name}") or "")
        if direction not in ("input", "output"):
            raise BuildError(f"{liberty.shown}: {cell}/{name} is {direction}, and the bench drives inputs "
                             "and loads outputs only")
        pins.append(cell_spec.Pin(name, direction, function=function if direction == "output" else ""))
    return cell_spec.Spec(pdk_root() / KIT_CDL, cell, kind, None, pins + list(SUPPLIES), [], [])


def specs(liberty, extracted=EXTRACTED, cdl=None):
    """Every kit cell as a spec of the kind of our cell beside it, once its extracted netlist has been checked."""
    ours = {name: cell_spec.load(cell_spec.CELLS / f"{name}.yaml") for _, name in cells()}
    found = []
    for kit, mine in cells():
        check_netlist(kit, extracted, cdl)
        found.append(kit_spec(kit, ours[mine].kind, liberty))
    return found


def characterise_kit(corner_names=None, out=OUT, jobs=None, extracted=EXTRACTED):
    """Writes out/kitbench_CORNER.lib of every kit cell; returns (the paths, the number of decks run)."""
    liberty = libfile.read(kitcompare.kit_default(), [kit for kit, _ in cells()])
    return characterise.libraries(specs(liberty, extracted), characterise.chosen_corners(corner_names),
                                  out, jobs, Path(out) / "decks", extracted, pdk_root() / KIT_LEF, LIBRARY, COMMAND)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND,
                                     description="characterise the kit's cells of the kit comparison on our bench")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corners (default: every locked corner)")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder of the Liberty files (default {libfile.shown(OUT)})")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at a time (default: nproc)")
    args = parser.parse_args(argv)
    try:
        written, count = characterise_kit(args.corners, args.out, args.jobs)
    except BuildError as error:
        print(f"bulwarc.kitbench: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {libfile.shown(path)}")
    print(f"{count} ngspice decks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
