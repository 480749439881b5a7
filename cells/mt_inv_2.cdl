* mt_inv_2: Y = !A, two fingers
.SUBCKT mt_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MN1 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
MP1 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
.ENDS
