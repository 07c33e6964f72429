"""Row template: rails, guard rings, NWell and pSD of a cell of a given width, all in nm."""

from dataclasses import dataclass

import klayout.db as db

from . import BuildError
from .rules import Rules, to_um


@dataclass
class Ring:
    """One guard ring: its Activ outline, its contact centre lines and its rail."""

    outer: db.Box
    inner: db.Box
    bottom: int  # centre line of the lower segment
    top: int  # centre line of the upper segment
    columns: list  # x of the contacts along the segments, the first and last up the walls


class Template:
    def __init__(self, rules: Rules, sites: int):
        if sites < 1:
            raise BuildError(f"a cell needs at least one site, not {sites}")
        self.rules = rules
        self.sites = sites
        self.pitch = rules.tpl_nm("site_width")
        self.width = sites * self.pitch
        self.height = rules.tpl_nm("row_height")
        self.ring_width = rules.tpl_nm("ring_width")
        self.rail_width = rules.tpl_nm("rail_width")
        self.nwell_bottom = rules.tpl_nm("nwell_bottom")
        self._check()

    # rings

    @property
    def contact_metal_half(self):
        """Half the width of the Metal1 over a line of contacts, with the endcap enclosure."""
        return self.rules.nm("Cnt.a") // 2 + self.rules.nm("M1.c1")

    @property
    def half_ring(self):
        return self.ring_width // 2

    def ptap(self):
        """Substrate ring around the NMOS zone. Its lower segment lies under VSS, and NW.f keeps its upper one off the NWell."""
        top_edge = self.nwell_bottom - self.rules.nm("NW.f")
        return self._ring(-self.half_ring, top_edge)

    def ntap(self):
        """NWell ring around the PMOS zone. Its upper segment lies under VDD, and NW.e places its lower one inside the NWell."""
        bottom_edge = self.nwell_bottom + self.rules.nm("NW.e")
        return self._ring(bottom_edge, self.height + self.half_ring)

    def _ring(self, bottom_edge, top_edge):
        outer = db.Box(-self.half_ring, bottom_edge, self.width + self.half_ring, top_edge)
        inner = outer.enlarged(-self.ring_width, -self.ring_width)
        return Ring(outer, inner, bottom_edge + self.half_ring, top_edge - self.half_ring, self.contact_columns())

    def hollow(self, ring):
        """Whether the ring has room for a hole; a one-site cell is solid tap."""
        return not ring.inner.empty() and ring.inner.width() >= self.rules.nm("Act.b")

    def nwell(self):
        enclosure = self.rules.nm("NW.e")
        ring = self.ntap().outer
        return db.Box(ring.left - enclosure, self.nwell_bottom, ring.right + enclosure, ring.top + enclosure)

    # contacts

    def contact_columns(self):
        """x of the contact columns along the horizontal segments: one a site, at the site edges."""
        return [index * self.pitch for index in range(self.sites + 1)]

    def contact_rows(self, bottom, top):
        """y of the contacts up a side wall from one segment to the other, evenly spread."""
        least = self.rules.nm("Cnt.a") + self.rules.nm("Cnt.b")
        span = top - bottom
        gaps = max(1, span // least)
        step = self.rules.grid_nm
        pitch = span // gaps // step * step
        return [bottom + index * pitch for index in range(gaps)] + [top]

    # rails

    def rail_clearances(self):
        """How far a cell's Via1 and Metal2 keep from a rail's centre line. The power grid drops a via stack
        on every followpin, with a Via1 of V1.a on the centre line and Metal2 M2.c1 past it, where the
        cell cannot see it, so the cell keeps V1.b and M2.b from those. Returns (Via1, Metal2) in nm."""
        nm = self.rules.nm
        return nm("V1.a") // 2 + nm("V1.b"), nm("V1.a") // 2 + nm("M2.c1") + nm("M2.b")

    def rail(self, y):
        return db.Box(0, y - self.rail_width // 2, self.width, y + self.rail_width // 2)

    def _check(self):
        """Stop on a template that the rule table does not allow."""
        rules = self.rules
        contact = rules.nm("Cnt.a")
        if self.ring_width < contact + 2 * rules.nm("Cnt.c"):
            raise BuildError(f"ring_width {to_um(self.ring_width)} um cannot hold a contact with Cnt.c on both sides")
        if self.ring_width // 2 - contact // 2 + rules.nm("pSD.c1") < rules.nm("Cnt.g2"):
            raise BuildError("the ptap ring is too narrow for Cnt.g2 with pSD.c1")
        if self.pitch < contact + rules.nm("Cnt.b"):
            raise BuildError(f"site_width {to_um(self.pitch)} um is under Cnt.a + Cnt.b, so the contact columns would touch")
        if self.pitch - contact - 2 * rules.nm("M1.c1") < rules.nm("M1.b"):
            raise BuildError("two ring walls one site apart would break M1.b")
        if any(ring.outer.height() - 2 * self.ring_width < rules.nm("Act.b") for ring in (self.ptap(), self.ntap())):
            raise BuildError("nwell_bottom leaves no room inside one of the rings")
        if self.rail_width < rules.nm("M1.a"):
            raise BuildError(f"rail_width {to_um(self.rail_width)} um is under M1.a")
