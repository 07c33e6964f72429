* bw_esd_sec: a hand-made netlist in the form that signoff extract writes, each clamp as one 30 um device
.subckt bw_esd_sec PAD CORE VDD VSS
X0 CORE VSS VSS VSS sg13_lv_nmos ad=5.7p pd=37.6u as=5.7p ps=37.6u w=30u l=0.13u pre_layout=0
X1 CORE VDD VDD VDD sg13_lv_pmos ad=5.7p pd=35.7u as=5.7p ps=35.7u w=30u l=0.13u pre_layout=0
X2 PAD CORE VSS rppd l=6u w=1u
Cw0 CORE PAD 3.7e-17
Cw1 CORE VDD 5.7e-15
Cw2 CORE VSS 6.5e-15
Cw3 PAD VDD 2.5e-16
Cw4 PAD VSS 5.9e-16
Cw5 VDD VSS 2.3e-15
.ends bw_esd_sec
