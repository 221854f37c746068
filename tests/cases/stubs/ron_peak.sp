* tgate stand-in: 100 ohm with a 1 kohm peak at 0.55 V input
.subckt tgate A B G GB VDD VSS
B1 A B I = V(A,B) / (100 + 900 * exp(-((V(A) - 0.55) / 0.05)^2))
.ends
