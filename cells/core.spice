.subckt core LOP LON D DB KEYON KEYOFF ENI ENB IMIX IDRV RFOUT VDD VSS
.ends
