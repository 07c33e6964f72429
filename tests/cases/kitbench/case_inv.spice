* Hand-written stand-in for an extracted netlist of case_inv, one finger an instance
.subckt case_inv Y A VDD VSS
X0 VSS A Y VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 VDD A Y VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=3.38u w=1.5u
+ l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.285p pd=3.38u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
Cw0 A VDD 5.3e-16
Cw1 A Y 6.7e-16
.ends case_inv
