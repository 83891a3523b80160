.subckt vco VTUNE ENI ENB KICK IBIAS OUTP OUTN VDD VSS
.ends
