* Two outputs, which the characteriser refuses
.SUBCKT mt_two_outputs A Y Z VDD VSS
*.PININFO A:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u
MN1 Z Y VSS VSS sg13_hv_nmos w=0.9u l=0.6u
MP1 Z Y VDD VDD sg13_hv_pmos w=1.74u l=0.5u
.ENDS
