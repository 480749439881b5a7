* mt_tielo: LO = 0; the diode-connected PMOS holds n high and the NMOS pulls LO down
.SUBCKT mt_tielo LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MN0 LO n VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1
MP0 n n VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
.ENDS
