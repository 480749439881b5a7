* RF layout of a thin-oxide device
.subckt inv A Y VDD VSS
MN0 Y A VSS VSS rfnmos w=0.9u l=0.6u
MP0 Y A VDD VDD rfpmoshv w=1.74u l=0.5u
.ends inv
