* An output held at VDD, whatever the input does
.SUBCKT mt_stuck A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
R0 Y VDD 1k
C0 A VSS 5f
.ENDS
