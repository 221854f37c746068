* tchannel stand-in: 1 kOhm from IN to OUT, nothing else
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 IN OUT 1k
.ends
