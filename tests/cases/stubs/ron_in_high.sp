* tgate stand-in: 300 ohm with current out of B, 500 ohm with current into B
.subckt tgate A B G GB VDD VSS
B1 A B I = V(A,B) / (400 - 100 * sgn(V(A,B)))
.ends
