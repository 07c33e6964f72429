# The two bw_clamp_gghv benches with only what `signoff sim` needs, on a schematic written by
# `python3 -m bulwarc.clamp_gghv --schematic FOLDER [--ng]`, so that the finger forms can be compared.
# The folder is given with -D schematics=FOLDER.
include = "signoff/bulwarc.limits.toml"
name = "clamp-gghv-benches"

[vars]
schematics = "build/clamp_gghv/schematic"

[library]
layout = "build/gds/{cell}.gds"
schematic = "$schematics/{cell}.cdl"

# At -40 C the clamp leaks about a picoamp, which is the right figure in nA and not a lost prefix.
[[bench]]
name = "clamp_gghv_leak"
deck = "benches/clamp_gghv_leak.sp"
cell = ["bw_clamp_gghv"]
as_printed = ["i_na", "i_1v2_na"]

[[bench]]
name = "clamp_gghv_pulse"
deck = "benches/clamp_gghv_pulse.sp"
cell = ["bw_clamp_gghv"]
