.subckt bias ENI ENB IVCO ILO IMIX IDRV VDD VSS
.ends
