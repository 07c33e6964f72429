"""Well taps: both rings and nothing inside them."""

from . import Kind

KIND = Kind("tap", lef_class="CORE WELLTAP")
