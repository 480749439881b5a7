* fill, no devices
.subckt fill VDD VSS
.ends fill
