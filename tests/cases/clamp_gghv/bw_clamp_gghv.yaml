# 3.3 V rail clamp: a wide grounded-gate thick-oxide NMOS from VDD (the 3.3 V rail) to VSS
cell: bw_clamp_gghv
kind: clamp_gghv
sites: 163
pins:
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
nets: []
devices:
  - {name: MH, device: sg13_hv_nmos, d: VDD, g: VSS, s: VSS, b: VSS, w: 1.5, l: 0.45, nf: 92}
