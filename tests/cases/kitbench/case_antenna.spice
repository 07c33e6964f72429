* Hand-written stand-in for an extracted netlist of case_antenna
.subckt case_antenna A VDD VSS
X0 VSS A dantenna l=1u w=1u
X1 A VDD dpantenna l=1.5u w=1.2u
Cw0 A VSS 2.2e-16
.ends case_antenna
