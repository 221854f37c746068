* tchannel stand-in: 10 MOhm from OUT to VDD
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 OUT VDD 10meg
.ends
