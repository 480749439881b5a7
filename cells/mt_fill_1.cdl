* mt_fill_1: one site of rails and wells
.SUBCKT mt_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
