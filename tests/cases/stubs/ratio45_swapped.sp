* cap_ratio45 stand-in with the two top plates swapped
.subckt cap_ratio45 C1T C2T B VSS
C1 C1T B 4.5p
C2 C2T B 1p
.ends
