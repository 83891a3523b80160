.subckt lfsr CK RST D DB VDD VSS
.ends
