* bw_esd_sec in the form that signoff extract writes, with the rppd drawn 12 um long; a test input of tests/test_esd.py
.subckt bw_esd_sec PAD CORE VDD VSS
X0 CORE VDD VDD VDD sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 CORE VSS VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X27 PAD CORE VSS rppd l=12u w=1u
Cw0 CORE PAD 3.668e-17
.ends bw_esd_sec
