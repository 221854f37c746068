* tgate stand-in: 150 ohm at 0.1 V rising to 600 ohm at 1.0 V input
.subckt tgate A B G GB VDD VSS
B1 A B I = V(A,B) / (100 + 500 * V(A))
.ends
