"""RC-triggered rail clamps: an rppd chain and a MOS capacitor drive an inverter, which turns on a wide NMOS from VDD to VSS."""

from ..spec import TRANSISTORS
from . import Kind

# The drawing comes with the layout step. Until then the spec lives under tests/cases/clamp_rc,
# because make builds every spec under cells/.
KIND = Kind("clamp_rc", places=TRANSISTORS + ("rppd",), extracted=True)
