"""Strip floorplan: every voltage domain of whole row pairs, at least NW.b1 from the rows beside it."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import BuildError
from .. import rules as rule_table
from . import openroad

SCRIPT = Path(__file__).with_name("floorplan_openroad.py")

# Flipped rows share a VDD rail: an N row at its top edge, an FS row at its bottom edge.
VDD_EDGE = {"R0": "top", "MX": "bottom"}
OPENROAD_ORIENT = {"R0": "N", "MX": "FS"}


def read_floorplan(odb):
    """{"block", "dbu", "rows", "domains"} of the odb, read by OpenROAD."""
    return openroad.read_database(SCRIPT, odb, "BULWARC_FLOORPLAN_JOB", "the floorplan cannot be read")


@dataclass
class Gap:
    width: int
    sites: float
    row: str
    beside: str


@dataclass
class Domain:
    name: str
    rows: list = field(default_factory=list)
    pairs: int = 0
    gaps: list = field(default_factory=list)


@dataclass
class Result:
    block: str
    dbu: int
    limit: int
    domains: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def microns(self, value):
        return f"{value / self.dbu:g} um"

    def summary(self):
        parts = []
        for domain in self.domains:
            text = f"domain {domain.name} of {len(domain.rows)} rows ({domain.pairs} whole pairs)"
            if domain.gaps:
                least = min(domain.gaps, key=lambda gap: gap.width)
                text += f", least gap {self.microns(least.width)} ({least.sites:g} sites)"
            parts.append(text)
        faults = f"{len(self.faults)} fault" + ("" if len(self.faults) == 1 else "s")
        verdict = "pass" if self.passed else "FAIL"
        domains = ", ".join(parts) if parts else "no voltage domain"
        return f"{self.block}: {domains}, NW.b1 {self.microns(self.limit)}, {faults}, {verdict}"


def inside(box, regions):
    return any(rx0 <= box[0] and box[2] <= rx1 and ry0 <= box[1] and box[3] <= ry1
               for rx0, ry0, rx1, ry1 in regions)


def overlaps(box, regions):
    return any(box[0] < rx1 and rx0 < box[2] and box[1] < ry1 and ry0 < box[3] for rx0, ry0, rx1, ry1 in regions)


def vdd_rail(row):
    """(y, x0, x1) of the row's VDD edge."""
    x0, y0, x1, y1 = row["box"]
    edge = VDD_EDGE.get(row["orient"])
    if edge is None:
        raise BuildError(f"row {row['name']} stands {row['orient']}, and only N and FS rows are read")
    return (y1 if edge == "top" else y0), x0, x1


def pair_faults(name, domain_rows, rows):
    """A fault for each domain row whose VDD rail another row shares, unless a domain row of its own span."""
    faults = []
    for row in domain_rows:
        rail = vdd_rail(row)
        across = [other for other in rows if other is not row and other["orient"] != row["orient"]
                  and vdd_rail(other)[0] == rail[0] and other["box"][0] < rail[2] and rail[1] < other["box"][2]]
        strangers = [other["name"] for other in across if other not in domain_rows]
        partners = [other for other in across if other in domain_rows and vdd_rail(other)[1:] == rail[1:]]
        where = f"row {row['name']} of domain {name} ({OPENROAD_ORIENT[row['orient']]})"
        if strangers:
            faults.append((row, f"{where} shares its VDD rail with {', '.join(strangers)} outside the domain"))
        elif not partners:
            faults.append((row, f"{where} shares its VDD rail with no row of the same span, so the domain is not "
                                f"whole row pairs"))
    return faults


def check(floorplan, limit_um):
    """Faults of the floorplan's voltage domains, with NW.b1 given in um."""
    dbu = floorplan["dbu"]
    result = Result(floorplan["block"], dbu, round(limit_um * dbu))
    rows = floorplan["rows"]
    if not rows:
        result.faults.append("the block has no rows")
        return result
    for row in rows:
        vdd_rail(row)

    for name, regions in sorted(floorplan["domains"].items()):
        domain = Domain(name)
        result.domains.append(domain)
        if not regions:
            result.faults.append(f"domain {name} has no region")
            continue
        domain.rows = [row for row in rows if inside(row["box"], regions)]
        if not domain.rows:
            result.faults.append(f"domain {name} holds no row")
            continue

        # whole row pairs
        unpaired = pair_faults(name, domain.rows, rows)
        result.faults.extend(fault for _, fault in unpaired)
        broken = [row for row, _ in unpaired]
        domain.pairs = sum(1 for row in domain.rows if row["orient"] == "R0" and row not in broken)

        # gaps to the rows beside the domain's rows
        for row in domain.rows:
            x0, y0, x1, y1 = row["box"]
            for other in rows:
                ox0, oy0, ox1, oy1 = other["box"]
                if other in domain.rows or oy0 >= y1 or y0 >= oy1:
                    continue
                if overlaps(other["box"], regions):
                    result.faults.append(f"row {other['name']} reaches into domain {name}")
                    continue
                width = x0 - ox1 if ox1 <= x0 else ox0 - x1
                domain.gaps.append(Gap(width, width / row["site_width"], row["name"], other["name"]))
        for gap in domain.gaps:
            if gap.width < result.limit:
                result.faults.append(f"row {gap.beside} stands {result.microns(gap.width)} from row {gap.row} of "
                                     f"domain {name}, under NW.b1 ({result.microns(result.limit)})")
    return result


def run(odb, table=None):
    table = table or rule_table.load()
    return check(read_floorplan(odb), table["NW.b1"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bulwarc.checks.floorplan",
                                     description="every voltage domain of whole row pairs, NW.b1 from its neighbours")
    parser.add_argument("odb", help="the strip's database, from the floorplan on")
    args = parser.parse_args(argv)
    try:
        result = run(args.odb)
    except BuildError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    for fault in result.faults:
        print(fault)
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
