* tchannel stand-in: 1 GOhm from IN to OUT, a channel that never closes
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 IN OUT 1G
.ends
