* apad stand-in: 100 fF at PAD, 177 Ohm to CORE, 20 fF at CORE; tchannel stand-in: 50 fF at IN
.subckt apad PAD CORE VDD VSS
C1 PAD VSS 100f
R1 PAD CORE 177
C2 CORE VSS 20f
.ends
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN VSS 50f
.ends
