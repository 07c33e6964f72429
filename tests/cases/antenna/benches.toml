# The bw_antenna bench with only what `signoff sim` needs, so that tests/test_antenna.py runs it
# whether or not signoff/bulwarc.toml lists it. Keep the entry equal to that file's.
include = "signoff/bulwarc.limits.toml"
name = "antenna-benches"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"

[[bench]]
name = "antenna_leak"
deck = "benches/antenna_leak.sp"
cell = ["bw_antenna"]
