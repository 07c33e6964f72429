# The bw_antenna bench with the diode's ports swapped, a planted fault that tests/test_antenna.py
# runs through `signoff sim` to see that the band leaves it.
include = "signoff/bulwarc.limits.toml"
name = "antenna-swapped"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"

[[bench]]
name = "antenna_leak"
deck = "tests/cases/antenna/antenna_leak_swapped.sp"
cell = ["bw_antenna"]
