# The three bw_clamp_rc benches on the extracted cell, for tests/test_clamp_rc.py. A test that runs a
# copy of the cell with other resistors (python3 -m bulwarc.clamp_rc variant) points layouts and
# schematics at the copy's own folder with -D.
include = "signoff/bulwarc.limits.toml"
name = "clamp-rc-benches"

[vars]
layouts = "build/gds"
schematics = "cdl"

[library]
layout = "$layouts/{cell}.gds"
schematic = "$schematics/{cell}.cdl"

[[bench]]
name = "clamp_rc_leak"
deck = "benches/clamp_rc_leak.sp"
cell = ["bw_clamp_rc"]

[[bench]]
name = "clamp_rc_pulse"
deck = "benches/clamp_rc_pulse.sp"
cell = ["bw_clamp_rc"]

[[bench]]
name = "clamp_rc_powerup"
deck = "benches/clamp_rc_powerup.sp"
cell = ["bw_clamp_rc"]
# a clamp that stays off draws about 0.2 uA, four orders under the row
as_printed = ["i_peak_ma"]
