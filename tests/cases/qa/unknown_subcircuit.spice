* an instance of a subcircuit defined nowhere
.subckt buf A Y VDD VSS
X0 A Y VDD VSS mystery_gate
.ends buf
