* thin-oxide PMOS, X form
.subckt inv A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.74u l=0.5u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u pre_layout=0
.ends inv
