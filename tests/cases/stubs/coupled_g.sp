* tgate stand-in: ideal switch that opens as G leaves VDD, then 10 fF from G to B
.subckt tgate A B G GB VDD VSS
S1 A B G VSS closed
C1 G B 10f
.model closed sw vt=1.0 vh=0 ron=100 roff=1e15
.ends
