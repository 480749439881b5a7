* mt_buf_2: X = A, one input finger and two output fingers
.SUBCKT mt_buf_2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MP0 n1 A VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
MN1 X n1 VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MN2 X n1 VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MP1 X n1 VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
MP2 X n1 VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
.ENDS
