# Run inside `openroad -python` by bulwarc.checks.strip: the block's instances, pins and ports, written as JSON

import json
import os
import sys

import odb

job = json.loads(open(os.environ["BULWARC_STRIP_JOB"]).read())

database = odb.dbDatabase.create()
if odb.read_db(database, job["odb"]) is None:
    sys.exit(f"read_db returned nothing for {job['odb']}")
chip = database.getChip()
block = chip.getBlock() if chip is not None else None
if block is None:
    sys.exit(f"{job['odb']} holds no block")


def net_name(term):
    net = term.getNet()
    return None if net is None else net.getName()


masters = {}
instances = {}
for inst in block.getInsts():
    master = inst.getMaster()
    if master.getName() not in masters:
        masters[master.getName()] = {mterm.getName(): [mterm.getSigType(), mterm.getIoType()]
                                     for mterm in master.getMTerms()}
    box = inst.getBBox()
    instances[inst.getName()] = {
        "master": master.getName(),
        "pins": {iterm.getMTerm().getName(): net_name(iterm) for iterm in inst.getITerms()},
        "box": [box.xMin(), box.yMin(), box.xMax(), box.yMax()] if inst.isPlaced() else None,
    }

# voltage domains, each a group with the region of its own or of the same name
domains = {}
for group in block.getGroups():
    if group.getType() not in ("VOLTAGE_DOMAIN", "POWER_DOMAIN"):
        continue
    region = group.getRegion() or block.findRegion(group.getName())
    if region is not None:
        domains[group.getName()] = [[box.xMin(), box.yMin(), box.xMax(), box.yMax()]
                                    for box in region.getBoundaries()]

ports = {bterm.getName(): {"net": net_name(bterm), "direction": bterm.getIoType(), "type": bterm.getSigType()}
         for bterm in block.getBTerms()}

with open(job["result"], "w") as out:
    json.dump({"block": block.getName(), "masters": masters, "instances": instances, "ports": ports,
               "domains": domains}, out,
              indent=1, sort_keys=True)
