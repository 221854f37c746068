* tchannel stand-in: 10 MOhm from OUT to VCM
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 OUT VCM 10meg
.ends
