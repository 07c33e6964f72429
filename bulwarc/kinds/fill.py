"""Fill: one site of solid ptap and ntap, which joins the neighbours' rings."""

from . import Kind

KIND = Kind("fill", solid=True, lef_class="CORE SPACER")
