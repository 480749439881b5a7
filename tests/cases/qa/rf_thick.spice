* RF layouts of the thick-oxide devices
.subckt inv A Y VDD VSS
MN0 Y A VSS VSS rfnmosHV w=0.9u l=0.6u
MP0 Y A VDD VDD rfpmoshv w=1.74u l=0.5u
.ends inv
