* bw_case: a one-finger inverter in the form that signoff extract writes, for the characteriser's tests
.subckt bw_case A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
Cw0 A VSS 1e-15
Cw1 VDD Y 1e-15
.ends bw_case
