* apad and tchannel stand-ins summing to 201 fF, just past the 200 fF row
.subckt apad PAD CORE VDD VSS
C1 PAD VSS 131f
R1 PAD CORE 177
C2 CORE VSS 20f
.ends
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN VSS 50f
.ends
