* Copied from the extraction of bw_buf_8 (signoff extract) for the second-opinion tests, with n1 renamed as an unlabelled net
.subckt bw_buf_8 A X VDD VSS
X0 VDD a_1104_2020# X VDD sg13_lv_pmos ad=0.7616p pd=5.16u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X1 VSS a_1104_2020# X VSS sg13_lv_nmos ad=0.5032p pd=3.64u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X2 VSS A a_1104_2020# VSS sg13_lv_nmos ad=0.3774p pd=2.9u as=0.2109p ps=1.49u w=1.11u l=0.13u pre_layout=0
X3 VSS a_1104_2020# X VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X4 X a_1104_2020# VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.2812p ps=1.86u w=1.48u l=0.13u pre_layout=0
X5 a_1104_2020# A VSS VSS sg13_lv_nmos ad=0.2109p pd=1.49u as=0.3774p ps=2.9u w=1.11u l=0.13u pre_layout=0
X6 X a_1104_2020# VSS VSS sg13_lv_nmos ad=0.2812p pd=1.86u as=0.5032p ps=3.64u w=1.48u l=0.13u pre_layout=0
X7 a_1104_2020# A VDD VDD sg13_lv_pmos ad=0.3192p pd=2.06u as=0.5712p ps=4.04u w=1.68u l=0.13u pre_layout=0
X8 VDD A a_1104_2020# VDD sg13_lv_pmos ad=0.5712p pd=4.04u as=0.3192p ps=2.06u w=1.68u l=0.13u pre_layout=0
X9 X a_1104_2020# VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.7616p ps=5.16u w=2.24u l=0.13u pre_layout=0
X10 VDD a_1104_2020# X VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
X11 X a_1104_2020# VDD VDD sg13_lv_pmos ad=0.4256p pd=2.62u as=0.4256p ps=2.62u w=2.24u l=0.13u pre_layout=0
Cw0 A VDD 5.0261e-16
Cw1 A VSS 5.541e-16
Cw2 A X 1.34e-18
Cw3 A a_1104_2020# 4.9401e-16
Cw4 VDD VSS 7.1282e-16
Cw5 VDD X 1.5458e-15
Cw6 VDD a_1104_2020# 1.69537e-15
Cw7 VSS X 1.34714e-15
Cw8 VSS a_1104_2020# 1.29632e-15
Cw9 X a_1104_2020# 5.7283e-16
.ends bw_buf_8
