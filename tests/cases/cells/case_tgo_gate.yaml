# Thick-oxide NMOS at the shortest gate that Gat.a3 allows, drawn in klayout.db
case: case_tgo_gate
shape: tgo_gate
pins: [D, G, S, VSS]
substrate: VSS
device: {name: MN, device: sg13_hv_nmos, d: D, g: G, s: S, b: VSS, w: 1.0, nf: 1}
length_rule: Gat.a3
length_offset_steps: 0
