* inv, extracted the way signoff writes it, with continuation lines, comments and mixed case
.SUBCKT inv A Y VDD VSS
X0 Y A VDD VDD SG13_HV_PMOS ad=0.6786p pd=4.26u
* X9 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
+ as=0.6786p ps=4.26u w=1.74u l=0.5u pre_layout=0
x1 Y A VSS VSS
+ sg13_hv_nmos w=0.9u l=0.6u ; was sg13_lv_nmos
Cw0 A VDD 7.325e-17 $ sg13_lv_nmos
Cw1 A Y 2.7055e-16
.ends inv
