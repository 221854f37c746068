* tgate stand-in with B left unconnected
.subckt tgate A B G GB VDD VSS
R1 A VSS 1k
.ends
