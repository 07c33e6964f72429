# Run inside `openroad -python` by bulwarc.checks.floorplan: the block's rows and voltage domains, as JSON

import json
import os
import sys

import odb

job = json.loads(open(os.environ["BULWARC_FLOORPLAN_JOB"]).read())

database = odb.dbDatabase.create()
if odb.read_db(database, job["odb"]) is None:
    sys.exit(f"read_db returned nothing for {job['odb']}")
chip = database.getChip()
block = chip.getBlock() if chip is not None else None
if block is None:
    sys.exit(f"{job['odb']} holds no block")


def corners(box):
    return [box.xMin(), box.yMin(), box.xMax(), box.yMax()]


rows = [{"name": row.getName(), "box": corners(row.getBBox()), "orient": row.getOrient(),
         "site": row.getSite().getName(), "site_width": row.getSite().getWidth()}
        for row in block.getRows()]

# a voltage domain is a group with the region of its own or of the same name
domains = {}
for group in block.getGroups():
    if group.getType() not in ("VOLTAGE_DOMAIN", "POWER_DOMAIN"):
        continue
    region = group.getRegion() or block.findRegion(group.getName())
    domains[group.getName()] = [] if region is None else [corners(box) for box in region.getBoundaries()]

with open(job["result"], "w") as out:
    json.dump({"block": block.getName(), "dbu": block.getDbUnitsPerMicron(), "rows": rows, "domains": domains},
              out, indent=1)
