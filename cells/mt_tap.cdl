* mt_tap: one substrate tie under VSS, one NWell tie under VDD
.SUBCKT mt_tap VDD VSS
*.PININFO VDD:B VSS:B
R0 VSS sub! ptap1 w=0.42u l=0.64u
R1 VDD VDD ntap1 w=0.42u l=0.64u
.ENDS
