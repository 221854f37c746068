* tchannel stand-in: 1 fF from IN to OUT, OUT held at DC by 1 TOhm
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN OUT 1f
R1 OUT VSS 1e12
.ends
