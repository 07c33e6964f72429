# As case_lu_tie, with the tie LU.a away in x and in y, so about 1.41 LU.a away in a straight line
case: case_lu_diag
shape: lu_tie
pins: [D, G, S, VDD, VSS]
substrate: VSS
device: {name: MP, device: sg13_lv_pmos, d: D, g: G, s: S, b: VDD, w: 1.0, l: 0.13, nf: 1}
tie_rule: LU.a
tie_offset_steps: 0
tie_direction: diagonal
