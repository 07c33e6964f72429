# Run inside `openroad -python` by bulwarc.checks.access: pin access of one placement, written back as JSON

import ctypes
import json
import os
import sys

from openroad import Design, Tech

job = json.loads(open(os.environ["BULWARC_ACCESS_JOB"]).read())

tech = Tech()
design = Design(tech)
tcl = design.evalTclString

for lef in job["lefs"]:
    tcl(f"read_lef {{{lef}}}")
tcl(f"read_verilog {{{job['verilog']}}}")
tcl(f"link_design {job['top']}")
tcl("initialize_floorplan -die_area {%s} -core_area {%s} -site %s" % (job["die"], job["core"], job["site"]))
tcl(f"source {{{job['tracks']}}}")

block = design.getBlock()

# rows as the floorplan made them
rows = sorted((row.getOrigin()[1], row.getOrient()) for row in block.getRows())

# placement: orientation first, because setLocation places the bounding box of the oriented master
for name, (x, y, orient) in job["instances"].items():
    inst = block.findInst(name)
    if inst is None:
        sys.exit(f"no instance {name} after link_design")
    inst.setOrient(orient)
    inst.setLocation(x, y)
    inst.setPlacementStatus("PLACED")

tcl(f"set_routing_layers -signal {job['routing_layers']}")
tcl("pin_access")

points = block.getAccessPoints()
by_address = {int(point.this): point for point in points}


def words(address, count):
    return [ctypes.c_uint64.from_address(address + 8 * index).value for index in range(count)]


# The Python wrapper has no conversion for dbMPin::getPinAccess (a vector of vectors), so we read the
# libstdc++ layout (begin, end, capacity) of the copy it returns. Every pointer found must be one of the
# block's own access points, and together they must be all of them, or the run stops.
def pin_access(mpin):
    begin, end, _ = words(int(mpin.getPinAccess()), 3)
    if (end - begin) % 24:
        sys.exit(f"pin access of {mpin.getMTerm().getName()} has an unexpected layout")
    found = []
    for index in range((end - begin) // 24):
        first, last, _ = words(begin + 24 * index, 3)
        pointers = words(first, (last - first) // 8)
        if any(pointer not in by_address for pointer in pointers):
            sys.exit(f"pin access of {mpin.getMTerm().getName()} points outside the block's access points")
        found.append([by_address[pointer] for pointer in pointers])
    return found


seen = 0
access = {}
for master in {inst.getMaster().getName(): inst.getMaster() for inst in block.getInsts()}.values():
    for mterm in master.getMTerms():
        for mpin in mterm.getMPins():
            for index, group in enumerate(pin_access(mpin)):
                seen += len(group)
                access.setdefault((master.getName(), mterm.getName()), {})[index] = \
                    [[*point.getPoint(), point.getLayer().getName()] for point in group]
if seen != len(points):
    sys.exit(f"read {seen} access points through the pins but the block holds {len(points)}")

result = {"rows": [[y, orient] for y, orient in rows], "instances": {}}
for inst in block.getInsts():
    index = inst.getPinAccessIdx()
    pins = {}
    for iterm in inst.getITerms():
        mterm = iterm.getMTerm()
        if mterm.getSigType() in ("POWER", "GROUND"):
            continue
        pins[mterm.getName()] = access.get((inst.getMaster().getName(), mterm.getName()), {}).get(index, [])
    result["instances"][inst.getName()] = {
        "location": list(inst.getLocation()),
        "orient": inst.getOrient(),
        "pattern": index,
        "pins": pins,
    }

with open(job["result"], "w") as out:
    json.dump(result, out, indent=1, sort_keys=True)
