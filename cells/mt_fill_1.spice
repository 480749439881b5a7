* mt_fill_1: one site of rails and wells
.subckt mt_fill_1 VDD VSS
.ends mt_fill_1
