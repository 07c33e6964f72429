# One inverter column inside both guard rings, drawn by the logic generator; both rings must be closed
case: case_ring
shape: ring
cell:
  kind: logic
  sites: 6
  pins:
    - {name: A, direction: input}
    - {name: Y, direction: output, function: "!A"}
    - {name: VDD, direction: inout, use: power}
    - {name: VSS, direction: inout, use: ground}
  nets: []
  devices:
    - {name: MN, device: sg13_lv_nmos, d: Y, g: A, s: VSS, b: VSS, w: 0.88, l: 0.13, nf: 1}
    - {name: MP, device: sg13_lv_pmos, d: Y, g: A, s: VDD, b: VDD, w: 1.16, l: 0.13, nf: 1}
