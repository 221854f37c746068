* cap_ratio45 stand-in with C2 just below 4.5 C1 (C2/4.5 C1 - 1 = -0.2022 %)
.subckt cap_ratio45 C1T C2T B VSS
C1 C1T B 1p
C2 C2T B 4.4909p
.ends
