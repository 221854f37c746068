* tgate stand-in that never opens
.subckt tgate A B G GB VDD VSS
R1 A B 100
.ends
