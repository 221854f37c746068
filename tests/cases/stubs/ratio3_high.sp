* cap_ratio3 stand-in with C2 just above 3 C1 (C2/3 C1 - 1 = +0.2061 %)
.subckt cap_ratio3 C1T C2T B VSS
C1 C1T B 55f
C2 C2T B 165.34f
.ends
