# Run inside `openroad -python` by bulwarc.checks.antennas: check_antennas on a routed block, and its sizes as JSON

import json
import os
import sys
from collections import Counter

from openroad import Design, Tech

job = json.loads(open(os.environ["BULWARC_ANTENNA_JOB"]).read())

tech = Tech()
design = Design(tech)
design.evalTclString(f"read_db {{{job['odb']}}}")
block = design.getBlock()
if block is None:
    sys.exit(f"{job['odb']} holds no block")

# the counts go to the log that the check reads, the nets to the report file
design.evalTclString(f"check_antennas -report_file {{{job['report']}}}")

die, core = block.getDieArea(), block.getCoreArea()
masters = Counter(inst.getMaster().getName() for inst in block.getInsts())
with open(job["result"], "w") as out:
    json.dump({"block": block.getName(), "die": [die.dx(), die.dy()], "core": [core.dx(), core.dy()],
               "masters": dict(sorted(masters.items()))}, out, indent=1)
