* a stray .ends ahead of the subcircuit, which holds a thin-oxide NMOS
.ends
.subckt inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u ng=1
.ends inv
