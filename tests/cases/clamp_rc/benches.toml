# The three bw_clamp_rc benches on the cell's schematic until its layout exists, so that
# tests/test_clamp_rc.py runs them with --schematic. The CDL is written from the spec by
# `python3 -m bulwarc.clamp_rc cdl`; a test writes its variants' CDL into a folder of its own
# and names it with -D schematics=FOLDER.
include = "signoff/bulwarc.limits.toml"
name = "clamp-rc-benches"

[vars]
schematics = "tests/cases/clamp_rc"

[library]
layout = "build/gds/{cell}.gds"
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
