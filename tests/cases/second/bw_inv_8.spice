* Copied from the extraction of bw_inv_8 (signoff extract) for the second-opinion tests
.subckt bw_inv_8 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.7616p ps=5.16u w=2.24u l=0.13u pre_layout=0
X2 VDD A Y VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X4 VDD A Y VDD sg13_lv_pmos ad=0.7616p pd=5.16u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X5 VSS A Y VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X6 Y A VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.5032p ps=3.64u w=1.48u l=0.13u pre_layout=0
X7 VSS A Y VSS sg13_lv_nmos ad=0.5032p pd=3.64u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
Cw0 A VDD 1.03835e-15
Cw1 A VSS 8.9515e-16
Cw2 A Y 5.5015e-16
Cw3 VDD VSS 5.881e-16
Cw4 VDD Y 1.55065e-15
Cw5 VSS Y 1.39699e-15
.ends bw_inv_8
