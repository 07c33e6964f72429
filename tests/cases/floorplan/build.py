# Run inside `openroad -python` by tests/test_floorplan.py: one odb in the current folder for each case
# named in the job, with the case's rows and voltage domains on our SITE

import json
import os
import sys
from pathlib import Path

import odb

job = json.loads(open(os.environ["BULWARC_FLOORPLAN_CASES"]).read())
ORIENTS = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}

for name in job["cases"]:
    case = json.loads((Path(job["folder"]) / f"{name}.json").read_text())
    database = odb.dbDatabase.create()
    for lef in job["lefs"]:
        odb.read_lef(database, lef)
    tech = database.getTech()
    site = next((site for lib in database.getLibs() for site in lib.getSites() if site.getName() == job["site"]), None)
    if site is None:
        sys.exit(f"build: no SITE {job['site']} in the LEFs")
    dbu = tech.getDbUnitsPerMicron()
    block = odb.dbBlock.create(odb.dbChip.create(database, tech), "floorplan_case")

    for row, x, y, sites, orient in case["rows"]:
        odb.dbRow.create(block, row, site, round(x * dbu), round(y * dbu), ORIENTS[orient], "HORIZONTAL", sites,
                         site.getWidth())
    for domain, boxes in case["domains"].items():
        if boxes is None:
            odb.dbGroup.create(block, domain).setType("VOLTAGE_DOMAIN")
            continue
        region = odb.dbRegion.create(block, domain)
        for x0, y0, x1, y1 in boxes:
            odb.dbBox.create(region, *(round(value * dbu) for value in (x0, y0, x1, y1)))
        odb.dbGroup.create(region, domain).setType("VOLTAGE_DOMAIN")
    odb.write_db(database, f"{name}.odb")
