"""3.3 V rail clamps: one wide grounded-gate sg13_hv_nmos from VDD to VSS."""

from . import Kind

# The drawing comes with the layout; until then a cell of this kind stands under tests/cases/clamp_gghv.
KIND = Kind("clamp_gghv", places=("sg13_hv_nmos",), extracted=True)
