.subckt enable EN KEY ENI ENB KICK RST RSTB KEYON KEYOFF VDD VSS
.ends
