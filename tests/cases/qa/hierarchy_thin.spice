* a thick top whose own stage is thin
.subckt stage A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.6u
MP0 Y A VDD VDD sg13_hv_pmos w=1.74u l=0.5u
.ends stage
.subckt buf A Y VDD VSS
X0 A mid VDD VSS stage
X1 mid Y VDD VSS stage
.ends buf
