# The two bw_esd_sec benches with only what `signoff sim` needs, so that tests/test_esd.py runs them
# whether or not signoff/bulwarc.toml lists them yet. Keep the entries equal to that file's.
include = "signoff/bulwarc.limits.toml"
name = "esd-benches"

[library]
layout = "build/gds/{cell}.gds"
schematic = "cdl/{cell}.cdl"

[[bench]]
name = "esd_sec_leak"
deck = "benches/esd_sec_leak.sp"
cell = ["bw_esd_sec"]

[[bench]]
name = "esd_sec_pulse"
deck = "benches/esd_sec_pulse.sp"
cell = ["bw_esd_sec"]
