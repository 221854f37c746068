* cap_ratio45 stand-in at exactly 4.5
.subckt cap_ratio45 C1T C2T B VSS
C1 C1T B 1p
C2 C2T B 4.5p
.ends
