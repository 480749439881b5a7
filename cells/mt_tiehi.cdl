* mt_tiehi: HI = 1; the diode-connected NMOS holds n low and the PMOS pulls HI up
.SUBCKT mt_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 n n VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MP0 HI n VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
.ENDS
