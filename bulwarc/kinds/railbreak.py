"""Railbreak: the endcap that closes a row at the gap to another NWell supply."""

import klayout.db as db

from .. import BuildError
from ..rules import to_um
from ..template import Ring, Template
from . import Kind


class Railbreak(Template):
    """The row template with the ntap ring, its NWell and the VDD rail held back from the left side.

    Tapcell turns the left side to the domain gap. A row cell can still stand against that side, so the
    ring keeps Act.b from the cell's ntap wall, and the NWell either merges with the cell's NWell or
    keeps NW.b from it.
    """

    def wall(self):
        """x of the held-back ntap ring's left Activ edge."""
        nm = self.rules.nm
        reach = self.half_ring + nm("NW.e")
        wall = self.half_ring + nm("Act.b")
        if wall - nm("NW.e") > reach:
            # the NWell would stop within NW.b of a row cell's, so it moves out to NW.b past it
            wall = max(wall, reach + nm("NW.b") + nm("NW.e"))
        return wall

    def ntap(self):
        ring = super().ntap()
        outer = db.Box(self.wall(), ring.outer.bottom, ring.outer.right, ring.outer.top)
        centre = outer.left + self.half_ring
        apart = self.rules.nm("Cnt.a") + self.rules.nm("Cnt.b")
        columns = [centre] + [x for x in self.contact_columns() if x >= centre + apart]
        return Ring(outer, outer.enlarged(-self.ring_width, -self.ring_width), ring.bottom, ring.top, columns)

    def rail(self, y):
        rail = super().rail(y)
        if y == self.height:
            # VDD begins where the ring's Metal1 does
            rail.left = self.ntap().columns[0] - self.contact_metal_half
        return rail

    def _check(self):
        super()._check()
        ring = self.ntap()
        if ring.columns[-1] != self.width:
            raise BuildError(f"a railbreak of {self.sites} sites has no room for the ntap ring's right wall contacts "
                             f"Cnt.b clear of its held-back left wall at x = {to_um(ring.columns[0])} um")
        # the neighbour's wall Metal1 can be part of a wide line, so M1.e and not M1.b holds here
        neighbour = self.contact_metal_half + self.rules.nm("M1.e")
        if self.rail(self.height).left < neighbour:
            raise BuildError(f"the railbreak's VDD rail and ring Metal1 would begin within M1.e of a neighbour's "
                             f"ring Metal1, at x = {to_um(self.rail(self.height).left)} um")


KIND = Kind("railbreak", lef_class="ENDCAP PRE", template=Railbreak)
