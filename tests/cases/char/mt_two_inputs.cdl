* Two inputs, which the characteriser refuses
.SUBCKT mt_two_inputs A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos w=0.9u l=0.6u
MN1 n1 B VSS VSS sg13_hv_nmos w=0.9u l=0.6u
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u
MP1 Y B VDD VDD sg13_hv_pmos w=1.74u l=0.5u
.ENDS
