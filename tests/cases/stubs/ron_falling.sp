* tgate stand-in: 650 ohm at 0.1 V falling to 200 ohm at 1.0 V input
.subckt tgate A B G GB VDD VSS
B1 A B I = V(A,B) / (700 - 500 * V(A))
.ends
