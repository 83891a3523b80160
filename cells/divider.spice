.subckt divider INP INN RST CK VDD VSS
.ends
