* cap_ratio45 stand-in with 10 fF between the top plates, which counts in C1 and in C2
.subckt cap_ratio45 C1T C2T B VSS
C1 C1T B 1p
C2 C2T B 4.5p
CC C1T C2T 10f
.ends
