# 5x5 contacts on one ptap, spaced at Cnt.b1, the least space inside an array of this size.
# The ptap ties the body of an NMOS beside it.
case: case_cnt_array
shape: cnt_array
pins: [D, G, S, VSS]
substrate: VSS
device: {name: MN, device: sg13_lv_nmos, d: D, g: G, s: S, b: VSS, w: 1.0, l: 0.13, nf: 1}
rows: 5
columns: 5
space_rule: Cnt.b1
space_offset_steps: 0
