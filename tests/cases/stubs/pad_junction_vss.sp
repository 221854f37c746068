* apad stand-in: a junction from VSS to PAD (cj0 100 fF, vj 0.7 V, m 0.5) and 177 Ohm to CORE;
* tchannel stand-in: 50 fF at IN
.subckt apad PAD CORE VDD VSS
D1 VSS PAD junction
R1 PAD CORE 177
.model junction d (cj0=100f vj=0.7 m=0.5)
.ends
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN VSS 50f
.ends
