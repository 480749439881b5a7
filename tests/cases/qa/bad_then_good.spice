* one thin and then one thick device
.subckt pair A Y VDD VSS
MN1 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.6u
MN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u
.ends pair
