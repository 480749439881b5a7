* ties, a resistor and a capacitor, no MOS
.subckt tap VDD VSS
R0 VSS sub! ptap1 w=0.42u l=0.64u
R1 VDD VDD ntap1 w=0.42u l=0.64u
X2 VDD VSS rppd w=0.5u l=1u
C3 VDD VSS 1f
.ends tap
