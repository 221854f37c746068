* cap_ratio45 stand-in whose C1 top plate is open
.subckt cap_ratio45 C1T C2T B VSS
C1 N1 B 1p
C2 C2T B 4.5p
.ends
