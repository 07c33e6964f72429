# RC-triggered VDD clamp: four rppd sections and a thin-oxide MOS capacitor hold the inverter's input
# low for tens of nanoseconds after a fast rise of VDD, so the inverter turns the wide NMOS on
cell: bw_clamp_rc
kind: clamp_rc
sites: 310
pins:
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
nets: [r1, r2, r3, rc, gate]
devices:
  - {name: R1, device: rppd, plus: VDD, minus: r1, bn: VSS, w: 0.5, l: 40.0}
  - {name: R2, device: rppd, plus: r1, minus: r2, bn: VSS, w: 0.5, l: 40.0}
  - {name: R3, device: rppd, plus: r2, minus: r3, bn: VSS, w: 0.5, l: 40.0}
  - {name: R4, device: rppd, plus: r3, minus: rc, bn: VSS, w: 0.5, l: 40.0}
  - {name: MCAP, device: sg13_lv_nmos, d: VSS, g: rc, s: VSS, b: VSS, w: 1.5, l: 5.0, nf: 5}
  - {name: MP, device: sg13_lv_pmos, d: gate, g: rc, s: VDD, b: VDD, w: 2.0, l: 0.13, nf: 10}
  - {name: MN, device: sg13_lv_nmos, d: gate, g: rc, s: VSS, b: VSS, w: 1.0, l: 1.0, nf: 1}
  - {name: MCLAMP, device: sg13_lv_nmos, d: VDD, g: gate, s: VSS, b: VSS, w: 1.5, l: 0.13, nf: 67}
