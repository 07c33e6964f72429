* Hand-written stand-in for the kit's CDL: an inverter of two fingers a device and an antenna cell of two diodes
.SUBCKT case_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=2.00u l=130.00n ng=2
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=3.00u l=130.00n ng=2
.ENDS
.SUBCKT case_antenna A VDD VSS
*.PININFO A:I VDD:B VSS:B
DD1 VSS A dantenna m=1 w=1u l=1u a=1p p=4u
DD0 A VDD dpantenna m=2 w=0.6u l=1.5u a=0.9p p=4.2u
.ENDS
