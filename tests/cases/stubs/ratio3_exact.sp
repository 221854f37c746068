* cap_ratio3 stand-in at exactly 3
.subckt cap_ratio3 C1T C2T B VSS
C1 C1T B 55f
C2 C2T B 165f
.ends
