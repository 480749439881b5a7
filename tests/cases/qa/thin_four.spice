* four thin-oxide devices, one past the three the verdict names
.subckt inv2 A Y Z VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.6u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.74u l=0.5u ng=1
MN1 Z Y VSS VSS sg13_lv_nmos w=0.9u l=0.6u ng=1
MP1 Z Y VDD VDD sg13_lv_pmos w=1.74u l=0.5u ng=1
.ends inv2
