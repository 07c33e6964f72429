# PMOS at one end of its NWell, the well's only tie LU.a from the P+Activ along x
case: case_lu_tie
shape: lu_tie
pins: [D, G, S, VDD, VSS]
substrate: VSS
device: {name: MP, device: sg13_lv_pmos, d: D, g: G, s: S, b: VDD, w: 1.0, l: 0.13, nf: 1}
tie_rule: LU.a
tie_offset_steps: 0
tie_direction: x
