* bw_antenna: a hand-made netlist in the form that signoff extract writes, one dantenna and its wiring
.subckt bw_antenna A VDD VSS
X0 VSS A dantenna l=1.68u w=1.2u
Cw0 A VSS 5.6e-16
Cw1 VDD VSS 5.1e-16
.ends bw_antenna
