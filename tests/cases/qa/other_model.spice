* a MOS model that is not the kit's
.subckt inv A Y VDD VSS
MN0 Y A VSS VSS nmos w=0.9u l=0.6u
.ends inv
