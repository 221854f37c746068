* tchannel stand-in only, no apad
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN VSS 50f
.ends
