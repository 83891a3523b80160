.subckt lo_buffer INP INN ENI ENB IBIAS LOP LON VDD VSS
.ends
