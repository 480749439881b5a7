* an M line one node over
.subckt inv A Y VDD VSS
MN0 Y A VSS VSS VSS sg13_hv_nmos w=0.9u l=0.6u
.ends inv
