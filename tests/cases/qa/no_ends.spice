* a subcircuit that is never closed
.subckt inv A Y VDD VSS
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u
