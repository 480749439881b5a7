* thin-oxide model on a continuation line, in capitals
.subckt inv A Y VDD VSS
mn0 y a vss vss
+ SG13_LV_NMOS w=0.9u l=0.6u
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u
.ends inv
